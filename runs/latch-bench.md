# Latch bench at every corner

The latch bench (README, Latch bench) runs a driver stage and five tdc_stage cells at clock code +6, two more tdc_stage cells that carry the clock line on to nodes 6 and 7, and a tdc_latch on each of the six node pairs, with K of latch k on clock node k+2. Its case transient reads three conversions after a leading pulse: two of different codes whose START and STOP fall in opposite orders, and one with a narrow STOP pulse inside START. Each conversion's STOP delay lies midway between the two transitions around its target code, found by bisection in the same deck at the same corner. The latch is the NAND arbiter whose two pull-downs share one foot, with its capture stage (README, Cells).

## Run

| item | value |
|---|---|
| commit | 7f7df53, run in the working tree at that commit: the arbiter whose pull-downs share one foot MF of 0.50 um gated by KB, input and cross-coupled nmos of 0.80 um, every pmos and every other nmos 0.15 um, all 0.13 um long |
| command | `CUSVERN_WORKERS=2 make latch-bench`, which then ran the memory searches of runs/latch-memory.md |
| netlists | build/netlist/tdc_stage.spice and tdc_latch.spice, schematic netlists of sizing/tdc16.tcl without parasitics |
| corners | tt, slow, fast, fast_hot, sf and fs of signoff/tdc16.limits.toml, without mismatch |
| logs | the console output of the target, and build/latch_bench/CORNER/run.log beside its deck.sp |
| exit status | 0: "latch bench: every case holds at 6 corners", and the memory searches passed (runs/latch-memory.md) |
| wall time | about 35 minutes for the command on 2 workers, of which the run folders put 7 min 46 s on the six corner decks and 22 min 27 s on the memory searches. Other long runs shared the machine, so this is not a CI timing. |

## Codes

Every corner decided the target code of each conversion and kept it in every later reading.

| conversion | target | decided | after START's fall | after STOP's fall | after the pulse's end |
|---|---|---|---|---|---|
| first (START falls first) | 2 | 2 | 2 | 2 | |
| second (STOP falls first) | 4 | 4 | 4 | 4 | |
| pulse | 3 | 3 | 3 | | 3 |

The bits were 110000, 111100 and 111000 (Q0 first) in every reading at every corner, so no latch changed state between its capture edge and the next one.

## Decisions at balance

The deck reads the grant nodes G1 and G2 of every latch at the mid-supply crossing of its K. The table gives the least distance of each conversion, with the latch where it lies, always one of the two latches next to the transition of that conversion. A distance below 0.6 VDD is a decision at balance and fails its conversion.

| corner | first | second | pulse | verdict |
|---|---|---|---|---|
| tt | 1.084 V (0.90 VDD, Q1) | 1.086 V (0.91 VDD, Q4) | 1.098 V (0.92 VDD, Q2) | holds |
| slow | 0.942 V (0.87 VDD, Q1) | 0.942 V (0.87 VDD, Q4) | 0.957 V (0.89 VDD, Q3) | holds |
| fast | 1.180 V (0.89 VDD, Q1) | 1.178 V (0.89 VDD, Q4) | 1.190 V (0.90 VDD, Q2) | holds |
| fast_hot | 1.076 V (0.82 VDD, Q1) | 1.077 V (0.82 VDD, Q3) | 1.092 V (0.83 VDD, Q2) | holds |
| sf | 1.092 V (0.91 VDD, Q1) | 1.090 V (0.91 VDD, Q4) | 1.099 V (0.92 VDD, Q2) | holds |
| fs | 1.075 V (0.90 VDD, Q1) | 1.078 V (0.90 VDD, Q4) | 1.090 V (0.91 VDD, Q3) | holds |

The latches away from the transitions read at least 0.89 VDD (fast_hot) and 0.94 VDD at the other corners. The inputs lie half a code from the transitions, 5.57 to 12.40 ps (table below), and at every corner that is enough for this arbiter to carry the winning grant well past the grant inverters before its capture edge, two clock elements after its clock node. The least distance, 0.82 VDD at fast_hot, lies 0.22 VDD above the limit.

