# Own layout checks

The latch-up, wide-metal and guard-ring measurements are KLayout Python scripts run on the GDS. None is written yet, and each stands in signoff/pending.
