# Latch resolution

The arbiter of tdc_latch decides which of C and D rose first by pulling its grant low (G1 when C leads, G2 when D leads), and the capture stage passes the grant into the nand latch on the rising edge of K, clock node k+2. The foot of the arbiter turns off while K is high, so a grant that has not settled by the capture edge stops developing there, and the capture stage decides on the grant as it stands. This record gives, at ss_cold, tt and ff_hot, how far the grant has developed at the capture edge for inputs 10, 1 and 0.1 ps either side of the latch's threshold, the threshold itself, the regeneration time constant of the arbiter and the data-side input length of the latch_missized fault.

Every deck is the stage bench's circuit (driver, stage under test, load, the latches of the stage before, of this stage and of the next, and the two clock elements that give clock node k+2), on the schematic netlists of sizing/tdc16.tcl, without mismatch, with every bank at code 0. The latch under test is xlatch, on clock_out and data_out, clocked by clock_capture.

## Runs

| run | command | workers | wall time |
|---|---|---|---|
| grants at three corners | `CUSVERN_WORKERS=2 tclsh benches/latch_resolution.tcl resolve spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER` | 2 | 429 s |
| finer time step | the same with `--step 0.25 ss_cold tt` | 2 | 1404 s |
| missized latch | `CUSVERN_WORKERS=2 tclsh benches/latch_resolution.tcl missized spec/tdc16.spec build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER 0.3 0.4 0.5 0.6 0.7 0.705 0.71 0.715 0.72 0.725 0.8 1.0` | 2 | 670 s |

Every run was made on commit 94f6a0f with benches/latch_resolution.tcl added, from the top of the repository, on the netlists in build/netlist as `make netlist` wrote them from that commit's schematics and sizing, with FOLDER a scratch folder outside the repository. Other runs shared the machine. The script was changed in its printing and in the threshold search of the missized run after the first run, and the decks of all three runs, written again by the script as committed with this record, are the same text as those that ran.

A corner deck holds 45 transients at a 1 ps step. The STOP source's delay behind START is set by alter with a vector, so its edge is a breakpoint and the delay keeps every digit. One transient with equal edges gives the crossing skew at the latch's pins and the capture delay. The threshold, the STOP delay at which Q changes, is then bisected 14 times from a bracket of 20 ps either side of the crossing skew, to a cell of 0.0024 ps, with Q read four capture delays after the capture edge. Six transients at the threshold plus and minus 10, 1 and 0.1 ps give, for each input, the time from the clock_out edge to the capture edge (the mid-supply crossing of clock_capture), the time at which each grant node falls to 0.1 VDD, both grant nodes at the capture edge and Q.

The second half of the deck sets the supply of the two clock elements behind the load to 0 V, so that clock_capture stays low and the foot stays on. This is the free arbiter, the arbiter without capture stage that Design review of the first plan (DR-35, Capture delay at ss cold) measured. Its balance, the STOP delay at which the other grant wins, is bisected in the same way, with the grants read 16 capture delays after the clock edge, and six transients at the balance plus and minus 10, 1 and 0.1 ps give the time to 0.1 VDD of the winning grant. The two clock elements load clock_next in both halves, and clock_out and data_out carry the same devices.

## Grants at the capture edge

Inputs are STOP delays relative to the threshold, negative where STOP leads. A grant is settled when its lower node is at or below 0.1 VDD at the capture edge. The lower node names the side that leads at the capture edge, which near the threshold need not be the side that Q takes. "never" means that neither grant node reached 0.1 VDD in the transient, because the foot turned off first. Difference is the capture edge less the grant time.

ss_cold (ss, 1.08 V, -40 C): threshold 8.4577 ps, crossing skew 8.544 ps, capture delay 184.5 ps with equal edges.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 149.05 | 185.16 | 36.11 | 0.990 | 0.034 | G2 (data) | 0 | yes |
| -1 | never | 184.13 | | 0.542 | 0.493 | G2 (data) | 0 | no |
| -0.1 | never | 184.55 | | 0.503 | 0.533 | G1 (clock) | 0 | no |
| 0.1 | never | 184.68 | | 0.494 | 0.541 | G1 (clock) | 1 | no |
| 1 | never | 185.26 | | 0.452 | 0.577 | G1 (clock) | 1 | no |
| 10 | 146.81 | 186.62 | 39.81 | 0.031 | 0.999 | G1 (clock) | 1 | yes |

