# Latch bench at every corner

The latch bench (README, Latch bench) runs a driver stage and five tdc_stage cells at clock code +6, two more tdc_stage cells that carry the clock line on to nodes 6 and 7, and a tdc_latch on each of the six node pairs, with K of latch k on clock node k+2. Its case transient reads three conversions after a leading pulse: two of different codes whose START and STOP fall in opposite orders, and one with a narrow STOP pulse inside START. Each conversion's STOP delay lies midway between the two transitions around its target code, found by bisection in the same deck at the same corner. The latch is the NAND arbiter of commit 2238987, whose two pull-downs share one foot and a second foot path, with grant inverters of long pmos and its capture stage (README, Cells).

## Run

| item | value |
|---|---|
| commit | 2238987: one foot MF of 0.50 um gated by KB under both pull-downs, the second foot path of MFC (gate C) and MFD (gate D) in series, 0.30 um each, the reset MFR of 0.15 um that holds their series node FX at VSS while K is low, input and cross-coupled nmos of 0.70 um, and grant inverters whose pmos are 0.26 um long. Every other device is 0.15 um wide and every other length is 0.13 um. |
| command | `CUSVERN_WORKERS=4 make latch-bench LATCH_NETLIST=FILE LATCH_RUNS=FOLDER` in the working tree shortly before 2238987 was committed, which then ran the memory searches of the memory record (Latch memory and energy). The benches and the runner are the same at 5161773 and 2238987. |
| netlists | build/netlist/tdc_stage.spice, and as FILE a copy of the latch netlist of commit 5161773 edited to the devices of 2238987. Its device lines are exactly those that `make netlist` writes at 2238987, and only its first comment line differs. Both are schematic netlists without parasitics. |
| corners | tt, slow, fast, fast_hot, sf and fs of signoff/tdc16.limits.toml, without mismatch |
| logs | the console output of the target, and FOLDER/CORNER/run.log beside its deck.sp |
| exit status | 0: "latch bench: every case holds at 6 corners", and the memory searches passed (Latch memory and energy) |
| wall time | about 11 min 15 s for the command on 4 workers by the times of its run folders, of which 2 min 48 s on the six corner decks and 8 min 25 s on the memory searches. Other long runs shared the machine, so this is not a CI timing. |

## Codes

Every corner decided the target code of each conversion and kept it in every later reading.

| conversion | target | decided | after START's fall | after STOP's fall | after the pulse's end |
|---|---|---|---|---|---|
| first (START falls first) | 2 | 2 | 2 | 2 | |
| second (STOP falls first) | 4 | 4 | 4 | 4 | |
| pulse | 3 | 3 | 3 | | 3 |

The bits were 110000, 111100 and 111000 (Q0 first) in every reading at every corner, so no latch changed state between its capture edge and the next one. This includes sf, where the latch of commit 5161773 turned Q of latches 4 and 5 over after START fell (Earlier latches).

## Decisions at balance

The deck reads the grant nodes G1 and G2 of every latch at the mid-supply crossing of its K. The table gives the least distance of each conversion, with the latch where it lies, always one of the two latches next to the transition of that conversion. A distance below 0.6 VDD is a decision at balance and fails its conversion.

| corner | first | second | pulse | verdict |
|---|---|---|---|---|
| tt | 1.099 V (0.92 VDD, Q1) | 1.099 V (0.92 VDD, Q4) | 1.111 V (0.93 VDD, Q2) | holds |
| slow | 0.947 V (0.88 VDD, Q1) | 0.961 V (0.89 VDD, Q3) | 0.968 V (0.90 VDD, Q2) | holds |
| fast | 1.198 V (0.91 VDD, Q1) | 1.198 V (0.91 VDD, Q4) | 1.209 V (0.92 VDD, Q2) | holds |
| fast_hot | 1.101 V (0.83 VDD, Q1) | 1.106 V (0.84 VDD, Q4) | 1.115 V (0.84 VDD, Q2) | holds |
| sf | 1.103 V (0.92 VDD, Q1) | 1.102 V (0.92 VDD, Q4) | 1.111 V (0.93 VDD, Q2) | holds |
| fs | 1.092 V (0.91 VDD, Q1) | 1.093 V (0.91 VDD, Q4) | 1.106 V (0.92 VDD, Q3) | holds |

The latches away from the transitions read at least 0.90 VDD (fast_hot) and 0.95 VDD at the other corners. The inputs lie half a code from the transitions, 5.56 to 12.04 ps (table below), and at every corner that is enough for this arbiter to carry the winning grant far below mid-supply before its capture edge, two clock elements after its clock node. The least distance, 0.83 VDD at fast_hot, lies 0.23 VDD above the limit and leaves the winning grant at or below 0.17 VDD.

