# Trim bench over the corners

Run: `taskset -c 2-4 make decks`, then `CUSVERN_SIZING=sizing/tdc16.tcl taskset -c 2-4 signoff run signoff/tdc16.toml --only spec -j 3`, on commit 995da83. The trim bench ran on the extracted tdc_stage (parasitics "rc") with the starting sizes of sizing/tdc16.tcl and the extracted sense-amplifier tdc_latch on every node pair, without mismatch. Figures are copied from the post.log and trim_steps.csv of each corner's run folder.

| corner | step_min_ps | step_max_ps | clock delay at code 0 (ps) | data delay at code 0 (ps) | skew at code 0 (ps) | code nearest a 10 ps skew |
|---|---|---|---|---|---|---|
| tt | 0.882 | 0.973 | 165.40 | 155.85 | 9.55 | 0 |
| slow | 1.061 | 1.143 | 264.55 | 252.28 | 12.27 | -2 |
| fast | 0.743 | 0.846 | 104.77 | 97.13 | 7.64 | 3 |
| fast_hot | 0.928 | 1.100 | 112.82 | 103.26 | 9.56 | 0 |
| sf | 0.678 | 0.728 | 156.34 | 148.92 | 7.42 | 4 |
| fs | 1.109 | 1.259 | 172.91 | 160.76 | 12.16 | -2 |

Both rows pass at every corner. The least step over all corners is 0.678 ps at sf, against the specification's 0.5 ps, and the greatest is 1.259 ps at fs, against 3.0 ps. The least step of every corner lies in the data bank near its last units, and the greatest in the clock bank.

The skew column is the clock element's rising delay minus the data element's at code 0, the drawn skew that the speed-up device gives with both latch inputs loading their nodes alike. It lies between 7.4 and 12.3 ps, and the code that each corner needs without mismatch between -2 and 4 of the 16 units. Both element delays are about 45 % longer than with the NAND arbiter (116.77 and 110.13 ps at tt), because each latch input now carries an inverter of 1.2 um nmos and 1.2 um pmos, or the tail and reset gates, and wiring of 7.5 fF on C and 6.7 fF on D, summed from the coupling capacitors of the extracted latch that `signoff run signoff/tdc16.toml --only drc,lvs,pex` wrote at commit 995da83.

The last column and the plot in runs/trim-skew.png and runs/trim-skew.svg come from `make trim-plot` after that run, which reads the trim table of every corner of signoff/tdc16.limits.toml and the 10 ps LSB of spec/tdc16.spec. gnuplot draws the skew against the stage code from -16 to 16 at every corner, the LSB as a dashed line and the code nearest it ringed and labelled on each curve. Every curve rises from one code to the next over the whole range, from -3.5 to -5.8 ps at code -16 up to 19.1 (sf) to 32.2 ps (fs) at code 16. The tt and fast_hot rings lie on each other at code 0.

![stage skew against code](trim-skew.png)

With the NAND arbiter of commit fdeadff the same bench gave steps of 0.657 to 1.238 ps, skews of 4.8 to 9.0 ps at code 0 and codes of 1 to 7 (`HOME= bash .ci/run` on a clean clone of commit c1881eb, checked again on commit f2044b4 and on commit 0262376 with the gnuplot plot). A first form of the new latch (commit 8e4ded4 and its layout, run at commit 1b4cf0b) loaded the clock node with about 7 fF more than the data node and gave skews of 27 to 46 ps at code 0, out of the banks' reach, which is why the data input now carries an inverter that matches the clock input's gates and as much metal.

## Widening

The trim bench also measures the data element's falling delay (DI falling to DO falling at VDD/2) at every code, and benches/trim_steps.tcl prints widen_min_ps, the least of the data element's falling delay minus the clock element's rising delay over every code of both banks, with the code where it lies. A pulse on the data line loses that much ground on the clock edge in one stage, so the plan needs it at or above zero (DR-11). No specification row names the figure. signoff prints it among the bench's figures and judges nothing by it, and it is not written to report.json or values.csv, so it is read from each corner's post.log.

START is a pulse that rises from 20 to 40 ps. Two transients at codes -N and N, stopped once both outputs have settled at 90 % of the supply, find the later settling time at the corner, and START falls 10 ps after it in every transient of the sweep. Each transient of the sweep stops once both outputs have fallen below 10 % of the supply. A code whose outputs had not settled when START fell is an error.

Run: the run at the top of this page, commit 995da83, with the sense-amplifier latch. The widening at code 0 and the codes where it is negative are taken from the trim_code lines of each run.log.

| corner | widen_min_ps, as printed | at code | widening at code 0 (ps) | negative at codes |
|---|---|---|---|---|
| tt | -12.752 | 16 | 2.374 | 3 to 16 |
| slow | 0.421 | 16 | 18.096 | none |
| fast | -9.659 | 16 | 3.909 | 5 to 16 |
| fast_hot | -9.524 | 16 | 7.736 | 8 to 16 |
| sf | 7.984 | 16 | 19.247 | none |
| fs | -30.405 | 16 | -10.713 | -4 to 16 |

The least widening lies at code 16 at every corner, where every clock unit slows the clock element's rising edge and the data element is left at code 0. It is negative at four of the six corners. At fs it is negative already at code 0, as the sizing tool found at fs_cold and fs_hot (runs/characterisation.md). With the NAND arbiter (commit 0395bc0) the figures were -8.03 (tt), 2.83 (slow), -7.84 (fast), -8.55 (fast_hot), 6.34 (sf) and -20.82 ps (fs), so the heavier latch inputs lengthen the data element's falling edge less than the clock element's rising edge.

`make widen-check` reads the same quantity at tt and code 16 from a hand-written deck (runs/widen-check.md) and agrees within 0.8 %.

The falling edge roughly doubles the simulated time of each transient. With `-j 3` on cores 2 to 4, the spec check took 112 s (1 min 52 s of wall time, 273 s of CPU time) for the bench of commit fdeadff, run the same way on a copy of that commit in another folder, and 256 s (4 min 17 s, 625 s of CPU time) for that of commit 0395bc0. The trim run of a single corner took 35 to 63 s before and 76 to 150 s after, the longest at slow.
