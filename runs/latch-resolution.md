# Latch resolution

The arbiter of tdc_latch decides which of C and D rose first by pulling its grant low (G1 when C leads, G2 when D leads), and the capture stage passes the grant into the nand latch on the rising edge of K, clock node k+2. One foot nmos lies under both pull-downs and turns off while K is high, so a grant that has not settled by the capture edge stops developing there, and the capture stage decides on the grant as it stands. This record gives, at ss_cold, tt and ff_hot, how far the grant has developed at the capture edge for inputs 10, 1 and 0.1 ps either side of the latch's threshold, the threshold itself, the regeneration time constant of the arbiter and the data-side input length of the latch_missized fault.

The latch is that of commit 7f7df53. Its input and cross-coupled nmos are 0.80 um wide and its foot 0.50 um, and in the set and reset NAND gates the nmos driven by the grant sits next to the output and the nmos driven by K next to VSS. Every deck is the stage bench's circuit (driver, stage under test, load, the latches of the stage before, of this stage and of the next, and the two clock elements that give clock node k+2), on the schematic netlists of sizing/tdc16.tcl, without mismatch, with every bank at code 0. The latch under test is xlatch, on clock_out and data_out, clocked by clock_capture.

## Runs

| run | commit | command | workers | wall time |
|---|---|---|---|---|
| grants at three corners | 7f7df53 | `tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice build/latch_resolution/resolve` | 2 | 831 s |
| missized latch | 7f7df53 | `tclsh benches/latch_resolution.tcl missized spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice build/latch_resolution/missized 0.3 0.5 0.7 0.715 0.725 1.0` | 2 | 456 s |
| finer time step | 94f6a0f | `CUSVERN_WORKERS=2 tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER --step 0.25 ss_cold tt` | 2 | 1404 s |

The first two runs are the two steps of `make latch-resolution`, run with CUSVERN_WORKERS=2 from the top of a working tree at commit 7f7df53 with the layout commit 3e37287 on it, which changes nothing that the bench reads. The netlists in build/netlist were those that `make netlist` writes from the schematics and sizing of 7f7df53, and benches/latch_resolution.tcl is the same text at both commits. The wall times of these two runs are the spans of the file times in their run folders. The third run belongs to the arbiter of commit 94f6a0f and is described under Time step.

A corner deck holds 45 transients at a 1 ps step. The STOP source's delay behind START is set by alter with a vector, so its edge is a breakpoint and the delay keeps every digit. One transient with equal edges gives the crossing skew at the latch's pins and the capture delay. The threshold, the STOP delay at which Q changes, is then bisected 14 times from a bracket of 20 ps either side of the crossing skew, to a cell of 0.0024 ps, with Q read four capture delays after the capture edge. Six transients at the threshold plus and minus 10, 1 and 0.1 ps give, for each input, the time from the clock_out edge to the capture edge (the mid-supply crossing of clock_capture), the time at which each grant node falls to 0.1 VDD, both grant nodes at the capture edge and Q.

The second half of the deck sets the supply of the two clock elements behind the load to 0 V, so that clock_capture stays low and the foot stays on. This is the free arbiter, the arbiter without capture stage that Design review of the first plan (DR-35, Capture delay at ss cold) measured. Its balance, the STOP delay at which the other grant wins, is bisected in the same way, with the grants read 16 capture delays after the clock edge, and six transients at the balance plus and minus 10, 1 and 0.1 ps give the time to 0.1 VDD of the winning grant. The two clock elements load clock_next in both halves, and clock_out and data_out carry the same devices.

## Grants at the capture edge

Inputs are STOP delays relative to the threshold, negative where STOP leads. A grant is settled when its lower node is at or below 0.1 VDD at the capture edge. The lower node names the side that leads at the capture edge, which near the threshold need not be the side that Q takes. "never" means that neither grant node reached 0.1 VDD in the transient, because the foot turned off first. Difference is the capture edge less the grant time. Thresholds and balances are STOP delays behind START at the sources.

At ss_cold (ss, 1.08 V, -40 C) the threshold is 17.5233 ps, the free balance 17.0142 ps, the crossing skew 12.625 ps and the capture delay with equal edges 191.9 ps.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 160.30 | 192.40 | 32.10 | 0.945 | 0.044 | G2 (data) | 0 | yes |
| -1 | never | 193.42 | | 0.530 | 0.484 | G2 (data) | 0 | no |
| -0.1 | never | 193.51 | | 0.488 | 0.527 | G1 (clock) | 0 | no |
| 0.1 | never | 193.53 | | 0.478 | 0.536 | G1 (clock) | 1 | no |
| 1 | never | 193.62 | | 0.434 | 0.574 | G1 (clock) | 1 | no |
| 10 | 150.55 | 194.46 | 43.92 | 0.032 | 0.976 | G1 (clock) | 1 | yes |