The limit rests on the switching point of the grant inverters, taken from a DC sweep of one such inverter at each process, supply and temperature of the limits file and at ss at 1.08 V and -40 C, in a deck that is not committed. The sweep was made for the latch of commit c8d69dc, whose grant inverters had 0.15 um pmos and nmos, both 0.13 um long: 0.476 VDD at tt, 0.477 at slow, 0.475 at fast, 0.456 at fast_hot, 0.513 at sf, 0.441 at fs and 0.486 at ss at -40 C. The losing grant stays at about VDD, so grants 0.6 VDD apart put the winner at or below 0.4 VDD, below those switching points at every corner. The pmos of this latch's grant inverters is 0.26 um long, which lowers the switching point, and the sweep was not repeated on it, so the run does not show that the limit of 0.6 VDD lies past the switching point of these inverters.

## Transitions and inputs

T_k is the STOP delay behind START, at the sources, at which Q_k turns to 1. The input of each conversion is the midpoint of the two transitions around its target, and its margin is half their distance. d is the mean clock-element delay of the line at code +6.

| corner | d | T_1 | T_2 | T_3 | T_4 | first input / margin | second input / margin | pulse input / margin | transients |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.08 | 13.17 | 28.50 | 44.61 | 61.91 | 20.83 / 7.66 | 53.26 / 8.65 | 36.55 / 8.06 | 31 |
| slow | 105.35 | 18.98 | 41.20 | 65.28 | 89.35 | 30.09 / 11.11 | 77.31 / 12.04 | 53.24 / 12.04 | 35 |
| fast | 45.20 | 9.40 | 20.53 | 31.91 | 43.83 | 14.96 / 5.56 | 37.87 / 5.96 | 26.22 / 5.69 | 31 |
| fast_hot | 49.80 | 11.53 | 24.07 | 37.20 | 50.62 | 17.80 / 6.27 | 43.91 / 6.71 | 30.64 / 6.57 | 31 |
| sf | 67.01 | 11.97 | 26.11 | 41.42 | 57.13 | 19.04 / 7.07 | 49.27 / 7.85 | 33.77 / 7.66 | 31 |
| fs | 67.51 | 14.83 | 31.45 | 49.25 | 67.05 | 23.14 / 8.31 | 58.15 / 8.90 | 40.35 / 8.90 | 31 |

All figures are in ps. The transitions are bisected to a cell of 0.5 ps, so each lies within 0.25 ps of the figure. The offsets of latches 1 to 4 at their own pins, the lag of the data edge behind the clock edge at the transition, lie between -2.15 and 1.05 ps.

| corner | offset 1 | offset 2 | offset 3 | offset 4 |
|---|---|---|---|---|
| tt | -1.30 | 0.72 | 0.47 | 1.04 |
| slow | -2.15 | 0.57 | 0.75 | 0.64 |
| fast | -0.99 | 0.51 | 0.42 | 0.41 |
| fast_hot | -0.73 | 0.38 | 0.43 | 0.54 |
| sf | -1.16 | 0.39 | 0.39 | 0.63 |
| fs | -1.34 | 0.83 | 1.05 | 0.79 |

The transitions are searched from the operating point, one conversion a transient. An earlier form of the bench searched them after a leading conversion and a gap, as the case transient's conversions follow one another, and took 31 transients at tt in 217 s of one core against 91 s from the operating point. A copy of that deck run on the latch of commit c8d69dc at tt, not committed, put T_1 and T_2 on the same figures, T_3 0.76 ps and T_4 0.38 ps later, and the inputs of the second and pulse conversions 0.57 and 0.38 ps later, within the 0.5 ps cell and far inside the margins. That comparison was not repeated on the later latches. The case transient itself still runs every conversion after another one.

## Narrow pulse

For each latch k of data first in the pulse conversion (3, 4 and 5), the least source pulse, from the start of its rising edge to the start of its falling edge, whose falling edge reaches data node k after clock node k+2 has risen is the rising offset of clock node k+2 less the falling offset of data node k and the pulse input. The narrowest pulse is the greatest of the three. The offsets come from step 1 of the deck, with START and STOP together and 2.5 ns wide.

| corner | least width, latch 3 | latch 4 | latch 5 | narrowest | width run | slack at latch 3 | latch 4 | latch 5 |
|---|---|---|---|---|---|---|---|---|
| tt | -529.7 | -700.1 | -850.7 | -529.7 | 67.1 | 562.9 | 734.4 | 886.3 |
| slow | -876.6 | -1157.1 | -1406.4 | -876.6 | 105.3 | 932.5 | 1214.9 | 1466.0 |
| fast | -330.8 | -439.2 | -534.1 | -330.8 | 45.2 | 350.9 | 460.0 | 555.7 |
| fast_hot | -379.2 | -502.6 | -610.5 | -379.2 | 49.8 | 398.9 | 523.1 | 631.8 |
| sf | -516.2 | -684.5 | -831.1 | -516.2 | 67.0 | 547.9 | 717.4 | 865.0 |
| fs | -545.6 | -719.0 | -874.2 | -545.6 | 67.5 | 579.3 | 753.9 | 910.3 |

