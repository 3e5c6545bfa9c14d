# Latch bench at every corner

The latch bench (README, Latch bench) runs a driver stage and five tdc_stage cells at clock code +6, two more tdc_stage cells that carry the clock line on to nodes 6 and 7, and a tdc_latch on each of the six node pairs, with K of latch k on clock node k+2. Its case transient reads three conversions after a leading pulse: two of different codes whose START and STOP fall in opposite orders, and one with a narrow STOP pulse inside START. Each conversion's STOP delay lies midway between the two transitions around its target code, found by bisection in the same deck at the same corner. The latch is the arbiter with its capture stage (README, Cells).

## Run

| item | value |
|---|---|
| commit | c8d69dc, with the benches, tests and records of this record as they stand in the working tree on top of it: the latch with a foot of 0.30 um in the middle of each pull-down and cross-coupled nmos of 0.40 um |
| command | `CUSVERN_WORKERS=3 make latch-bench`, which then ran the memory searches of runs/latch-memory.md |
| netlists | build/netlist/tdc_stage.spice and tdc_latch.spice, schematic netlists of sizing/tdc16.tcl without parasitics |
| corners | tt, slow, fast, fast_hot, sf and fs of signoff/tdc16.limits.toml, without mismatch |
| exit status | 2: the bench failed at slow, fast_hot and fs on decisions at balance (below), and the memory searches at five corners (runs/latch-memory.md) |
| wall time | 4 min 27 s for this part and 14 min 41 s with the memory searches (10 min 11 s), 2363 s of CPU time in all, on 3 workers of a machine that other runs loaded to between 16 and 20 processes on 8 cores. The run of the lean sense-amplifier latch took 1343 s on 2 cores for both parts. |

## Codes

Every corner decided the target code of each conversion and kept it in every later reading.

| conversion | target | decided | after START's fall | after STOP's fall | after the pulse's end |
|---|---|---|---|---|---|
| first (START falls first) | 2 | 2 | 2 | 2 | |
| second (STOP falls first) | 4 | 4 | 4 | 4 | |
| pulse | 3 | 3 | 3 | | 3 |

The bits were 110000, 111100 and 111000 (Q0 first) in every reading, so no latch changed state between its capture edge and the next one.

## Decisions at balance

The deck reads the grant nodes G1 and G2 of every latch at the mid-supply crossing of its K. The table gives the least distance of each conversion, with the latch where it lies, always one of the two latches next to the transition of that conversion. A distance below 0.6 VDD is a decision at balance and fails its conversion.

| corner | first | second | pulse | verdict |
|---|---|---|---|---|
| tt | 0.726 V (0.60 VDD, Q1) | 0.772 V (0.64 VDD, Q4) | 0.800 V (0.67 VDD, Q2) | holds |
| slow | 0.416 V (0.39 VDD, Q1) | 0.422 V (0.39 VDD, Q4) | 0.471 V (0.44 VDD, Q3) | fails: Q1 and Q2 of first, Q3 and Q4 of second, Q2 and Q3 of pulse |
| fast | 0.899 V (0.68 VDD, Q1) | 0.925 V (0.70 VDD, Q4) | 0.956 V (0.72 VDD, Q2) | holds |
| fast_hot | 0.721 V (0.55 VDD, Q1) | 0.725 V (0.55 VDD, Q4) | 0.762 V (0.58 VDD, Q2) | fails: Q1 and Q2 of first, Q3 and Q4 of second, Q2 of pulse |
| sf | 0.735 V (0.61 VDD, Q1) | 0.772 V (0.64 VDD, Q4) | 0.793 V (0.66 VDD, Q2) | holds |
| fs | 0.690 V (0.57 VDD, Q1) | 0.746 V (0.62 VDD, Q3) | 0.770 V (0.64 VDD, Q2) | fails: Q1 of first |

The latches away from the transitions read at least 0.75 VDD (fast_hot) and 0.86 VDD at tt, fast, sf and fs. The inputs lie half a code from the transitions, 4.85 to 11.34 ps (table below), and at slow, fast_hot and fs that is not enough for the arbiter of this commit to carry the winning grant past the grant inverters before its capture edge, two clock elements after its clock node. The capture stage still took the right decision in every case, but it took it from a grant that was still developing, which DR-35 counts against the latch's spread. These three corners are the failing cases of this run.

The fraction rests on the switching point of the grant inverters (0.15 um pmos and nmos, 0.13 um long), taken from a DC sweep of one such inverter at each process, supply and temperature of the limits file and at ss at 1.08 V and -40 C, in a deck that is not committed: 0.476 VDD at tt, 0.477 at slow, 0.475 at fast, 0.456 at fast_hot, 0.513 at sf, 0.441 at fs and 0.486 at ss at -40 C. The losing grant stays at about VDD, so grants 0.6 VDD apart put the winner at or below 0.4 VDD, below the switching point at every corner.

## Transitions and inputs

T_k is the STOP delay behind START, at the sources, at which Q_k turns to 1. The input of each conversion is the midpoint of the two transitions around its target, and its margin is half their distance. d is the mean clock-element delay of the line at code +6.

