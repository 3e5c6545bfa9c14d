# Latch resolution

The arbiter of tdc_latch decides which of C and D rose first by pulling its grant low (G1 when C leads, G2 when D leads), and the capture stage passes the grant into the NAND latch on the rising edge of K, clock node k+2. The foot MF under both pull-downs is driven by KB and turns off while K is high. A second foot path, MFC and MFD in series with their gates on C and D, keeps F at VSS while both inputs are high, so a grant that has not settled by the capture edge goes on to a full decision and the capture stage follows it. This record gives, at ss_cold, tt and ff_hot, when the grant settles against the capture edge for inputs 10, 1 and 0.1 ps either side of the latch's threshold, the threshold itself against the balance of the free arbiter, the regeneration time constant of the arbiter and the data-side input length of the latch_missized fault.

The latch is that of commit 2238987. Its input and cross-coupled nmos are 0.70 um wide, the foot MF 0.50 um, MFC and MFD 0.30 um, and MFR, which holds FX at VSS while K is low, 0.15 um. The pmos of the grant inverters H1 and H2 are 0.26 um long. In the set and reset NAND gates the nmos driven by the grant sits next to the output and the nmos driven by K next to VSS. Every deck is the stage bench's circuit (driver, stage under test, load, the latches of the stage before, of this stage and of the next, and the two clock elements that give clock node k+2), on the schematic netlists of sizing/tdc16.tcl, without mismatch, with every bank at code 0. The latch under test is xlatch, on clock_out and data_out, clocked by clock_capture.

## Runs

| run | commit | command | workers | wall time |
|---|---|---|---|---|
| grants at three corners | 2238987 | `tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice build/latch_resolution/resolve` | 2 | 736 s |
| missized latch | 2238987 | `tclsh benches/latch_resolution.tcl missized spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice build/latch_resolution/missized 0.3 0.5 0.7 0.715 0.725 1.0` | 2 | 747 s |
| Q at four capture delays | 5161773 | `CUSVERN_WORKERS=1 make latch-resolution` | 1 | not kept |
| Q at sixteen capture delays | 5161773 | `CUSVERN_WORKERS=3 tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice build/latch_resolution/resolve16` | 3 | 678 s |
| finer time step | 94f6a0f | `CUSVERN_WORKERS=2 tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER --step 0.25 ss_cold tt` | 2 | 1404 s |

The first two runs are the two steps of `make latch-resolution`, run with CUSVERN_WORKERS=2 from the top of the working tree after commit 2238987. The netlists in build/netlist were those that `make netlist` writes from the schematics and sizing of 2238987, and benches/latch_resolution.tcl was the text of that commit. The wall times are the spans of the file times in the run folders, and other long runs shared the machine.

The third and fourth runs are on the latch of commit 5161773, which has the second foot path but neither MFR nor the long grant pmos. The third is the bench as committed there, which read Q four capture delays after the capture edge. Its resolve step failed at ss_cold (see below), its missized step is not used here, and its run folders were overwritten by the first two runs. The fourth runs the resolve step of the bench of 2238987 on the netlists of 5161773. The last run belongs to the arbiter of commit 94f6a0f and is described under Time step.

A corner deck holds 45 transients at a 1 ps step. The STOP source's delay behind START is set by alter with a vector, so its edge is a breakpoint and the delay keeps every digit. One transient with equal edges gives the crossing skew at the latch's pins and the capture delay. The threshold, the STOP delay at which Q changes, is then bisected 14 times from a bracket of 20 ps either side of the crossing skew, to a cell of 0.0024 ps. Six transients at the threshold plus and minus 10, 1 and 0.1 ps give, for each input, the time from the clock_out edge to the capture edge (the mid-supply crossing of clock_capture), the time at which each grant node falls to 0.1 VDD, both grant nodes at the capture edge and Q.