The fraction rests on the switching point of the grant inverters (0.15 um pmos and nmos, 0.13 um long), taken from a DC sweep of one such inverter at each process, supply and temperature of the limits file and at ss at 1.08 V and -40 C, in a deck that is not committed. The sweep was made for the latch of commit c8d69dc, whose grant inverters are the same devices: 0.476 VDD at tt, 0.477 at slow, 0.475 at fast, 0.456 at fast_hot, 0.513 at sf, 0.441 at fs and 0.486 at ss at -40 C. The losing grant stays at about VDD, so grants 0.6 VDD apart put the winner at or below 0.4 VDD, below the switching point at every corner.

## Transitions and inputs

T_k is the STOP delay behind START, at the sources, at which Q_k turns to 1. The input of each conversion is the midpoint of the two transitions around its target, and its margin is half their distance. d is the mean clock-element delay of the line at code +6.

| corner | d | T_1 | T_2 | T_3 | T_4 | first input / margin | second input / margin | pulse input / margin | transients |
|---|---|---|---|---|---|---|---|---|---|
| tt | 65.64 | 13.27 | 29.04 | 45.57 | 62.88 | 21.15 / 7.88 | 54.23 / 8.65 | 37.31 / 8.27 | 31 |
| slow | 103.25 | 19.51 | 42.20 | 67.00 | 91.81 | 30.85 / 11.34 | 79.40 / 12.40 | 54.60 / 12.40 | 35 |
| fast | 44.22 | 9.72 | 20.86 | 32.52 | 44.70 | 15.29 / 5.57 | 38.61 / 6.09 | 26.69 / 5.83 | 31 |
| fast_hot | 48.75 | 11.57 | 24.42 | 37.84 | 51.27 | 17.99 / 6.43 | 44.56 / 6.71 | 31.13 / 6.71 | 31 |
| sf | 65.72 | 12.13 | 26.76 | 42.17 | 58.34 | 19.45 / 7.32 | 50.25 / 8.09 | 34.47 / 7.70 | 31 |
| fs | 65.93 | 14.87 | 31.87 | 49.64 | 68.57 | 23.37 / 8.50 | 59.10 / 9.46 | 40.75 / 8.88 | 31 |

All figures are in ps. The transitions are bisected to a cell of 0.5 ps, so each lies within 0.25 ps of the figure. The offsets of latches 1 to 4 at their own pins, the lag of the data edge behind the clock edge at the transition, lie between -1.72 and 1.31 ps.

| corner | offset 1 | offset 2 | offset 3 | offset 4 |
|---|---|---|---|---|
| tt | -1.20 | 0.90 | 0.68 | 0.94 |
| slow | -1.72 | 0.97 | 1.25 | 1.31 |
| fast | -0.72 | 0.54 | 0.42 | 0.49 |
| fast_hot | -0.69 | 0.55 | 0.48 | 0.34 |
| sf | -1.08 | 0.70 | 0.44 | 0.79 |
| fs | -1.32 | 0.91 | 0.76 | 1.15 |

The transitions are searched from the operating point, one conversion a transient. An earlier form of the bench searched them after a leading conversion and a gap, as the case transient's conversions follow one another, and took 31 transients at tt in 217 s of one core against 91 s from the operating point. A copy of that deck run on the latch of commit c8d69dc at tt, not committed, put T_1 and T_2 on the same figures, T_3 0.76 ps and T_4 0.38 ps later, and the inputs of the second and pulse conversions 0.57 and 0.38 ps later, within the 0.5 ps cell and far inside the margins. That comparison was not repeated on this latch. The case transient itself still runs every conversion after another one.

## Narrow pulse