tt (tt, 1.20 V, 27 C): threshold 6.7600 ps, crossing skew 7.106 ps, capture delay 116.3 ps.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 70.89 | 116.15 | 45.26 | 1.142 | 0.018 | G2 (data) | 0 | yes |
| -1 | never | 116.38 | | 0.656 | 0.451 | G2 (data) | 0 | no |
| -0.1 | never | 116.48 | | 0.561 | 0.554 | G2 (data) | 0 | no |
| 0.1 | never | 116.50 | | 0.540 | 0.575 | G1 (clock) | 1 | no |
| 1 | never | 116.57 | | 0.436 | 0.669 | G1 (clock) | 1 | no |
| 10 | 79.33 | 117.27 | 37.94 | 0.024 | 1.126 | G1 (clock) | 1 | yes |

ff_hot (ff, 1.32 V, 125 C): threshold 6.3732 ps, crossing skew 6.526 ps, capture delay 84.6 ps.

| input ps | grant to 0.1 VDD ps | capture edge ps | difference ps | G1 V | G2 V | lower node | Q | settled |
|---|---|---|---|---|---|---|---|---|
| -10 | 57.67 | 84.52 | 26.85 | 1.218 | 0.040 | G2 (data) | 0 | yes |
| -1 | never | 84.77 | | 0.729 | 0.447 | G2 (data) | 0 | no |
| -0.1 | never | 84.74 | | 0.593 | 0.595 | G1 (clock) | 0 | no |
| 0.1 | never | 84.76 | | 0.562 | 0.626 | G1 (clock) | 1 | no |
| 1 | never | 84.88 | | 0.417 | 0.756 | G1 (clock) | 1 | no |
| 10 | 66.92 | 85.24 | 18.33 | 0.058 | 1.186 | G1 (clock) | 1 | yes |

The capture edge comes 184 to 187 ps after the clock edge at ss_cold, 116 to 117 ps at tt and 84.5 to 85.2 ps at ff_hot. The inputs of 1 and 0.1 ps either side of the threshold are not settled at the capture edge at any of the three corners, which is 12 inputs in all. Each of them is a decision at balance that the capture stage makes on a grant difference of 0.002 to 0.34 V. Q lies on its input's side of the threshold every time and is at a rail when it is read. At -0.1 ps at ss_cold and ff_hot, G1 is the lower node at the capture edge and Q is still 0. The longest settling input is -0.1 ps at every corner, whose grant nodes lie closest together at the capture edge. Only the 10 ps inputs settle, with 36 to 40 ps to spare at ss_cold, 38 to 45 ps at tt and 18 to 27 ps at ff_hot.

The capture stage moves the threshold away from the free arbiter's balance by 0.436 ps at ss_cold, 0.065 ps at tt and 0.106 ps at ff_hot (balances 8.0219, 6.6953 and 6.2670 ps), in the direction that favours the data side. This is its own offset, read through the grant gain that the arbiter has reached at the capture edge, so it is largest where the grant is least developed.

## Free arbiter and time constant

Inputs are STOP delays relative to the free arbiter's balance. Every grant fell on its own side of the balance.

| corner | -10 ps | -1 ps | -0.1 ps | 0.1 ps | 1 ps | 10 ps |
|---|---|---|---|---|---|---|
| ss_cold | 144.26 | 627.21 | 1430.43 | 1434.04 | 626.75 | 150.76 |
| tt | 70.64 | 184.98 | 318.61 | 319.43 | 185.82 | 79.51 |
| ff_hot | 57.40 | 126.28 | 202.48 | 203.13 | 127.31 | 67.04 |

The time constant is the difference of the times of one decade of input over ln 10, on each side.

| corner | 10 to 1 ps, below / above | 1 to 0.1 ps, below / above |
|---|---|---|
| ss_cold | 209.7 / 206.7 ps | 348.8 / 350.6 ps |
| tt | 49.7 / 46.2 ps | 58.0 / 58.0 ps |
| ff_hot | 29.9 / 26.2 ps | 33.1 / 32.9 ps |

For example at ss_cold above the balance, (1434.04 - 626.75) / 2.3026 = 350.6 ps. The decade from 1 to 0.1 ps is the small-signal time constant. The decade from 10 ps is shorter, because a 10 ps input is not small against the edges. By the line through the 10 and 1 ps times, a grant settles at the capture edge for inputs of about 8 ps from the balance at ss_cold and about 4 to 5 ps at tt and ff_hot, so inputs within those distances are decided by the capture stage on a partly developed grant.

Against DR-35, which measured an arbiter of 0.6 um devices on the stage of the restore80 sizes without capture stage:

| input | ss at 1.08 V, -40 C, DR-35 | ss_cold, this arbiter | ff at 1.32 V, 125 C, DR-35 | ff_hot, this arbiter |
|---|---|---|---|---|
| 10 ps | 180 to 188 ps | 144 to 151 ps | 61 to 70 ps | 57 to 67 ps |
| 1 ps | 559 to 585 ps | 627 ps | 116 ps | 126 to 127 ps |
| 0.1 ps | 966 to 1176 ps | 1430 to 1434 ps | 168 to 172 ps | 202 to 203 ps |
| time constant, 1 to 0.1 ps | about 165 ps | 349 to 351 ps | about 23 ps | 33 ps |