Q is read 16 capture delays after the capture edge, because Q follows a grant that settles after that edge. In the first run the slowest grant settles 1560 ps after the clock edge at ss_cold, and four capture delays after the capture edge would read Q 975 ps after the clock edge there. In the third run Q still lay at 0.516 V at ss_cold for the input 0.1 ps below the threshold, and the step failed with "Q reads 0.516 V, no level". Its threshold at ss_cold, 17.0231 ps, lay 0.372 ps above the free balance, against 16.6544 ps and 0.0036 ps in the fourth run. At tt and ff_hot both runs found the same thresholds.

The second half of the deck sets the supply of the two clock elements behind the load to 0 V, so that clock_capture stays low and MF stays on. This is the free arbiter, the arbiter without capture stage that Design review of the first plan (DR-35, Capture delay at ss cold) measured. Its balance, the STOP delay at which the other grant wins, is bisected 14 times from a bracket of 20 ps either side of the threshold, with the grants read 16 capture delays after the clock edge, and six transients at the balance plus and minus 10, 1 and 0.1 ps give the time to 0.1 VDD of the winning grant. The two clock elements load clock_next in both halves, and clock_out and data_out carry the same devices.

## Grants at the capture edge

Inputs are STOP delays relative to the threshold, negative where STOP leads. Grant is the time from the clock_out edge at which the winning grant node falls to 0.1 VDD. A grant is settled when its lower node is at or below 0.1 VDD at the capture edge. Difference is the capture edge less the grant time, negative where the grant settles after the capture edge. Behind free is the grant time less the free arbiter's at the same input from its balance (next section). Thresholds and balances are STOP delays behind START at the sources.

At ss_cold (ss, 1.08 V, -40 C) the threshold is 16.7782 ps, the free balance 16.7794 ps, the crossing skew 12.971 ps and the capture delay with equal edges 195.0 ps.

| input ps | grant ps | capture edge ps | difference ps | behind free ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|---|
| -10 | 153.34 | 195.49 | 42.15 | -0.09 | 0.979 | 0.039 | G2 (data) | 0 | yes |
| -1 | 700.09 | 196.49 | -503.60 | 39.17 | 0.554 | 0.468 | G2 (data) | 0 | no |
| -0.1 | 1559.63 | 196.56 | -1363.07 | 62.44 | 0.518 | 0.509 | G2 (data) | 0 | no |
| 0.1 | 1547.84 | 196.58 | -1351.26 | 48.74 | 0.509 | 0.518 | G1 (clock) | 1 | no |
| 1 | 697.25 | 196.66 | -500.59 | 38.04 | 0.468 | 0.555 | G1 (clock) | 1 | no |
| 10 | 155.72 | 197.31 | 41.59 | -0.06 | 0.040 | 0.979 | G1 (clock) | 1 | yes |

At tt (tt, 1.20 V, 27 C) the threshold is 12.3162 ps, the free balance 12.3174 ps, the crossing skew 10.379 ps and the capture delay 122.3 ps.

| input ps | grant ps | capture edge ps | difference ps | behind free ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|---|
| -10 | 73.76 | 122.43 | 48.67 | -0.01 | 1.127 | 0.027 | G2 (data) | 0 | yes |
| -1 | 221.89 | 123.23 | -98.67 | 26.77 | 0.651 | 0.429 | G2 (data) | 0 | no |
| -0.1 | 382.30 | 123.30 | -259.00 | 49.54 | 0.557 | 0.535 | G2 (data) | 0 | no |
| 0.1 | 382.84 | 123.31 | -259.53 | 50.74 | 0.535 | 0.557 | G1 (clock) | 1 | no |
| 1 | 222.97 | 123.36 | -99.61 | 27.32 | 0.430 | 0.650 | G1 (clock) | 1 | no |
| 10 | 81.68 | 123.82 | 42.15 | -0.01 | 0.033 | 1.114 | G1 (clock) | 1 | yes |

At ff_hot (ff, 1.32 V, 125 C) the threshold is 10.2339 ps, the free balance 10.2351 ps, the crossing skew 9.224 ps and the capture delay 88.6 ps.

