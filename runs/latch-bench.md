# Latch bench at every corner

The latch bench (README, Latch bench) runs a driver stage and five tdc_stage cells (at clock code +6 since commit 13c1348, at code 0 before) with a tdc_latch on each of the six node pairs, and reads three conversions after a leading one: two of different codes whose START and STOP fall in opposite orders, and one with a narrow STOP pulse inside START. Each conversion's STOP delay lies midway between the two transitions around its target code, found by bisection in the same deck at the same corner.

## Run on the lean latch

| item | value |
|---|---|
| commit | the commit of runs/latch-memory.md: the lean tdc_latch (README, Cells) with the sizes of sizing/tdc16.tcl there, on the stages of k2_l020 at clock code +6 |
| command | `taskset -c 4,5 make latch-bench`, which then ran the memory searches of runs/latch-memory.md |
| exit status | 0, `latch bench: every case holds at 6 corners` |
| wall time | about 11 minutes on 2 cores for this part |

Every corner decided codes 2, 4 and 3 and kept them after START's fall, STOP's fall and the pulse's end, so the nor latch holds Q as the hold stage of the sense-amplifier latch did.

| corner | stage delay (ps) | margin of the first conversion (ps) | offsets of latches 1 to 4 (ps) | transients |
|---|---|---|---|---|
| tt | 65.24 | 5.35 | 36.26, 36.03, 36.34, 36.01 | 29 |
| slow | 102.55 | 7.96 | 61.35, 61.57, 61.57, 61.51 | 32 |
| fast | 43.91 | 4.12 | 23.23, 23.31, 23.32, 23.04 | 29 |
| fast_hot | 48.24 | 4.80 | 25.59, 25.54, 25.38, 25.53 | 29 |
| sf | 65.35 | 5.36 | 36.51, 36.78, 36.62, 36.92 | 28 |
| fs | 65.48 | 5.75 | 35.85, 35.71, 35.93, 35.84 | 29 |

The lean latch loads the line less than the sense-amplifier latch, so a stage at code +6 is 65.2 ps at tt against 72.3 ps. Its offset at tt, 36.0 to 36.3 ps, agrees with the threshold of 36.01 ps that the memory bench finds at the latch's pins on the driver stage at code 0.

## Run on the skewed stages

| item | value |
|---|---|
| commit | 13c1348: the stages of sizing/tdc16.tcl there (k2_l020 of runs/unit.md, banks on the inner node), the line at clock code +6, Q read 12 stage delays after its clock node, and gaps that wait for the trailing edges to reach the last node |
| command | `CUSVERN_WORKERS=3 taskset -c 5,6,7 make latch-bench` |
| exit status | 0, last line `latch bench: every case holds at 6 corners` |
| wall time | about 5 minutes on 3 cores |

Every corner decided codes 2, 4 and 3 and kept them after START's fall, STOP's fall and the pulse's end.

| corner | stage delay (ps) | margin of the first conversion (ps) | transients |
|---|---|---|---|
| tt | 72.33 | 3.81 | 29 |
| slow | 113.17 | 5.14 | 30 |
| fast | 48.63 | 2.99 | 29 |
| fast_hot | 53.30 | 3.75 | 30 |
| sf | 71.86 | 3.58 | 26 |
| fs | 73.06 | 4.07 | 29 |

Two runs before it failed. The bench of commit 9d56470 on these stages stopped at every corner on a measure of a node's second rising edge, because the gap between conversions, eight stage delays, ended before the slow trailing edges of the skewed stages had reached the last node. With the gaps lengthened and the line still at code 0, a stage is only 1 to 2 ps wide, so at sf the transitions of Q1 and Q2 came out of order, and at slow the second conversion decided code 3 instead of 4. The line now runs at clock code +6, where a stage is about one LSB wide.

The sections below record the bench on the stages with the bank on the output node.

## Run

| item | value |
|---|---|
| commit | 9d56470, with Q read 4 stage delays after its clock node (benches/latch_bench.tcl as committed with this record) |
| command | `taskset -c 0-5 make latch-bench` |
| netlists | build/netlist/tdc_stage.spice and tdc_latch.spice, schematic netlists of sizing/tdc16.tcl without parasitics |
| corners | tt, slow, fast, fast_hot, sf and fs of signoff/tdc16.limits.toml, without mismatch |
| exit status | 0, last line `latch bench: every case holds at 6 corners` |
| wall time | 3 min 60 s on 6 cores. The run of commit a187ca2 on the first form of the latch took 9 min 24 s on 2 cores |