At tt (tt, 1.20 V, 27 C) the threshold is 12.5606 ps, the free balance 12.4813 ps, the crossing skew 10.147 ps and the capture delay 120.4 ps.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 77.97 | 120.64 | 42.67 | 1.106 | 0.026 | G2 (data) | 0 | yes |
| -1 | never | 121.29 | | 0.636 | 0.448 | G2 (data) | 0 | no |
| -0.1 | never | 121.38 | | 0.549 | 0.545 | G2 (data) | 0 | no |
| 0.1 | never | 121.39 | | 0.529 | 0.565 | G1 (clock) | 1 | no |
| 1 | never | 121.44 | | 0.430 | 0.651 | G1 (clock) | 1 | no |
| 10 | 84.53 | 122.05 | 37.52 | 0.030 | 1.096 | G1 (clock) | 1 | yes |

At ff_hot (ff, 1.32 V, 125 C) the threshold is 10.5223 ps, the free balance 10.3819 ps, the crossing skew 9.112 ps and the capture delay 87.3 ps.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 63.05 | 87.31 | 24.26 | 1.173 | 0.052 | G2 (data) | 0 | yes |
| -1 | never | 87.79 | | 0.698 | 0.458 | G2 (data) | 0 | no |
| -0.1 | never | 87.86 | | 0.577 | 0.588 | G1 (clock) | 0 | no |
| 0.1 | never | 87.87 | | 0.549 | 0.616 | G1 (clock) | 1 | no |
| 1 | never | 87.87 | | 0.421 | 0.730 | G1 (clock) | 1 | no |
| 10 | 71.64 | 88.26 | 16.62 | 0.068 | 1.146 | G1 (clock) | 1 | yes |

The capture edge comes 192.4 to 194.5 ps after the clock edge at ss_cold, 120.6 to 122.1 ps at tt and 87.3 to 88.3 ps at ff_hot. The inputs of 1 and 0.1 ps either side of the threshold are not settled at the capture edge at any of the three corners, which is 12 inputs in all. Each of them is a decision at balance that the capture stage makes on a grant difference of 0.004 to 0.31 V. Q lies on its input's side of the threshold every time and is within 1 mV of a rail when it is read. The longest settling input is -0.1 ps at every corner, whose grant nodes lie closest together at the capture edge. Only the 10 ps inputs settle, with 32 to 44 ps to spare at ss_cold, 38 to 43 ps at tt and 17 to 24 ps at ff_hot.

The capture stage moves the threshold away from the free arbiter's balance by 0.509 ps at ss_cold, 0.079 ps at tt and 0.140 ps at ff_hot, in the direction that favours the data side. This is its own offset, read through the grant gain that the arbiter has reached at the capture edge, so it is largest where the grant is least developed. The -0.1 ps input lies 0.409 ps above the balance at ss_cold and 0.040 ps above it at ff_hot, so the arbiter leans to the clock side there and G1 is the lower node at the capture edge, while Q is still 0. At tt the same input lies 0.021 ps below the balance, and G2 is the lower node.

The threshold lies 4.90 ps behind the crossing skew at ss_cold, 2.41 ps at tt and 1.41 ps at ff_hot, and the free balance 4.39, 2.33 and 1.27 ps, so the data edge must trail at the pins by about that much before Q turns to 1. Most of this offset is the free arbiter's and not the capture stage's. The crossing skew is read at mid-supply, and these runs do not show how much of the offset comes from the arbiter's input devices and how much from the edges that drive them.

## Free arbiter and time constant

Inputs are STOP delays relative to the free arbiter's balance. Every grant fell on its own side of the balance.

| corner | -10 ps | -1 ps | -0.1 ps | 0.1 ps | 1 ps | 10 ps |
|---|---|---|---|---|---|---|
| ss_cold | 154.84 | 648.13 | 1489.19 | 1480.91 | 644.45 | 155.23 |
| tt | 77.67 | 199.71 | 347.86 | 347.81 | 200.07 | 84.75 |
| ff_hot | 62.66 | 137.46 | 223.04 | 223.54 | 138.34 | 71.79 |

