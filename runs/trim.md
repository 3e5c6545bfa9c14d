# Trim bench over the corners

The figures of this page are of the sense-amplifier latch, whose clock node carried no capture input, and do not hold for the present cells.

Run: `taskset -c 6,7 make signoff` on commit 13c1348 (sizing/tdc16.tcl as committed there, the skewed starting elements k2_l020 of runs/unit.md with 16 units of 0.30 x 0.20 um a bank on the inner node of each element and no skew units), SIGNOFF OPEN with every open item in signoff/pending. The trim bench ran on the extracted tdc_stage (parasitics "rc") with the extracted sense-amplifier tdc_latch on every node pair, without mismatch. Figures are copied from the post.log and trim_steps.csv of each corner's run folder.

| corner | step_min_ps | step_max_ps | clock delay at code 0 (ps) | data delay at code 0 (ps) | skew at code 0 (ps) | code nearest a 10 ps skew |
|---|---|---|---|---|---|---|
| tt | 0.817 | 0.978 | 99.65 | 94.09 | 5.56 | 5 |
| slow | 1.145 | 1.334 | 158.38 | 151.36 | 7.02 | 2 |
| fast | 0.616 | 0.764 | 64.93 | 60.35 | 4.58 | 7 |
| fast_hot | 0.696 | 0.889 | 69.81 | 64.48 | 5.33 | 5 |
| sf | 0.836 | 0.970 | 96.72 | 92.26 | 4.46 | 6 |
| fs | 0.796 | 1.001 | 102.50 | 95.52 | 6.98 | 3 |

Both rows pass at every corner. The least step over all corners is 0.616 ps at fast, against the specification's 0.5 ps, and the greatest is 1.334 ps at slow, against 3.0 ps. The least step of every corner lies in the data bank at its last unit (unit 15 at tt), and the greatest in the clock bank at its first, because the step falls along a bank on the inner node. The same run's faults check applied tests/faults/unit_half_width.patch and the row spec:trim_step_min failed on the patched copy, as it must. In the clean-clone CI run of commit f435bc6 (runs/sizing.md) the patched copy stepped 0.368 ps at least at fast, 0.415 ps at fast_hot, 0.483 to 0.486 ps at tt, sf and fs, and 0.666 ps at slow.

The two elements are alike in the starting sizes and no skew units are drawn, so the skew at code 0 is only 4.5 to 7.0 ps, from the speed-up and the wiring of C and D, and every corner needs clock code 2 to 7 to reach a 10 ps stage. The extracted elements are about half as slow again as on the schematic (99.65 against 67.29 ps for the clock element at tt), because the inner node carries about 3.2 fF of its own wiring, which the layout runs on a metal2 track over the bank to feed both ends of its gate strip. The step is hardly changed by it: 0.978 ps for the first clock unit at tt against 0.986 ps for a unit added on the schematic (runs/unit.md).

The last column and the plot in runs/trim-skew.png and runs/trim-skew.svg come from `make trim-plot` after that run. Every curve rises from one code to the next over the whole range, from -12.1 (slow) to -5.8 ps (fast) at code -16 up to 16.2 (fast) to 27.6 ps (slow) at code 16.

![stage skew against code](trim-skew.png)

With the bank on the output node, the starting sizes of commit 41fba85 and the sense-amplifier latch, the same bench gave steps of 0.678 to 1.259 ps and skews of 7.4 to 12.3 ps at code 0 (commit 995da83). With the NAND arbiter of commit fdeadff it gave steps of 0.657 to 1.238 ps and skews of 4.8 to 9.0 ps.

## Widening

The trim bench also measures the data element's falling delay (DI falling to DO falling at VDD/2) at every code, and benches/trim_steps.tcl prints widen_min_ps, the least of the data element's falling delay minus the clock element's rising delay over every code of both banks, with the code where it lies. A pulse on the data line loses that much ground on the clock edge in one stage, so the plan needs it at or above zero (DR-11). No specification row names the figure. signoff prints it among the bench's figures and judges nothing by it, and it is not written to report.json or values.csv, so it is read from each corner's post.log.

START is a pulse that rises from 20 to 40 ps. Two transients at codes -N and N, stopped once both outputs have settled at 90 % of the supply, find the later settling time at the corner, and START falls 10 ps after it in every transient of the sweep. Each transient of the sweep stops once both outputs have fallen below 10 % of the supply. A code whose outputs had not settled when START fell is an error.

Run: the run at the top of this page, commit 13c1348. The widening at code 0 is taken from the trim_code line of each run.log.

| corner | widen_min_ps, as printed | at code | widening at code 0 (ps) |
|---|---|---|---|
| tt | 277.098 | 15 | 290.704 |
| slow | 480.064 | 16 | 499.990 |
| fast | 174.221 | 16 | 185.491 |
| fast_hot | 200.635 | 16 | 213.878 |
| sf | 286.662 | 16 | 302.858 |
| fs | 270.111 | 16 | 284.641 |

The skewed elements restore the inner node through a narrow pmos and the output through a narrow nmos, so the data element's trailing edge takes several times as long as a clock element's converted edge, and the difference is large and positive at every code and corner. It is not the widening rule of DR-25, which holds the data element's own trailing-edge delay for a pulse against the stage's code width plus one step, and which the tool does not check yet. At tt the least lies at code 15 because the data element's falling delay reads 2.9 ps longer at code 16 (393.7 against 390.8 ps) than at the codes below it, although the data bank is at code 0 for every positive code. The cause was not found.

`make widen-check` no longer runs through: its hand-written deck is at code 16, and the check stops because the trim bench's least widening at tt lies at code 15 (runs/widen-check.md).

With the bank on the output node and the symmetric starting elements (commit 995da83) the least widening was -12.75 ps at tt, 0.42 ps at slow, -9.66 ps at fast, -9.52 ps at fast_hot, 7.98 ps at sf and -30.41 ps at fs, each at code 16.

The falling edge roughly doubles the simulated time of each transient. With `-j 3` on cores 2 to 4, the spec check took 112 s (1 min 52 s of wall time, 273 s of CPU time) for the bench of commit fdeadff, run the same way on a copy of that commit in another folder, and 256 s (4 min 17 s, 625 s of CPU time) for that of commit 0395bc0. The trim run of a single corner took 35 to 63 s before and 76 to 150 s after, the longest at slow.