| corner | d | T_1 | T_2 | T_3 | T_4 | first input / margin | second input / margin | pulse input / margin | transients |
|---|---|---|---|---|---|---|---|---|---|
| tt | 64.73 | 13.08 | 26.74 | 41.53 | 57.46 | 19.91 / 6.83 | 49.49 / 7.96 | 34.13 / 7.40 | 31 |
| slow | 101.85 | 18.95 | 39.54 | 61.92 | 84.59 | 29.24 / 10.29 | 73.25 / 11.34 | 50.73 / 11.19 | 35 |
| fast | 43.58 | 9.58 | 19.28 | 30.26 | 40.73 | 14.43 / 4.85 | 35.49 / 5.23 | 24.77 / 5.49 | 31 |
| fast_hot | 48.06 | 11.69 | 23.23 | 35.34 | 48.01 | 17.46 / 5.77 | 41.68 / 6.34 | 29.29 / 6.05 | 31 |
| sf | 64.90 | 11.98 | 24.91 | 38.98 | 53.43 | 18.44 / 6.46 | 46.20 / 7.22 | 31.94 / 7.03 | 31 |
| fs | 64.92 | 14.65 | 28.72 | 45.08 | 61.82 | 21.68 / 7.04 | 53.45 / 8.37 | 36.90 / 8.18 | 31 |

All figures are in ps. The transitions are bisected to a cell of 0.5 ps, so each lies within 0.25 ps of the figure. The offsets of latches 1 to 4 at their own pins, the lag of the data edge behind the clock edge at the transition, lie between -0.57 and 2.36 ps, against 23 to 62 ps for the lean sense-amplifier latch of the previous record on the same stages.

| corner | offset 1 | offset 2 | offset 3 | offset 4 |
|---|---|---|---|---|
| tt | -0.30 | 1.22 | 0.71 | 1.18 |
| slow | -0.57 | 2.31 | 2.24 | 2.36 |
| fast | -0.20 | 0.62 | 0.87 | 0.36 |
| fast_hot | 0.09 | 1.04 | 0.81 | 0.94 |
| sf | -0.23 | 1.08 | 0.84 | 0.88 |
| fs | -0.26 | 0.73 | 0.67 | 0.89 |

The transitions are searched from the operating point, one conversion a transient. The run of the bench before this one searched them after a leading conversion and a gap, as the case transient's conversions follow one another, and took 31 transients at tt in 217 s of one core against 91 s from the operating point. A copy of that deck run on the latch of this commit at tt, not committed, put T_1 and T_2 on the same figures, T_3 0.76 ps and T_4 0.38 ps later, and the inputs of the second and pulse conversions 0.57 and 0.38 ps later, within the 0.5 ps cell and far inside margins of 6.8 to 8.0 ps. The case transient itself still runs every conversion after another one.

## Narrow pulse

For each latch k of data first in the pulse conversion (3, 4 and 5), the least source pulse, from the start of its rising edge to the start of its falling edge, whose falling edge reaches data node k after clock node k+2 has risen is the rising offset of clock node k+2 less the falling offset of data node k and the pulse input. The narrowest pulse is the greatest of the three. The offsets come from step 1 of the deck, with START and STOP together and 2.5 ns wide.

| corner | least width, latch 3 | latch 4 | latch 5 | narrowest | width run | slack at latch 3 | latch 4 | latch 5 |
|---|---|---|---|---|---|---|---|---|
| tt | -499.4 | -660.8 | -799.7 | -499.4 | 64.7 | 534.8 | 695.4 | 834.2 |
| slow | -827.1 | -1093.2 | -1324.1 | -827.1 | 101.9 | 887.9 | 1150.9 | 1381.6 |
| fast | -310.9 | -413.0 | -500.1 | -310.9 | 43.6 | 331.3 | 433.2 | 520.2 |
| fast_hot | -356.1 | -472.2 | -571.6 | -356.1 | 48.1 | 376.3 | 491.9 | 591.1 |
| sf | -482.6 | -641.2 | -775.4 | -482.6 | 64.9 | 516.6 | 674.5 | 808.7 |
| fs | -517.3 | -682.1 | -825.7 | -517.3 | 64.9 | 552.7 | 716.9 | 860.4 |

All figures are in ps. The slack is the time from the mid-supply rise of clock node k+2 to the mid-supply fall of data node k in the case transient. Every least width is below zero: a skewed data element passes its trailing edge several times more slowly than its converted edge, so at this code a pulse that reaches data node k is still high there when clock node k+2 rises, however narrow it left its source. The capture delay of DR-37 does not bind here, and the pulse runs at the margin alone, one stage delay wide. The margin covers the clock inverter of the latch, which must turn the foot off before D may fall, and the difference of a narrow pulse's trailing edges from those of the long pulse of step 1. The slack at latch 3, 534.8 ps at tt, lies 29 ps below the 564.1 ps that the offsets predict for a pulse of 64.7 ps, so the narrow pulse falls that much faster through four elements. Each pulse conversion decided code 3, the code that its input was chosen for with long edges.

## Sense-amplifier latch

The lean sense-amplifier latch of commit db17c1e was the last to pass this bench before the arbiter, with Q read 12 stage delays after its own clock node. Its figures, kept for comparison, were a stage delay of 65.24 ps at tt and 102.55 ps at slow at the same code, offsets of 36.0 to 36.3 ps at tt and 61.4 to 61.6 ps at slow, and margins of the first conversion of 5.35 and 7.96 ps. The arbiter loads the clock line of a stage with the capture input of the latch two stages before, and the line is 64.73 ps a stage at tt.

## Not run

Mismatch, the extracted cells and codes other than +6 were not run. The line has five stages, not the sixteen of tdc16. The bench runs outside signoff (signoff/pending, build:bench-latch).