The time constant is the difference of the times of one decade of input over ln 10, on each side.

| corner | 10 to 1 ps, below / above | 1 to 0.1 ps, below / above |
|---|---|---|
| ss_cold | 214.2 / 212.5 ps | 365.3 / 363.3 ps |
| tt | 53.0 / 50.1 ps | 64.3 / 64.2 ps |
| ff_hot | 32.5 / 28.9 ps | 37.2 / 37.0 ps |

For example at ss_cold above the balance, (1480.91 - 644.45) / 2.3026 = 363.3 ps. The decade from 1 to 0.1 ps is the small-signal time constant. The decade from 10 ps is shorter, because a 10 ps input is not small against the edges. By the line through the 10 and 1 ps times, a grant settles at the capture edge for inputs of about 8.4 ps from the balance at ss_cold, 4.5 to 4.9 ps at tt and 4.7 to 5.9 ps at ff_hot, so inputs within those distances are decided by the capture stage on a partly developed grant.

Against DR-35, which measured an arbiter of 0.6 um devices on the stage of the restore80 sizes without capture stage:

| input | ss at 1.08 V, -40 C, DR-35 | ss_cold, this arbiter | ff at 1.32 V, 125 C, DR-35 | ff_hot, this arbiter |
|---|---|---|---|---|
| 10 ps | 180 to 188 ps | 155 ps | 61 to 70 ps | 63 to 72 ps |
| 1 ps | 559 to 585 ps | 644 to 648 ps | 116 ps | 137 to 138 ps |
| 0.1 ps | 966 to 1176 ps | 1481 to 1489 ps | 168 to 172 ps | 223 to 224 ps |
| time constant, 1 to 0.1 ps | about 165 ps | 363 to 365 ps | about 23 ps | 37 ps |

This arbiter settles a 10 ps input sooner than the arbiter of DR-35 at ss_cold and about as fast at ff_hot, but it regenerates about 2.2 times as slowly near balance at ss_cold and about 1.6 times as slowly at ff_hot. Its cross-coupled nmos sit in series with the input nmos and the foot, and its pmos are 0.15 um wide, which is the likely reason for the lower loop gain at the metastable point. The capture edge at ss_cold comes at 191.9 ps, earlier than the 220 ps that Cusvern architecture (section Converter) gives.

## Arbiter of commit 94f6a0f

The earlier arbiter had the same single foot with input, cross-coupled and foot nmos all 0.60 um, and K's nmos next to the output in the set and reset NAND gates. Its figures are kept here for comparison only. They come from the same two bench commands run on commit 94f6a0f with benches/latch_resolution.tcl added, the missized run there taking the lengths 0.3, 0.4, 0.5, 0.6, 0.7, 0.705, 0.71, 0.715, 0.72, 0.725, 0.8 and 1.0 um. Figures are given at ss_cold / tt / ff_hot, and the missized figures at tt alone.

| figure | arbiter of 94f6a0f | arbiter of 7f7df53 |
|---|---|---|
| threshold | 8.4577 / 6.7600 / 6.3732 ps | 17.5233 / 12.5606 / 10.5223 ps |
| free balance | 8.0219 / 6.6953 / 6.2670 ps | 17.0142 / 12.4813 / 10.3819 ps |
| crossing skew | 8.544 / 7.106 / 6.526 ps | 12.625 / 10.147 / 9.112 ps |
| capture delay, equal edges | 184.5 / 116.3 / 84.6 ps | 191.9 / 120.4 / 87.3 ps |
| difference of the 10 ps inputs | 36.11 to 39.81 / 37.94 to 45.26 / 18.33 to 26.85 ps | 32.10 to 43.92 / 37.52 to 42.67 / 16.62 to 24.26 ps |
| free grant at 0.1 ps | 1430.43 to 1434.04 / 318.61 to 319.43 / 202.48 to 203.13 ps | 1480.91 to 1489.19 / 347.81 to 347.86 / 223.04 to 223.54 ps |
| time constant, 1 to 0.1 ps | 348.8 to 350.6 / 58.0 / 32.9 to 33.1 ps | 363.3 to 365.3 / 64.2 to 64.3 / 37.0 to 37.2 ps |
| mean step of a unit at tt | 0.8770 ps | 0.8870 ps |
| shift needed with margin | 22.84 ps | 23.03 ps |
| shift at 0.5 / 1.0 um | -10.116 / -42.485 ps | -10.742 / -46.711 ps |
| least length tried that meets the need | 0.715 um | 0.7 um |