The latch is that of commit 995da83: its data input carries an inverter matched to the clock input's gates. The first run of this record, commit a187ca2, was made on the first form of the latch (commit 8e4ded4) with Q read 3 stage delays after the clock node, and gave the same codes. At 3 delays the latch of 995da83 had not settled at slow and sf in the pulse conversion (Q3 at 0.259 V and 0.529 V), so the bench now reads 4 delays after the clock node, as the stage bench of the sizing tool does.

## Codes

Every corner gave the same codes, and every check passed.

| conversion | target | decided | after START's fall | after STOP's fall | after the pulse's end |
|---|---|---|---|---|---|
| first (START falls first) | 2 | 2 | 2 | 2 | |
| second (STOP falls first) | 4 | 4 | 4 | 4 | |
| pulse | 3 | 3 | 3 | | 3 |

The bits were 110000, 111100 and 111000 (Q0 first) in every reading, so no latch changed state between its decision and the next conversion's rising clock edge.

| corner | pass | stage delay d (ps) | transients |
|---|---|---|---|
| tt | yes | 122.05 | 27 |
| slow | yes | 193.10 | 30 |
| fast | yes | 78.30 | 25 |
| fast_hot | yes | 84.09 | 25 |
| sf | yes | 116.10 | 26 |
| fs | yes | 126.67 | 29 |

The check reads a level only within 0.2 VDD of its rail. The closest reading at every corner is the decision of Q1 in the first conversion, the latch nearest its own transition at code 2, which is still settling 3d after its clock edge.

## Transitions and inputs

T_k is the STOP delay behind START, at the sources, at which Q_k turns to 1. The input of each conversion is the midpoint of the two transitions around its target, and its margin is half their distance.

| corner | T_1 | T_2 | T_3 | T_4 | first input | second input | pulse input | margins first / second / pulse |
|---|---|---|---|---|---|---|---|---|
| tt | 55.45 | 66.14 | 76.84 | 87.89 | 60.80 | 82.37 | 71.49 | 5.35 / 5.53 / 5.35 |
| slow | 89.35 | 104.59 | 120.12 | 135.93 | 96.97 | 128.03 | 112.36 | 7.62 / 7.90 / 7.76 |
| fast | 35.93 | 43.71 | 51.49 | 59.27 | 39.82 | 55.38 | 47.60 | 3.89 / 3.89 / 3.89 |
| fast_hot | 38.17 | 48.02 | 57.87 | 67.72 | 43.10 | 62.80 | 52.95 | 4.93 / 4.93 / 4.93 |
| sf | 51.13 | 59.28 | 68.12 | 76.95 | 55.21 | 72.53 | 63.70 | 4.08 / 4.42 / 4.42 |
| fs | 60.94 | 73.91 | 86.87 | 100.58 | 67.42 | 93.73 | 80.39 | 6.48 / 6.85 / 6.48 |

All figures are in ps. The transitions are bisected to a cell of 0.5 ps, so each lies within 0.25 ps of the figure. The latch offsets at the latches' own pins are in runs/latch-offset.md.

The transitions are measured after a leading conversion, because the sense amplifier's tail node floats while C is low and a latch's threshold moves with the time since its last decision. A first form of the bench searched them from the operating point, and at tt the second and third conversions of its case transient then read codes 5 and 4 for inputs chosen for 4 and 3 (runs/latch-offset.md).

## The earlier latch

The bench was run once on the NAND arbiter of commit fdeadff, whose netlist was built by `make netlist` in an unpacked copy of that commit (`git archive fdeadff`) and copied to build/old_latch/tdc_latch.spice. The command was `CUSVERN_WORKERS=1 taskset -c 0 make latch-bench LATCH_NETLIST=build/old_latch/tdc_latch.spice LATCH_RUNS=build/latch_bench_old`, on commit a187ca2. It failed at every corner, make exited with status 2, and every corner gave the same codes.

| conversion | decided | after START's fall | after STOP's fall | after the pulse's end |
|---|---|---|---|---|
| first | 2 | 0 | 0 | |
| second | 4 | 0 | 6 | |
| pulse | 3 | 0 | | 6 |

Each of the three conversions fails. A latch that decided 1 is cleared when its clock falls with D high (first), and a latch that decided 0 is set when D falls while its clock is high (second and pulse), after which the clock's fall clears every bit. Its transitions lie 22.3 to 46.0 ps at tt, with offsets of -0.74 to -1.04 ps at the latch pins.

## Not run

Mismatch, the extracted cells and codes other than 0 were not run. The line has five stages, not the sixteen of tdc16. The bench runs outside signoff (signoff/pending, build:bench-latch). A whole CI run with the bench was not timed. The bench alone took 9 min 24 s on 2 cores, against 16 min 20 s for the whole CI run of commit 84e7923 without it (runs/sizing.md).