| input ps | grant ps | capture edge ps | difference ps | behind free ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|---|
| -10 | 58.91 | 88.57 | 29.66 | -0.03 | 1.199 | 0.052 | G2 (data) | 0 | yes |
| -1 | 156.60 | 89.05 | -67.56 | 23.69 | 0.725 | 0.408 | G2 (data) | 0 | no |
| -0.1 | 265.09 | 89.09 | -175.99 | 55.24 | 0.591 | 0.558 | G2 (data) | 0 | no |
| 0.1 | 265.85 | 89.10 | -176.75 | 56.03 | 0.559 | 0.591 | G1 (clock) | 1 | no |
| 1 | 159.27 | 89.13 | -70.15 | 25.42 | 0.413 | 0.722 | G1 (clock) | 1 | no |
| 10 | 68.42 | 89.37 | 20.95 | 0.01 | 0.067 | 1.164 | G1 (clock) | 1 | yes |

The capture edge comes 195.5 to 197.3 ps after the clock edge at ss_cold, 122.4 to 123.8 ps at tt and 88.6 to 89.4 ps at ff_hot. Only the 10 ps inputs settle before it, with 41.59 to 42.15 ps to spare at ss_cold, 42.15 to 48.67 ps at tt and 20.95 to 29.66 ps at ff_hot, and their grant times lie within 0.1 ps of the free arbiter's. The inputs of 1 and 0.1 ps either side of the threshold, 12 in all, are not settled at the capture edge, where their grant nodes lie 0.009 to 0.317 V apart. Every one of them settles after the edge on its own side. The 1 ps inputs settle 501 to 504 ps after the capture edge at ss_cold, 99 to 100 ps at tt and 68 to 70 ps at ff_hot, and the 0.1 ps inputs 1351 to 1363, 259 to 260 and 176 to 177 ps after it. The latest is the input 0.1 ps below the threshold at ss_cold, 1559.63 ps after the clock edge. At tt and ff_hot the two 0.1 ps inputs settle within 0.8 ps of each other.

These grants settle later than those of the free arbiter, by 38 to 62 ps at ss_cold, 27 to 51 ps at tt and 24 to 56 ps at ff_hot. The decade from 1 to 0.1 ps over ln 10, taken from the grant times with the capture stage in place, is 369.4 to 373.3 ps at ss_cold, 69.4 to 69.7 ps at tt and 46.3 to 47.1 ps at ff_hot, against 363.2 to 364.8, 59.3 to 59.8 and 33.0 to 33.4 ps for the free arbiter. The arbiter therefore regenerates more slowly after the capture edge. The likely reason is that KB then holds MF off, and F reaches VSS only through MFC and MFD in series.

Q lies on its input's side of the threshold every time, as does the lower grant node at the capture edge, and Q is within 0.02 mV of a rail when it is read.

The threshold lies 0.0012 ps below the free balance at all three corners. The balance is bisected with the same cell from a bracket centred on the threshold, so the two can only differ by an odd multiple of half a cell (0.0012 ps), and the true threshold and balance lie within 0.004 ps of each other. At this resolution the capture stage adds no offset of its own.

The threshold lies 3.81 ps behind the crossing skew at ss_cold, 1.94 ps at tt and 1.01 ps at ff_hot, so the data edge must trail at the pins by about that much before Q turns to 1. This offset is the free arbiter's. The crossing skew is read at mid-supply, and these runs do not show how much of the offset comes from the arbiter's input devices and how much from the edges that drive them.

## Free arbiter and time constant

Inputs are STOP delays relative to the free arbiter's balance. Every grant fell on its own side of the balance.

| corner | -10 ps | -1 ps | -0.1 ps | 0.1 ps | 1 ps | 10 ps |
|---|---|---|---|---|---|---|
| ss_cold | 153.43 | 660.91 | 1497.19 | 1499.10 | 659.21 | 155.78 |
| tt | 73.77 | 195.13 | 332.76 | 332.10 | 195.66 | 81.68 |
| ff_hot | 58.93 | 132.91 | 209.84 | 209.82 | 133.85 | 68.42 |

The time constant is the difference of the times of one decade of input over ln 10, on each side.

