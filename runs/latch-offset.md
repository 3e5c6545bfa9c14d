# Latch offset without mismatch

The offset of a tdc_latch is the delay of its data edge behind its clock edge, at its own C and D pins and at their VDD/2 crossings, at which Q changes from 0 to 1. A data edge further behind gives Q = 1. The latch bench finds it for the latches on nodes 1 to 4 of its line, with the edges that the line gives them, as a by-product of its transition search (README, Latch bench). Every transient of the search moves STOP by alter on its source, reads Q 3 stage delays after its clock node rises and measures both crossings at each latch. The offset is the mean of the crossing delays at the two transients that close the bracket, which lie within 0.5 ps of each other at the sources.

## Run

The figures come from the run of runs/latch-bench.md: `taskset -c 0-5 make latch-bench` on commit 9d56470 with Q read 4d after C, the latch of commit 995da83, schematic netlists of sizing/tdc16.tcl, no mismatch. Each run log in build/latch_bench/CORNER/run.log prints them as offset_1_ps to offset_4_ps.

| corner | latch 1 | latch 2 | latch 3 | latch 4 | stage delay d | read 4d after C |
|---|---|---|---|---|---|---|
| tt | 31.08 | 31.01 | 30.93 | 31.10 | 122.05 | 488.2 |
| slow | 53.11 | 53.17 | 53.15 | 53.14 | 193.10 | 772.4 |
| fast | 18.80 | 18.98 | 19.26 | 18.96 | 78.30 | 313.2 |
| fast_hot | 18.93 | 19.06 | 19.13 | 19.15 | 84.09 | 336.4 |
| sf | 31.31 | 31.24 | 31.18 | 31.37 | 116.10 | 464.4 |
| fs | 30.34 | 30.40 | 30.37 | 30.63 | 126.67 | 506.7 |

All figures are in ps. The offset at tt is 31.0 ps, and the four latches of a corner agree within 0.46 ps. The first form of the latch (commit 8e4ded4, run at commit a187ca2 with Q read 3d after C) gave 27.6 ps at tt, 49.0 at slow, 16.6 at fast, 14.6 at fast_hot, 29.0 at sf and 26.4 ps at fs. The earlier NAND arbiter of commit fdeadff gave -0.74 to -1.04 ps at tt in the same bench (runs/latch-bench.md).

## Conditions

The offset holds for these conditions only, because the sense amplifier resolves slowly and its tail node floats while C is low. The measurements of this section were made on the first form of the latch (commit 8e4ded4), whose sense amplifier and tail are those of the present one.

Read time. Near its threshold, Q moves some 180 to 300 ps after C rises at tt. A copy of the bench with Q read 2d (243 ps) after C, run at tt on the same commit through a wrapper script that set the read delay and is not committed, gave offsets of 56.7 to 58.0 ps, and one decided reading lay between the two levels. The stage bench of the sizing tool read Q 2 element delays after its clock node rose until commit 3647614, which gave it a figure of 61 ps at tt on this form of the latch (a nominal sample deck at commit 8e4ded4, run alone and not committed). It now reads Q 4 delays after, as this bench does.

Time since the last decision. In the bench every conversion follows a leading one, with START rising 8 stage delays (974 ps at tt) after it fell. The first form of the bench, in the working tree before commit a187ca2, searched from the operating point instead, where the tail node sits at 1.03 V against about 0.8 V after a conversion, and it gave offsets of 31.9 to 32.0 ps at tt with Q read 4d after C. A hand deck of the same line at tt, not committed, bisected latch 2 with Q read 480 ps after C and a leading conversion that ended 0.6, 1.2 or 2.4 ns before. Its STOP delays at the transition were 64.3, 65.2 and 66.0 ps, about 0.85 ps more for each doubling of the gap, and 71.6 ps without a leading conversion. The same input can therefore give another code in the first conversion after a pause than in a run of conversions, by about half a code width at tt.

The offset is part of the crossing skew that the calibration trims at each stage, so a trim bank can take up whatever part of it lies within the stage's reach. The latch_missized fault must move its latch by more than that reach at tt plus half an LSB (design review case DR-1), and its shift is to be measured against the 31.0 ps above, with Q read at the same time after C.

## Not run

Mismatch, the extracted latch and codes other than 0 were not run. The offset was not measured for a latch alone with ideal edges.