For each latch k of data first in the pulse conversion (3, 4 and 5), the least source pulse, from the start of its rising edge to the start of its falling edge, whose falling edge reaches data node k after clock node k+2 has risen is the rising offset of clock node k+2 less the falling offset of data node k and the pulse input. The narrowest pulse is the greatest of the three. The offsets come from step 1 of the deck, with START and STOP together and 2.5 ns wide.

| corner | least width, latch 3 | latch 4 | latch 5 | narrowest | width run | slack at latch 3 | latch 4 | latch 5 |
|---|---|---|---|---|---|---|---|---|
| tt | -520.7 | -687.6 | -833.2 | -520.7 | 65.6 | 546.3 | 713.7 | 859.8 |
| slow | -861.8 | -1137.0 | -1378.5 | -861.8 | 103.2 | 907.0 | 1182.5 | 1424.9 |
| fast | -323.8 | -429.6 | -520.8 | -323.8 | 44.2 | 339.0 | 445.0 | 536.5 |
| fast_hot | -369.9 | -490.0 | -593.6 | -369.9 | 48.7 | 384.8 | 505.0 | 609.0 |
| sf | -505.4 | -670.0 | -811.2 | -505.4 | 65.7 | 529.5 | 694.4 | 836.3 |
| fs | -537.3 | -707.4 | -857.3 | -537.3 | 65.9 | 563.6 | 734.1 | 884.7 |

All figures are in ps. The slack is the time from the mid-supply rise of clock node k+2 to the mid-supply fall of data node k in the case transient. Every least width is below zero, because a skewed data element passes its trailing edge several times more slowly than its converted edge. At this code a pulse that reaches data node k is still high there when clock node k+2 rises, however narrow it left its source. The capture delay of DR-37 does not bind here, and the pulse runs at the margin alone, one stage delay wide. The margin covers the clock inverter of the latch, which must turn the foot off before D may fall, and the difference of a narrow pulse's trailing edges from those of the long pulse of step 1. The slack at latch 3, 546.3 ps at tt, lies 40.0 ps below the 586.3 ps that the offsets predict for a pulse of 65.6 ps, so the narrow pulse falls that much faster through four elements. Each pulse conversion decided code 3, the code that its input was chosen for with long edges.

## Earlier latches

The same bench ran on two earlier latches. The arbiter of commit c8d69dc had a foot of 0.30 um in the middle of each pull-down and cross-coupled nmos of 0.40 um, and was run with `CUSVERN_WORKERS=3 make latch-bench` on that commit. The lean sense-amplifier latch of commit db17c1e was the last to pass the bench before the arbiter, with Q read 12 stage delays after its own clock node.

| latch | d at tt | d at slow | first margin at tt / slow | offsets | least grant distance | verdict |
|---|---|---|---|---|---|---|
| this latch, 7f7df53 | 65.64 | 103.25 | 7.88 / 11.34 | -1.72 to 1.31 | 0.82 VDD (fast_hot) | holds at every corner |
| arbiter with a foot in the middle of each pull-down, c8d69dc | 64.73 | 101.85 | 6.83 / 10.29 | -0.57 to 2.36 | 0.39 VDD (slow) | fails at slow, fast_hot and fs |
| lean sense-amplifier latch, db17c1e | 65.24 | 102.55 | 5.35 / 7.96 | 36.0 to 36.3 at tt, 61.4 to 61.6 at slow | | holds |

All times are in ps. The c8d69dc arbiter decided the right code in every case as well, but at slow, fast_hot and fs its capture stage took the decision from a grant that was still developing at the capture edge, which DR-35 counts against the latch's spread. The arbiters load the clock line of a stage with the capture input of the latch two stages before, and the line of this run is 65.64 ps a stage at tt.

## Not run

Mismatch, the extracted cells and codes other than +6 were not run. The line has five stages, not the sixteen of tdc16. The bench runs outside signoff (signoff/pending, build:bench-latch).