| corner | 10 to 1 ps, below / above | 1 to 0.1 ps, below / above |
|---|---|---|
| ss_cold | 220.4 / 218.6 ps | 363.2 / 364.8 ps |
| tt | 52.7 / 49.5 ps | 59.8 / 59.3 ps |
| ff_hot | 32.1 / 28.4 ps | 33.4 / 33.0 ps |

For example at ss_cold above the balance, (1499.10 - 659.21) / 2.3026 = 364.8 ps. The decade from 1 to 0.1 ps is the small-signal time constant. The decade from 10 ps is shorter, because a 10 ps input is not small against the edges. By the line through the 10 and 1 ps times, a grant settles before the capture edge for inputs of about 8.3 ps or more from the balance at ss_cold, 4.0 to 4.4 ps at tt and 4.0 to 4.9 ps at ff_hot. Inputs closer than that settle after the capture edge, and Q follows them later.

Against DR-35, which measured an arbiter of 0.6 um devices on the stage of the restore80 sizes without capture stage:

| input | ss at 1.08 V, -40 C, DR-35 | ss_cold, this arbiter | ff at 1.32 V, 125 C, DR-35 | ff_hot, this arbiter |
|---|---|---|---|---|
| 10 ps | 180 to 188 ps | 153 to 156 ps | 61 to 70 ps | 59 to 68 ps |
| 1 ps | 559 to 585 ps | 659 to 661 ps | 116 ps | 133 to 134 ps |
| 0.1 ps | 966 to 1176 ps | 1497 to 1499 ps | 168 to 172 ps | 210 ps |
| time constant, 1 to 0.1 ps | about 165 ps | 363 to 365 ps | about 23 ps | 33 ps |

This arbiter settles a 10 ps input sooner than the arbiter of DR-35 at ss_cold and about as fast at ff_hot, but it regenerates about 2.2 times as slowly near balance at ss_cold and about 1.4 times as slowly at ff_hot. Its cross-coupled nmos sit in series with the input nmos and the foot, and its pmos are 0.15 um wide, which is the likely reason for the lower loop gain at the metastable point. The capture edge at ss_cold comes at 195.0 ps, earlier than the 220 ps that Cusvern architecture (section Converter) gives.

## Time step

This check was run on the arbiter of commit 94f6a0f, whose foot turned off at the capture edge, and its figures below are that arbiter's. It was not run again on a later latch.

The 1 ps step was compared with a second simulation at 0.25 ps at ss_cold and tt (the last run above). The tolerance was 0.005 ps on thresholds and balances, 1 mV on grant voltages, 0.2 ps on capture edges and on the grant times of the 10 ps inputs, and 0.5 % on the grant times of the 1 and 0.1 ps inputs. Every figure held it.

| figure | ss_cold, 1 ps / 0.25 ps | tt, 1 ps / 0.25 ps |
|---|---|---|
| threshold | 8.4577 / 8.4613 ps | 6.7600 / 6.7596 ps |
| balance | 8.0219 / 8.0255 ps | 6.6953 / 6.6973 ps |
| capture delay, equal edges | 184.534 / 184.532 ps | 116.301 / 116.294 ps |
| grant at -10 ps, with capture | 149.05 / 149.23 ps | 70.89 / 70.89 ps |
| free grant at 1 ps | 626.75 / 625.92 ps | 185.82 / 185.75 ps |
| free grant at 0.1 ps | 1434.04 / 1427.58 ps | 319.43 / 318.76 ps |

The greatest change of a grant voltage was 0.4 mV and of a capture edge 0.009 ps. The times of the 0.1 ps inputs move most, by up to 6.5 ps (0.45 %) at ss_cold, in opposite directions on the two sides. Half a bisection cell (0.0012 ps) is 1.2 % of a 0.1 ps input and moves its time by about 4 ps at a time constant of 350 ps, so the difference comes from where each balance was found, not from the step. The ff_hot deck was not run at the finer step.

## Missized data-side input

The latch_missized fault must move its latch's threshold at tt by more than the reach of its stage at tt plus half an LSB (Design review of the first plan, DR-1 and DR-36, Latch fault by width). The reach is trim_n units times the mean step of a unit at tt. The mean step comes from the bank sweep deck of the sizing tool's `unit` command (each bank alone over every code, at a 2 ps step), run by the missized command at tt alone on the same netlists, and not from the whole `unit` command.