All figures are in ps. The slack is the time from the mid-supply rise of clock node k+2 to the mid-supply fall of data node k in the case transient. Every least width is below zero, because a skewed data element passes its trailing edge several times more slowly than its converted edge. At this code a pulse that reaches data node k is still high there when clock node k+2 rises, however narrow it left its source. The capture delay of DR-37 does not bind here, and the pulse runs at the margin alone, one stage delay wide. The margin covers the clock inverter of the latch, which must turn the foot off before D may fall, and the difference of a narrow pulse's trailing edges from those of the long pulse of step 1. The slack at latch 3, 562.9 ps at tt, lies 33.9 ps below the 596.8 ps that the offsets predict for a pulse of 67.1 ps, so the narrow pulse falls that much faster through four elements. Each pulse conversion decided code 3, the code that its input was chosen for with long edges.

## Earlier latches

The same bench ran on four earlier latches. The latch of commit 5161773 had the second foot path and input and cross-coupled nmos of 0.70 um, without MFR and with grant inverters whose pmos were 0.13 um long, and was run with `make latch-bench` in the working tree after that commit. The arbiter of commit 7f7df53 had one foot under both pull-downs and no second foot path, with input and cross-coupled nmos of 0.80 um, and was run with `CUSVERN_WORKERS=2 make latch-bench` in the working tree at that commit. The arbiter of commit c8d69dc had a foot of 0.30 um in the middle of each pull-down and cross-coupled nmos of 0.40 um, and was run with `CUSVERN_WORKERS=3 make latch-bench` on that commit. The lean sense-amplifier latch of commit db17c1e was the last to pass the bench before the arbiter, with Q read 12 stage delays after its own clock node.

| latch | d at tt | d at slow | first margin at tt / slow | offsets | least grant distance | verdict |
|---|---|---|---|---|---|---|
| this latch, 2238987 | 67.08 | 105.35 | 7.66 / 11.11 | -2.15 to 1.05 | 0.83 VDD (fast_hot) | holds at every corner |
| second foot path without MFR, grant-inverter pmos 0.13 um long, 5161773 | 67.20 | 105.53 | 7.48 / 10.82 | -1.67 to 1.38 | 0.85 VDD (fast_hot) | fails at sf |
| one foot under both pull-downs, 7f7df53 | 65.64 | 103.25 | 7.88 / 11.34 | -1.72 to 1.31 | 0.82 VDD (fast_hot) | holds at every corner |
| arbiter with a foot in the middle of each pull-down, c8d69dc | 64.73 | 101.85 | 6.83 / 10.29 | -0.57 to 2.36 | 0.39 VDD (slow) | fails at slow, fast_hot and fs |
| lean sense-amplifier latch, db17c1e | 65.24 | 102.55 | 5.35 / 7.96 | 36.0 to 36.3 at tt, 61.4 to 61.6 at slow | | holds |

All times are in ps. The latch of 5161773 decided the target code of every conversion at every corner, but at sf the bench ended with two error lines. In the second conversion, whose STOP falls first, and in the pulse conversion, Q of latches 4 and 5 turned from 0 to 1 after START fell, so those readings gave 111111 against 111100 and 111000 at the decision. Once D had fallen, the losing grant G1 of such a latch, with C and K still high, shared its charge with A, F and FX and settled near 0.57 V, and its grant inverter rose to about 0.8 V and set the NAND latch through the set NAND. On this latch the outputs of the same grant inverters rise to 0.39 V at most in that conversion, and Q holds. These voltages were read at sf in the second conversion from a copy of the sf deck that also writes the waveforms of latches 4 and 5, run once on each latch and not committed. The same copy showed FX of the latch of 5161773 floating at about 0.23 V while K and both inputs were low, which MFR now holds at VSS.

The c8d69dc arbiter decided the right code in every case as well, but at slow, fast_hot and fs its capture stage took the decision from a grant that was still developing at the capture edge, which DR-35 counts against the latch's spread. The arbiters load the clock line of a stage with the capture input of the latch two stages before, and the line of this run is 67.08 ps a stage at tt. The stage cells are the same in all three arbiter runs from 7f7df53 on. The second foot path adds a 0.30 um gate to C and to D, so each carries 1.00 um of nmos gate against 0.80 um on the latch of 7f7df53, and the line of 2238987 and 5161773 is about 1.5 ps a stage slower at tt.

## Not run

Mismatch, the extracted cells and codes other than +6 were not run. The line has five stages, not the sixteen of tdc16. The switching point of the grant inverters with their 0.26 um pmos was not swept, and the waveforms of the grants were written only in the copies of the sf deck named above. The bench runs outside signoff (signoff/pending, build:bench-latch).
