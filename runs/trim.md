# Trim bench over the corners

Run: `HOME= bash .ci/run` on a clean clone of commit c1881eb, which calls `make test` and so `signoff run signoff/tdc16.toml`. The trim bench ran on the extracted tdc_stage (parasitics "rc") with the starting sizes of sizing/tdc16.tcl, without mismatch. Figures are copied from the post.log and trim_steps.csv of each corner's run folder.

| corner | step_min_ps | step_max_ps | clock delay at code 0 (ps) | data delay at code 0 (ps) | skew at code 0 (ps) | code nearest a 10 ps skew |
|---|---|---|---|---|---|---|
| tt | 0.853 | 0.959 | 116.77 | 110.13 | 6.64 | 4 |
| slow | 1.030 | 1.129 | 186.76 | 178.07 | 8.69 | 1 |
| fast | 0.715 | 0.834 | 74.37 | 69.16 | 5.21 | 6 |
| fast_hot | 0.883 | 1.089 | 79.88 | 73.30 | 6.58 | 3 |
| sf | 0.657 | 0.719 | 111.11 | 106.35 | 4.76 | 7 |
| fs | 1.062 | 1.238 | 121.63 | 112.64 | 8.99 | 1 |

Both rows pass at every corner. The least step over all corners is 0.657 ps at sf, against the specification's 0.5 ps, and the greatest is 1.238 ps at fs, against 3.0 ps. The least step of every corner lies in the data bank near its last units, and the greatest in the clock bank.

The skew column is the clock element's rising delay minus the data element's at code 0, so it is the drawn skew that the speed-up device gives. At the starting sizes it lies between 4.8 and 9.0 ps, short of the 10 ps LSB at every corner, and the code that each corner needs without mismatch lies between 1 and 7 of the 16 clock units. The sizing tool is meant to move these codes to the middle of the range.

The last column and the plot in runs/trim-skew.png and runs/trim-skew.svg come from `make trim-plot`, which reads the trim table of every corner of signoff/tdc16.limits.toml and the 10 ps LSB of spec/tdc16.spec. gnuplot draws the skew against the stage code from -16 to 16 at every corner, the LSB as a dashed line and the code nearest it ringed and labelled on each curve. The plot was made on commit 0262376 by `taskset -c 0,1 make cells decks`, `CUSVERN_SIZING=sizing/tdc16.tcl taskset -c 0,1 signoff run signoff/tdc16.toml --only spec` and `make trim-plot`, and the files were copied from build/plots/trim_skew.png and build/plots/trim_skew.svg. That run gave the same steps, the same delays at code 0 and the same codes as the table above. Every curve rises from one code to the next over the whole range, from -5.8 to -8.1 ps at code -16 up to 16.2 (sf) to 28.8 ps (fs) at code 16.

Before the plot moved to gnuplot, the figures were checked again on commit f2044b4, where the trim bench gave the same steps and the earlier plot script the same codes.

## Widening

The trim bench also measures the data element's falling delay (DI falling to DO falling at VDD/2) at every code, and benches/trim_steps.tcl prints widen_min_ps, the least of the data element's falling delay minus the clock element's rising delay over every code of both banks, with the code where it lies. A pulse on the data line loses that much ground on the clock edge in one stage, so the plan needs it at or above zero (DR-11). No specification row names the figure. signoff prints it among the bench's figures and judges nothing by it, and it is not written to report.json or values.csv, so it is read from each corner's post.log.

START is a pulse that rises from 20 to 40 ps. Two transients at codes -N and N, stopped once both outputs have settled at 90 % of the supply, find the later settling time at the corner, and START falls 10 ps after it in every transient of the sweep. Each transient of the sweep stops once both outputs have fallen below 10 % of the supply. A code whose outputs had not settled when START fell is an error.

Run: `taskset -c 2,3,4 make cells decks`, then `taskset -c 2,3,4 signoff run signoff/tdc16.toml --only spec -j 3 -v` on commit 0395bc0, on the extracted tdc_stage (parasitics "rc") with the starting sizes of sizing/tdc16.tcl and the tdc_latch of that commit, a NAND arbiter that is to be replaced (DR-12), without mismatch. The latches load the nodes, so these figures must be taken again on the new latch. The widening at code 0 and the codes where it is negative are taken from the trim_code lines of each run.log.

| corner | widen_min_ps, as printed | at code | widening at code 0 (ps) | negative at codes |
|---|---|---|---|---|
| tt | -8.029 | 16 | 6.920 | 8 to 16 |
| slow | 2.832 | 16 | 20.268 | none |
| fast | -7.8435 | 16 | 5.244 | 7 to 16 |
| fast_hot | -8.5495 | 16 | 8.550 | 9 to 16 |
| sf | 6.339 | 16 | 17.421 | none |
| fs | -20.816 | 16 | -1.355 | 0 to 16 |

The least widening lies at code 16 at every corner, where every clock unit slows the clock element's rising edge and the data element is left at code 0. It is negative at four of the six corners. At fs it is negative already at code 0, as the sizing tool found at fs_cold and fs_hot (runs/characterisation.md). The step figures of this run equal those of the table above at every corner.

`make widen-check` reads the same quantity at tt and code 16 from a hand-written deck (runs/widen-check.md) and agrees within 0.04 %.

The falling edge roughly doubles the simulated time of each transient. With `-j 3` on cores 2 to 4, the spec check took 112 s (1 min 52 s of wall time, 273 s of CPU time) for the bench of commit fdeadff, run the same way on a copy of that commit in another folder, and 256 s (4 min 17 s, 625 s of CPU time) for that of commit 0395bc0. The trim run of a single corner took 35 to 63 s before and 76 to 150 s after, the longest at slow.