This arbiter settles a 10 ps input sooner than the arbiter of DR-35 at ss_cold and about as fast at ff_hot, but it regenerates about twice as slowly near balance at ss_cold and about 1.4 times as slowly at ff_hot. Its cross-coupled nmos sit in series with the input nmos and the foot, and its pmos are 0.15 um wide, which is the likely reason for the lower loop gain at the metastable point. The capture edge at ss_cold comes at 184.5 ps, earlier than the 220 ps that Cusvern architecture (section Converter) gives.

## Time step

The 1 ps step was compared with a second simulation at 0.25 ps at ss_cold and tt (the second run above). The tolerance was 0.005 ps on thresholds and balances, 1 mV on grant voltages, 0.2 ps on capture edges and on the grant times of the 10 ps inputs, and 0.5 % on the grant times of the 1 and 0.1 ps inputs. Every figure held it.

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
| clock bank, code 0 to +16 | 55.050 to 69.646 ps, mean step 0.9123 ps |
| data bank, code 0 to -16 | 52.749 to 66.216 ps, mean step 0.8417 ps |
| mean step over both banks | 0.8770 ps |
| reach, 16 units | 14.03 ps |
| reach plus half an LSB (5 ps) | 19.03 ps |
| with a margin of 20 % | 22.84 ps |

The steps along each bank stay within 0.904 to 0.926 ps on the clock bank and 0.825 to 0.853 ps on the data bank. The data bank's mean lies below the least step that Unit and element sizes on the inner node (section Chosen sizes at every corner) gives at tt, 0.881 ps, which was measured with the sense-amplifier latch on the line nodes.

Each length was written into a copy of the latch netlist as a cell of its own (tdc_latch_missized), which only xlatch takes, so the latches of the stage before and of the next stage keep the drawn device. The threshold was bisected 16 times from 80 ps either side of the crossing skew, to the same cell of 0.0024 ps. The shift at the pins subtracts the change of the crossing skew, the delay that the longer gate adds to the data node itself.

| MB3 length um | threshold ps | crossing skew ps | shift ps | shift at the pins ps |
|---|---|---|---|---|
| 0.13 (drawn) | 6.760 | 7.106 | 0 | 0 |
| 0.3 | 5.828 | 6.320 | -0.932 | -0.146 |
| 0.4 | 1.748 | 5.858 | -5.012 | -3.765 |
| 0.5 | -3.356 | 5.415 | -10.116 | -8.425 |
| 0.6 | -9.125 | 4.992 | -15.885 | -13.772 |
| 0.7 | -15.378 | 4.589 | -22.138 | -19.622 |
| 0.705 | -15.700 | 4.569 | -22.460 | -19.924 |
| 0.71 | -16.023 | 4.550 | -22.783 | -20.227 |
| 0.715 | -16.348 | 4.530 | -23.108 | -20.532 |
| 0.72 | -16.672 | 4.511 | -23.432 | -20.837 |
| 0.725 | -16.999 | 4.491 | -23.759 | -21.145 |
| 0.8 | -21.977 | 4.204 | -28.737 | -25.835 |
| 1.0 | -35.725 | 3.480 | -42.485 | -38.860 |

The least length on the 5 nm grid whose shift exceeds the reach plus half an LSB by 20 % is 0.715 um, at -23.11 ps against 22.84 ps. The threshold moves towards STOP leading, so the data edge must lead by more, and a stage would take it up with its clock bank. With the clock bank's own mean step (0.9123 ps, reach 14.60 ps) the need with margin is 23.52 ps and the least length 0.725 um (-23.76 ps). With the greatest step that Unit and element sizes on the inner node gives at tt (0.994 ps) it would be 25.09 ps, which 0.725 um misses and 0.8 um meets. The derivation uses the shift at the sources, because the stage must also take up the delay that the longer gate adds to its own data node. The lengths of DR-36 on the arbiter of 0.6 um devices gave -13.8 ps at 0.5 um and -50.4 ps at 1.0 um, against -10.1 and -42.5 ps here.

A first missized run with the bracket of the corner decks (20 ps) stopped at 0.8 um with `Q decides 1 at the low end of its bracket`, because that threshold lies 26 ps below its crossing skew, so the threshold search alone now starts 80 ps either side. The lengths up to 0.7 um gave the same thresholds in both runs.

## Not run

Only ss_cold, tt and ff_hot were run, without mismatch and with every bank at code 0. The latch's spread with mismatch and the capture stage in place, its energy and its memory were not measured here. The missized shift was taken at tt alone, on the schematic netlist, and the patch itself was not written or run through the calibration. The extracted latch was not run.