The wider input and cross-coupled nmos of the present latch did not shorten the time constant. It is 4 % longer at ss_cold and 11 to 12 % longer at tt and ff_hot than that of the earlier arbiter. The same 12 inputs stay unsettled at the capture edge on both arbiters.

## Time step

This check was run on the arbiter of commit 94f6a0f, and its figures below are that arbiter's. It was not repeated for the arbiter of commit 7f7df53.

The 1 ps step was compared with a second simulation at 0.25 ps at ss_cold and tt (the third run above). The tolerance was 0.005 ps on thresholds and balances, 1 mV on grant voltages, 0.2 ps on capture edges and on the grant times of the 10 ps inputs, and 0.5 % on the grant times of the 1 and 0.1 ps inputs. Every figure held it.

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
| clock bank, code 0 to +16 | 58.965 to 73.746 ps, mean step 0.9238 ps |
| data bank, code 0 to -16 | 53.718 to 67.321 ps, mean step 0.8502 ps |
| mean step over both banks | 0.8870 ps |
| reach, 16 units | 14.19 ps |
| reach plus half an LSB (5 ps) | 19.19 ps |
| with a margin of 20 % | 23.03 ps |

The steps along each bank stay within 0.912 to 0.939 ps on the clock bank and 0.830 to 0.861 ps on the data bank. The data bank's mean lies below the least step that Unit and element sizes on the inner node (section Chosen sizes at every corner) gives at tt, 0.881 ps, which was measured with the sense-amplifier latch on the line nodes.

Each length was written into a copy of the latch netlist as a cell of its own (tdc_latch_missized), which only xlatch takes, so the latches of the stage before and of the next stage keep the drawn device. The threshold was bisected 16 times from 80 ps either side of the crossing skew, to the same cell of 0.0024 ps. The wider bracket is needed because the threshold at 1.0 um lies 39.85 ps below its crossing skew, outside the 20 ps bracket of the corner decks. The shift at the pins subtracts the change of the crossing skew, the delay that the longer gate adds to the data node itself.

| MB3 length um | threshold ps | crossing skew ps | shift ps | shift at the pins ps |
|---|---|---|---|---|
| 0.13 (drawn) | 12.5606 | 10.147 | 0 | 0 |
| 0.3 | 11.3347 | 9.156 | -1.226 | -0.234 |
| 0.5 | 1.8182 | 8.040 | -10.742 | -8.635 |
| 0.7 | -11.5964 | 7.035 | -24.157 | -21.045 |
| 0.715 | -12.6833 | 6.964 | -25.244 | -22.060 |
| 0.725 | -13.4118 | 6.917 | -25.972 | -22.742 |
| 1.0 | -34.1504 | 5.697 | -46.711 | -42.261 |

The least length tried whose shift exceeds the reach plus half an LSB by 20 % is 0.7 um, at -24.16 ps against 23.03 ps. No length between 0.5 and 0.7 um was run, so a shorter length on the 5 nm grid may meet the need as well. The fault patch tests/faults/latch_missized.patch takes 0.72 um, which lies between the 0.715 and 0.725 um rows. 0.72 um itself was not run, and its shift is expected between -25.24 and -25.97 ps, 2.2 to 2.9 ps beyond the need with margin. The threshold moves towards STOP leading, so the data edge must lead by more, and a stage would take it up with its clock bank. With the clock bank's own mean step (0.9238 ps, reach 14.78 ps) the need with margin is 23.74 ps, which 0.7 um still meets. With the greatest step that Unit and element sizes on the inner node gives at tt (0.994 ps) it would be 25.08 ps, which 0.7 um misses and 0.715 and 0.725 um meet. The derivation uses the shift at the sources, because the stage must also take up the delay that the longer gate adds to its own data node. The lengths of DR-36 on the arbiter of 0.6 um devices gave -13.8 ps at 0.5 um and -50.4 ps at 1.0 um, against -10.7 and -46.7 ps here.

## Not run

Only ss_cold, tt and ff_hot were run, without mismatch and with every bank at code 0. The latch's spread with mismatch and the capture stage in place, its energy and its memory were not measured here. The finer time step was not run on the arbiter of commit 7f7df53. The missized shift was taken at tt alone, on the schematic netlist, at the six lengths of the Makefile, so neither 0.72 um nor any length between 0.5 and 0.7 um was run, and the patch was not run through this bench or through the calibration. The extracted latch was not run.