| figure | value |
|---|---|
| clock bank, code 0 to +16 | 60.427 to 75.290 ps, mean step 0.9289 ps |
| data bank, code 0 to -16 | 55.015 to 68.630 ps, mean step 0.8510 ps |
| mean step over both banks | 0.8899 ps |
| reach, 16 units | 14.24 ps |
| reach plus half an LSB (5 ps) | 19.24 ps |
| with a margin of 20 % | 23.09 ps |

The steps along each bank stay within 0.919 to 0.944 ps on the clock bank and 0.836 to 0.861 ps on the data bank. The data bank's mean lies below the least step that Unit and element sizes on the inner node (section Chosen sizes at every corner) gives at tt, 0.881 ps, which was measured with the sense-amplifier latch on the line nodes.

Each length was written into a copy of the latch netlist as a cell of its own (tdc_latch_missized), which only xlatch takes, so the latches of the stage before and of the next stage keep the drawn device. The threshold was bisected 16 times from 80 ps either side of the crossing skew, to the same cell of 0.0024 ps, with Q read 16 capture delays after the capture edge as in the corner decks. The wider bracket is needed because the threshold at 1.0 um lies 39.60 ps below its crossing skew, outside the 20 ps bracket of the corner decks. The shift at the pins subtracts the change of the crossing skew, the delay that the longer gate adds to the data node itself.

| MB3 length um | threshold ps | crossing skew ps | shift ps | shift at the pins ps |
|---|---|---|---|---|
| 0.13 (drawn) | 12.3162 | 10.379 | 0 | 0 |
| 0.3 | 11.4277 | 9.505 | -0.889 | -0.015 |
| 0.5 | 1.7937 | 8.514 | -10.522 | -8.657 |
| 0.7 | -11.2579 | 7.613 | -23.574 | -20.808 |
| 0.715 | -12.3084 | 7.549 | -24.625 | -21.794 |
| 0.725 | -13.0102 | 7.506 | -25.326 | -22.454 |
| 1.0 | -33.1939 | 6.407 | -45.510 | -41.538 |

The least length tried whose shift exceeds the reach plus half an LSB by 20 % is 0.7 um, at -23.57 ps against 23.09 ps, 0.49 ps beyond the need. No length between 0.5 and 0.7 um was run, so a shorter length on the 5 nm grid may meet the need as well. The fault patch tests/faults/latch_missized.patch takes 0.72 um, which lies between the 0.715 and 0.725 um rows. 0.72 um itself was not run in this bench, and its shift is expected between -24.63 and -25.33 ps, 1.54 to 2.24 ps beyond the need with margin. The threshold moves towards STOP leading, so the data edge must lead by more, and a stage would take it up with its clock bank. With the clock bank's own mean step (0.9289 ps, reach 14.86 ps) the need with margin is 23.84 ps, which 0.7 um misses and 0.715 and 0.725 um meet. With the greatest step that Unit and element sizes on the inner node gives at tt (0.994 ps) it would be 25.08 ps, which only 0.725 um meets, and 0.72 um may miss it. The derivation uses the shift at the sources, because the stage must also take up the delay that the longer gate adds to its own data node. The lengths of DR-36 on the arbiter of 0.6 um devices gave -13.8 ps at 0.5 um and -50.4 ps at 1.0 um, against -10.5 and -45.5 ps here.

## Not run

Only ss_cold, tt and ff_hot were run, without mismatch and with every bank at code 0. ss_hot, ff_cold and the sf and fs corners were not run. The latch's spread with mismatch and the capture stage in place, its energy and its memory were not measured here. Q was read once, 16 capture delays after the capture edge, and the time from a grant to Q was not measured. The finer time step was not run on the latch of commit 2238987 or of 5161773. The missized shift was taken at tt alone, on the schematic netlist, at the six lengths of the Makefile, so neither 0.72 um nor any length between 0.5 and 0.7 um was run, and the patch was not run through this bench or through the calibration. The extracted latch was not run.
