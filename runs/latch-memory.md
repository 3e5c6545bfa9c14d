# Latch memory and energy

tdc_latch (README, Cells) is a NAND arbiter on C and D whose two pull-downs share one foot MF, cut while K is high, beside a second foot path that keeps the foot node at VSS while C and D are both high. Grant inverters with long pmos follow it, then a NAND capture stage clocked by K. The memory bench of `make latch-bench` (README, Latch bench) gives its threshold after a leading decision of 0 or 1 that ended 1 ns or 1 us before, and the charge that one decision draws from the latch's own supply, capture stage included. A driver stage at code 0 gives the latch real line edges, a second stage loads both nodes, and two clock elements after it give K, clock node k+2. The threshold is the lag of the data edge behind the clock edge at the latch's pins at which Q turns to 1.

## Run

| item | value |
|---|---|
| commit | 2238987: latch_in_wn 0.70, latch_cross_wn 0.70, latch_foot_w 0.50, latch_foot_inputs_w 0.30 and latch_grant_lp 0.26 (the length of the grant inverters' pmos), with every other latch device, MFR included, 0.15 um wide and 0.13 um long |
| command | `CUSVERN_WORKERS=4 make latch-bench LATCH_NETLIST=FILE LATCH_RUNS=FOLDER` in the working tree, with the schematic stage netlist of build/netlist and as FILE the latch netlist of the bench record (Latch bench at every corner, Run), whose device lines are those that `make netlist` writes at 2238987 |
| logs | the console output of the target, and FOLDER/memory/CORNER/SEARCH/run.log beside its deck.sp |
| exit status | 0: "latch memory bench: the threshold holds within 0.5 ps at 6 corners and a decision draws at most 25 fJ at 11", and the corner decks passed as well (Latch bench at every corner) |
| wall time | 8 min 25 s for the 34 searches by the times of their run folders, within about 11 min 15 s for the command, on 4 workers beside other long runs, so not a CI timing |
| transients | 19 in each search (2 ends, STOP beside START, 13 bisections, the threshold and one LSB either side), 3 at each corner of the energy alone |

| corner | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | where | together fJ | at balance fJ |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.147 | -1.147 | -1.147 | -1.147 | 0.000 | 16.52 | pause_1, together | 16.52 | 22.13 |
| slow | -1.666 | -1.859 | -1.506 | -1.950 | 0.443 | 14.52 | run_0, 10 ps above | 13.14 | 16.32 |
| fast | -0.757 | -0.757 | -0.757 | -0.757 | 0.000 | 21.59 | run_1, STOP 200 ps ahead | 21.19 | 28.19 |
| fast_hot | -0.679 | -0.679 | -0.679 | -0.679 | 0.000 | 23.00 | run_1, together | 23.00 | 32.77 |
| sf | -1.171 | -1.171 | -1.171 | -1.171 | 0.000 | 16.46 | pause_1, together | 16.46 | 23.67 |
| fs | -1.117 | -1.117 | -1.117 | -1.117 | 0.000 | 16.56 | run_1, together | 16.56 | 24.42 |

At the corners of spec/tdc16.spec that the limits file does not run, the greatest draw with STOP 200 ps either side of START or beside it is 13.20 fJ at ss_cold (a decision of 0 after 1 with STOP 200 ps ahead, 12.66 fJ together), and with START and STOP together 16.23 fJ at sf_cold, 17.18 fJ at sf_hot, 16.42 fJ at fs_cold and 17.13 fJ at fs_hot.

The same command on the latch of commit 5161773, whose corner decks failed at sf (Latch bench at every corner, Earlier latches), passed the memory searches with a memory of 0.001 to 0.004 ps at tt, fast, fast_hot and fs, 0.055 ps at sf and 0.149 ps at slow. A decision of that latch drew at most 22.41 fJ (fast_hot, together), 16.55 fJ at the corners of the energy alone (sf_hot), and up to 46.49 fJ at balance (fast_hot).

## Memory

The memory holds the 0.5 ps of the specification at every corner. The greatest is 0.443 ps at slow, between pause_0 and pause_1, 0.057 ps inside the limit.

At tt, fast, fast_hot, sf and fs the four thresholds of a corner agree within 0.0001 ps, so neither the decision before nor the time since it moves the threshold there. A grant that is still developing at the capture edge goes on to a full decision while both inputs are high, so the capture stage takes the arbiter's decision rather than keeping the bit it holds, and while K and both inputs are low every node of the arbiter is driven, FX by MFR. On the latch of commit 5161773, whose FX floated at about 0.23 V while K and both inputs were low (Latch bench at every corner, Earlier latches), the same five corners spread by 0.001 to 0.055 ps (sf). On the latch of commit 7f7df53, which had no second foot path, the threshold after a leading decision of 0 lay 0.146 ps (sf) to 0.344 ps (fast_hot) later than after a decision of 1.

At slow the threshold still follows the decision before. After a leading decision of 0 it lies 0.193 ps (run) and 0.443 ps (pause) later than after a decision of 1. The time since the last decision counts as well. After a 0 the threshold after 1 us lies 0.159 ps later than after 1 ns, and after a 1 it lies 0.091 ps earlier. A later threshold after a 0 and an earlier one after a 1 is the order that a NAND latch gives when it keeps its bit because the arbiter has not decided by the time Q is read, 800 ps after START. The arbiter is likely to resolve most slowly at slow, the corner of the longest stage delay, and the long pmos of the grant inverters lower their switching point, so a grant must fall further before its inverter sets or clears the NAND latch. Neither the grants at the reading nor the cause was measured on this latch. On the latch of 5161773 the thresholds at slow spread by 0.149 ps without that order (run_0 -1.895 ps, run_1 -1.749 ps, pause_0 -1.746 ps and pause_1 -1.844 ps).

On the arbiter without the second foot path the dependence came from the capture stage. A grant that has not developed when K rises leaves both grant inverters low, and the NAND latch then keeps the bit it holds until the frozen arbiter's drift lets one of them rise. The same memory searches at tt on a shared-foot arbiter of 0.60 / 0.40 / 0.40 um, once with the NAND capture and once with Q taken from H1 through two inverters and no capture, read -0.696 ps after a 0 and -0.990 ps after a 1 with the capture, and -0.696 ps after both without it (`tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice LATCH FOLDER tt` on netlists written by a script outside the repository, Latch share of the code-width sigma). A faster arbiter narrows the band of inputs that reach the capture undecided, which is why the arbiter of 7f7df53 was made wider than its share alone asked for.

## Energy

Every decision one LSB or more from the threshold, or with START and STOP together, draws at most 23.00 fJ, at fast_hot with START and STOP together after a run and a decision of 1. The limit of 25 fJ holds at every corner, with 2.00 fJ to spare, so 16 latches take at most 0.37 pJ far from their thresholds. With START and STOP together at the source the data edge leads the clock edge at the pins by the driver's own skew, a few ps from the threshold (the source thresholds lie 2.76 to 5.98 ps behind START). This point gave the greatest draw at tt, fast_hot, sf and fs, and at sf_cold, sf_hot, fs_cold and fs_hot.

A decision at the threshold draws up to 32.77 fJ (fast_hot) and 28.19 fJ at fast, above the limit, as both sides of the arbiter pull down until it resolves. This draw at balance is reported and not held to the limit, because only the latch at the transition of a conversion comes that close, so the limit is held one LSB (10 ps) either side of the threshold. It was 53.96 fJ on the latch of 7f7df53 and 46.49 fJ on that of 5161773, both at fast_hot.

The draw depends on the decision before. At tt, with STOP 200 ps either side of START, a decision of 0 after 0 draws 12.55 to 13.06 fJ, 1 after 0 15.13 fJ, 0 after 1 15.09 to 15.44 fJ and 1 after 1 12.31 to 12.32 fJ, because the NAND latch and Q switch only when the decision changes.

## Hand check of the energy

The hand check below is of the latch of commit 7f7df53, against the draws of that latch, and was not redone on this one. Here the input and cross-coupled nmos are 0.70 um, KB also drives the gate of MFR, and the grant inverters' pmos on G1 and G2 are 0.26 um long, a length for which the figures used below give no gate capacitance.

At tt one decision charges, from the latch's supply, the nodes that swing fully once in a conversion. For a decision of 1 these are the grant G1, which falls when C rises and rises again when C falls, the output H1 of its inverter, the output SN of the set NAND, which falls on the rising edge of K and rises when H1 falls, and KB, which falls when K rises and rises when K falls. A decision of 0 swings G2, H2, RN and KB, which carry the same devices. When the decision changes, QI and Q rise (0 to 1) or QN rises (1 to 0). The gates on C, D and K are charged by the line and are not counted. Each node's capacitance uses the figures of the sizing record (Sizing runs, Energy against a hand calculation): 2.91 fF per um of width for an nmos gate and 3.16 fF for a pmos gate at L 0.13 um, overlaps included, and 1.2 fF per um of width for every drain or source on the node.

| node | devices on it | capacitance fF |
|---|---|---|
| G1 (or G2) | drains of MA1, MA2 (0.15 um) and MA3 (0.80 um), gates of MB2, MH1P, MH1N (0.15 um) and MB4 (0.80 um) | 5.03 |
| H1 (or H2) | inverter drains, gates of MSP1 and MSN1 | 1.27 |
| SN (or RN) | drains of MSP1, MSP2 and MSN1, gates of MLP1 and MLN1 | 1.45 |
| KB | inverter drains, gate of MF (0.50 um) | 1.82 |
| QI | drains of MLP1, MLP2 and MLN1, gates of MNP2 and MNN2 | 1.45 |
| QN | drains of MNP1, MNP2 and MNN1, gates of MLP2, MLN2, MOP and MON | 2.36 |
| Q | output inverter drains, no load in the bench | 0.36 |

| decision | switched capacitance fF | hand figure fJ | simulated fJ, pause searches | simulated / hand |
|---|---|---|---|---|
| 1 after 1 | 9.57 | 13.78 | 12.39 | 0.90 |
| 0 after 0 | 9.57 | 13.78 | 12.57 | 0.91 |
| 1 after 0 | 9.57 + 1.81 | 16.39 | 15.20 | 0.93 |
| 0 after 1 | 9.57 + 2.36 | 17.18 | 15.47 | 0.90 |

Every figure is the switched capacitance times (1.2 V)^2, against the draw of the pause searches at tt with STOP 200 ps either side of START, whose energy windows hold nothing of the leading conversion. The hand figure leaves out the nodes that charge only partway, through an nmos from a grant or from SN: the series nodes A and B (1.92 fF each), the shared foot node F (2.52 fF) and the series node of the set or reset NAND (0.36 fF). Each charges at most to VDD less a threshold and is emptied again within the conversion, and at full swing they would add 6.72 fF or 9.68 fJ. The crowbar current on the slow trailing edges of C, D and K is not counted either. The simulation lies 7 to 10 % below the figure without the partial nodes, a little less than the 14 % by which the stage of the sizing record lies below its own hand figure with the same full-oxide gates. A draw half or twice as large as the simulated one, or a grant node left out of the count, would show. On the latch of 2238987 the same four draws of the pause searches at tt are 12.32 fJ (1 after 1), 12.55 fJ (0 after 0), 15.13 fJ (1 after 0) and 15.44 fJ (0 after 1), within 0.07 fJ of those above.

## Energy window

The window of every whole transient opens 100 ps before the first rising edge of the searched conversion at the latch's pins, C or D, and ends 2.5 ns after the later source fell plus the 200 ps of the bracket. Each transient stops the search when C, D or K falls less than 1.25 ns before the window ends. In the first form of this bench, taken over from the sense-amplifier latch, the window opened at the START edge of the searched conversion and ended 1 ns after the later source fell. It did not hold the data edge of STOP 200 ps ahead, which reaches the latch about 120 ps before that START edge, and on the latch of commit c8d69dc at slow K fell about 2.45 ns after START, only 0.29 ns before that window ended, with nothing to show that the arbiter's reset was over. On the same latch the data edge of STOP 200 ps behind START reached the latch 277 ps after the START edge and K rose 254 ps after it at slow, both well inside either form.

At slow the run searches read more than the pause searches. After a leading decision of 0, every point of run_0 far from balance draws 1.93 to 2.11 fJ more than the same point of pause_0 (1.66 fJ more at balance), and after a decision of 1 the point with STOP 200 ps ahead draws 2.20 fJ more in run_1 than in pause_1 and the other points 0.19 to 0.25 fJ more. At the other corners the two gaps differ by at most 0.76 fJ on the point with STOP 200 ps ahead, by at most 0.04 fJ on the other points far from balance, and by up to 3.03 fJ at balance (fs, after a decision of 1). On the latch of c8d69dc a copy of the ends deck with added measures, not committed, put the leading conversion's fall of K 59 ps before the searched START edge in run_0 at slow and 226 ps before it in run_1, and at most 1.46 fJ of the window at slow before 100 ps after that fall. The excess of this run is somewhat larger than that, and is most likely the same part of the leading conversion's reset, but it was not measured on this latch or on those of 7f7df53 and 5161773. The greatest draw at slow, 14.52 fJ in run_0 with STOP 10 ps above the threshold, may therefore read high. The same point of pause_0 drew 12.59 fJ.

## Time step

The memory searches set a time point every 4 ps from the searched START edge until Q is read, 800 ps later, and every 20 ps over the energy window, and the step is free elsewhere, up to 20 ns. Searches of run_0 on the latch of commit c8d69dc, not committed, gave the following against the committed settings:

| corner | settings | threshold ps | energy below, above, together fJ | CPU s |
|---|---|---|---|---|
| sf | committed | 0.2158 | 11.93, 14.38, 11.34 | 67 |
| sf | grid of 2 ps | 0.2232 | 11.93, 14.38, 11.34 | 97 |
| sf | grid of 2 ps, every step bound to 5 ps | 0.2232 | 11.77, 14.40, 11.21 | 114 |
| fast | committed | 0.3054 | 15.44, 18.70, 15.46 | 57 |
| fast | grid of 2 ps | 0.3215 | 15.44, 18.70, 15.45 | 100 |

On the same latch a search of pause_0 at slow with the free step bound to 2 ns gave a threshold 0.00003 ps and energies 0.02 fJ from one bound to 20 ns. Without the window grid, the free step bound to 50 ps moved the energy one LSB below the threshold by 0.8 fJ from the run bound to 20 ps, on the same deck. These settings were not tried again on the latches of 7f7df53, 5161773 or 2238987. The grid runs from the START edge and not from the earliest STOP edge, because the bisection reaches STOP edges ahead of START only far from the threshold. Q is read 800 ps after START, because K rises about 255 ps after START at slow and Q of the latch of c8d69dc settled within about 200 ps of it. Near the threshold at slow the latch of 2238987 may not have decided by then (Memory), and a later reading was not tried.

## Extracted latch

The layout of the working tree after commit 5161773, with the FX reset and the long grant-inverter pmos (README, Cells), was extracted with `signoff extract signoff/tdc16.toml tdc_latch`, and the memory searches ran at tt on it with `tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice EXTRACTED FOLDER tt`, as `CUSVERN_WORKERS=2 make latch-extracted` runs them. The schematic row comes from the same searches on the schematic netlist of that tree, which is the schematic of commit 2238987, `CUSVERN_WORKERS=2 tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER tt`, and it equals the tt row of the tables above. Both use the schematic stage, and each took about 2 minutes on 2 workers beside other runs. The extracted run ends with status 1, because its decision draws more than the 25 fJ that the specification holds at schematic level. The schematic run passes.

| netlist | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | where | together fJ | at balance fJ |
|---|---|---|---|---|---|---|---|---|---|
| schematic | -1.147 | -1.147 | -1.147 | -1.147 | 0.000 | 16.52 | pause_1, together | 16.52 | 22.13 |
| extracted | -0.873 | -1.112 | -0.874 | -1.112 | 0.239 | 36.71 | pause_1, together | 36.71 | 43.20 |

The extracted thresholds lie within 0.28 ps of the schematic's, inside the 5 ps of the specification. After a leading decision of 0 the extracted threshold lies 0.274 ps later, and after a decision of 1 0.035 ps later, so the memory grows from 0.000 ps to 0.239 ps, inside its limit of 0.5 ps. The threshold after a 0 is the later one, as at slow in the schematic searches (Memory), which is the order of a NAND latch that keeps its bit while the arbiter has not decided. The grants of the extracted latch were not written out, so that cause is not measured. A decision of the extracted latch draws up to 36.71 fJ at tt, 2.2 times the schematic's 16.52 fJ, so 16 latches would take about 0.59 pJ after extraction. Far from the threshold, with STOP 200 ps ahead of START in run_0, it draws 26.68 fJ against 13.06 fJ on the schematic. The draw of the extracted latch above 25 fJ is a known miss, because the 25 fJ of the specification is held at schematic level. The same runs on the layout before the FX reset and the long pmos were drawn, against the schematic of commit 5161773, read -1.045 ps after a 0 and -1.138 ps after a 1 (memory 0.094 ps) and 35.81 fJ extracted, and -1.191 and -1.187 ps and 15.76 fJ on the schematic.

The capacitance of each net below is the sum of every wiring capacitor of that extraction with that net on one side, to VDD, to VSS (which is also the substrate) and to other nets. The junctions of the devices are in their own ad and as and are not counted. The whole cell carries 21.03 fF of wiring, the figure that signoff reports as tdc_latch.wiring_fF. The earlier layout carried 20.75 fF, in the same extraction of a copy of the tree with the generator from before the FX reset and the long pmos and the schematic of commit 5161773, which was not committed.

| net | wiring fF | largest couplings fF | earlier layout fF |
|---|---|---|---|
| G1 | 1.628 | C 0.246, G2 0.220, K 0.133, H1 0.132 | 1.669 |
| G2 | 1.634 | D 0.247, G1 0.220, K 0.142, H2 0.131 | 1.677 |
| H1 | 1.108 | SN 0.333, C 0.186, G1 0.132, K 0.068 | 1.166 |
| H2 | 1.112 | RN 0.333, D 0.186, G2 0.131, K 0.068 | 1.170 |
| C | 1.695 | G1 0.246, H1 0.186, SN 0.125 | 1.678 |
| D | 1.702 | G2 0.247, H2 0.186, RN 0.125 | 1.690 |
| K | 4.051 | QN 1.616, KB 0.227, RN 0.219, SN 0.150 | 4.005 |
| KB | 2.588 | QI 0.330, QN 0.329, K 0.227, FX 0.155 | 2.320 |
| F | 0.123 | FX 0.042, KB 0.034, G2 0.015 | 0.123 |
| FX | 0.721 | KB 0.155, G2 0.051, QN 0.048, F 0.042 | 0.710 |

QI and QN carry 3.9 and 4.9 fF, because the two halves of the NAND latch stand at the two ends of the cell. G1 and G2 agree within 0.006 fF, H1 and H2 within 0.004 fF and C and D within 0.007 fF.

MFR shares the outer contact of FX beside MFC, on the side away from the K inverter, and its gate poly runs 1.4 um out from the left gate contact of the foot, below the end of the gate of MFC. It adds no metal to FX, whose wiring grows by 0.011 fF and whose junction area by 5 % (0.204 to 0.215 um2). KB gains 0.27 fF of wiring, most of it to VSS, which is about 0.4 fJ a decision at 1.2 V, and the gate of MFR. The poly of its gate raises the coupling of KB to C from 0.004 fF to 0.021 fF, against 0.023 fF to D under the metal3 feed of KB, which runs over the right half. KB still couples more to G2 (0.014 fF) than to G1 (0.008 fF). D couples 0.075 fF to K against 0.012 fF from C, because K enters at the right edge. G2 also takes more from FX (0.051 fF against 0.021 fF), from F (0.015 fF against 0.004 fF) and from VSS (0.527 fF against 0.514 fF), and G1 more from VDD (0.272 fF against 0.205 fF). These four follow the metal1 jogs of the cross-coupled gates, which stand at different heights. On the earlier layout an extraction of a copy with `set crossed {MA2 MB2}` in the generator, which swaps the two jogs and was not committed, moved each of them to the other grant, and this was not repeated on the present layout. With the long pmos the grant inverters couple less from their input to their output (G1 to H1 0.132 fF against 0.191 fF), and G1, G2, H1 and H2 each carry 0.04 to 0.06 fF less wiring. The cell is 19.06 x 5.70 um, 0.26 um wider than the earlier one by the extra 0.13 um of each grant pmos.

## Missized latch

tests/faults/latch_missized.patch was applied to an unpacked copy of the working tree after commit 2238987, `make netlist` wrote its netlists, and the memory searches ran at tt on them with `CUSVERN_WORKERS=2 tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice build/netlist/tdc_latch.spice FOLDER tt`. With MB3 0.72 um long the threshold at the pins is -21.331 ps after a leading decision of 0 or 1 that ended 1 ns before, against -1.147 ps for the committed latch, so the fault moves it by -20.18 ps at the pins. The stage bench of make latch-resolution puts the same fault between -24.63 and -25.33 ps at the sources (0.715 and 0.725 um), beyond the 23.09 ps that the patch must move it (runs/latch-resolution.md). At the pins that bench reads -21.79 and -22.45 ps for those lengths, 1.6 to 2.3 ps more than this bench. The two drive the latch from different lines and read its threshold at different input slopes, and the difference was not looked into further. The memory of the patched latch is 0.050 ps and a decision draws up to 18.95 fJ.

## Not run

Mismatch was not run in this bench. The memory searches ran on the schematic netlist at the corners of the limits file, and the corners of the energy alone ran only the ends of the search and STOP beside START. The extracted latch ran at tt only, with the capacitance of its wiring and without its resistance, and its grants were not written out. The stage driving the latch is the schematic stage at code 0, and the latch's clock node carries no capture input of a latch two stages before it. The hand check is of the latch of commit 7f7df53 and leaves out the partly charged nodes and the crowbar current, as given above. The grants at the reading of Q at slow were not written out, so the cause of the memory there is not measured.
