# Latch memory and energy

tdc_latch (README, Cells) is a NAND arbiter on C and D whose two pull-downs share one foot MF, cut while K is high, followed by a NAND capture stage clocked by K. The memory bench of `make latch-bench` (README, Latch bench) gives its threshold after a leading decision of 0 or 1 that ended 1 ns or 1 us before, and the charge that one decision draws from the latch's own supply, capture stage included. A driver stage at code 0 gives the latch real line edges, a second stage loads both nodes, and two clock elements after it give K, clock node k+2. The threshold is the lag of the data edge behind the clock edge at the latch's pins at which Q turns to 1.

## Run

| item | value |
|---|---|
| commit | 7f7df53, run in the working tree at that commit: sizing/tdc16.tcl with latch_in_wn 0.80, latch_cross_wn 0.80, latch_foot_w 0.50 and every other latch device 0.15 um wide, all 0.13 um long |
| command | `CUSVERN_WORKERS=2 make latch-bench`, schematic netlists of build/netlist |
| logs | the console output of the target, and build/latch_bench/memory/CORNER/SEARCH/run.log beside its deck.sp |
| exit status | 0, with both parts passing (runs/latch-bench.md) |
| wall time | 22 min 27 s for the 34 searches by the times of their run folders, within about 35 minutes for the command, on 2 workers beside other long runs, so not a CI timing |
| transients | 19 in each search (2 ends, STOP beside START, 13 bisections, the threshold and one LSB either side), 3 at each corner of the energy alone |

| corner | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | where | together fJ | at balance fJ |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.070 | -1.263 | -1.070 | -1.263 | 0.193 | 16.38 | pause_1, together | 16.38 | 28.12 |
| slow | -1.585 | -1.883 | -1.638 | -1.983 | 0.397 | 14.18 | run_0, 10 ps above | 12.95 | 18.42 |
| fast | -0.723 | -0.910 | -0.723 | -0.910 | 0.188 | 21.38 | run_1, STOP 200 ps ahead | 21.13 | 52.32 |
| fast_hot | -0.538 | -0.882 | -0.539 | -0.882 | 0.344 | 22.99 | run_1, together | 22.99 | 53.96 |
| sf | -1.131 | -1.276 | -1.130 | -1.276 | 0.146 | 16.25 | pause_1, together | 16.25 | 28.46 |
| fs | -1.018 | -1.299 | -1.018 | -1.299 | 0.281 | 16.52 | pause_1, together | 16.52 | 26.70 |

At the corners of spec/tdc16.spec that the limits file does not run, the greatest draw with STOP 200 ps either side of START or beside it is 13.10 fJ at ss_cold (a decision of 0 after 1 with STOP 200 ps ahead, 12.31 fJ together), and with START and STOP together 15.96 fJ at sf_cold, 16.97 fJ at sf_hot, 16.34 fJ at fs_cold and 17.08 fJ at fs_hot.

## Memory

The memory holds the 0.5 ps of the specification at every corner. The greatest is 0.397 ps at slow, between run_0 and pause_1.

The threshold depends mainly on the decision before. After a leading decision of 0 it lies 0.146 ps (sf) to 0.344 ps (fast_hot) later than after a decision of 1, after either gap. The time since the last decision counts only at slow, where the thresholds after 1 ns lie 0.053 ps (after a decision of 0) and 0.099 ps (after 1) later than after 1 us. At every other corner the two gaps agree within 0.001 ps, as expected of an arbiter whose every node is driven while K and both inputs are low. The dependence comes from the capture stage. A grant that has not developed when K rises leaves both grant inverters low, and the NAND latch then keeps the bit it holds until the frozen arbiter's drift lets one of them rise. The same memory searches at tt on a shared-foot arbiter of 0.60 / 0.40 / 0.40 um, once with the NAND capture and once with Q taken from H1 through two inverters and no capture, read -0.696 ps after a 0 and -0.990 ps after a 1 with the capture, and -0.696 ps after both without it (`tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice LATCH FOLDER tt` on netlists written by a script outside the repository, runs/latch-share.md). A faster arbiter narrows the band of inputs that reach the capture undecided, which is why the chosen widths are larger than the share alone asks for.

## Energy

Every decision one LSB or more from the threshold, or with START and STOP together, draws at most 22.99 fJ, at fast_hot with START and STOP together after a run and a decision of 1. The limit of 25 fJ holds at every corner, with 2.01 fJ to spare, so 16 latches take at most 0.37 pJ far from their thresholds. With START and STOP together at the source the data edge leads the clock edge at the pins by the driver's own skew, a few ps from the threshold (the source thresholds lie 2.56 to 5.79 ps behind START). This point gave the greatest draw at tt, fast_hot, sf and fs, and at sf_cold, sf_hot, fs_cold and fs_hot.

A decision exactly at balance draws up to 53.96 fJ (fast_hot), as both sides of the arbiter pull down until it resolves. Only the latch at the transition of a conversion comes that close, so the limit is held one LSB (10 ps) either side of the threshold.

The draw depends on the decision before. At tt, with STOP 200 ps either side of START, a decision of 0 after 0 draws 12.57 to 13.09 fJ, 1 after 0 15.19 to 15.20 fJ, 0 after 1 15.13 to 15.47 fJ and 1 after 1 12.37 to 12.39 fJ, because the NAND latch and Q switch only when the decision changes.

## Hand check of the energy

At tt one decision charges, from the latch's supply, the nodes that swing fully once in a conversion. For a decision of 1 these are the grant G1, which falls when C rises and rises again when C falls, the output H1 of its inverter, the output SN of the set NAND, which falls on the rising edge of K and rises when H1 falls, and KB, which falls when K rises and rises when K falls. A decision of 0 swings G2, H2, RN and KB, which carry the same devices. When the decision changes, QI and Q rise (0 to 1) or QN rises (1 to 0). The gates on C, D and K are charged by the line and are not counted. Each node's capacitance uses the figures of runs/sizing.md (Energy against a hand calculation): 2.91 fF per um of width for an nmos gate and 3.16 fF for a pmos gate at L 0.13 um, overlaps included, and 1.2 fF per um of width for every drain or source on the node.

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

Every figure is the switched capacitance times (1.2 V)^2, against the draw of the pause searches at tt with STOP 200 ps either side of START, whose energy windows hold nothing of the leading conversion. The hand figure leaves out the nodes that charge only partway, through an nmos from a grant or from SN: the series nodes A and B (1.92 fF each), the shared foot node F (2.52 fF) and the series node of the set or reset NAND (0.36 fF). Each charges at most to VDD less a threshold and is emptied again within the conversion, and at full swing they would add 6.72 fF or 9.68 fJ. The crowbar current on the slow trailing edges of C, D and K is not counted either. The simulation lies 7 to 10 % below the figure without the partial nodes, a little less than the 14 % by which the stage of runs/sizing.md lies below its own hand figure with the same full-oxide gates. A draw half or twice as large as the simulated one, or a grant node left out of the count, would show.

## Energy window

The window of every whole transient opens 100 ps before the first rising edge of the searched conversion at the latch's pins, C or D, and ends 2.5 ns after the later source fell plus the 200 ps of the bracket. Each transient stops the search when C, D or K falls less than 1.25 ns before the window ends. In the first form of this bench, taken over from the sense-amplifier latch, the window opened at the START edge of the searched conversion and ended 1 ns after the later source fell. It did not hold the data edge of STOP 200 ps ahead, which reaches the latch about 120 ps before that START edge, and on the latch of commit c8d69dc at slow K fell about 2.45 ns after START, only 0.29 ns before that window ended, with nothing to show that the arbiter's reset was over. On the same latch the data edge of STOP 200 ps behind START reached the latch 277 ps after the START edge and K rose 254 ps after it at slow, both well inside either form.

At slow the run searches read more than the pause searches. After a leading decision of 0, every point of run_0 draws 1.50 to 1.77 fJ more than the same point of pause_0, and after a decision of 1 the point with STOP 200 ps ahead draws 1.96 fJ more in run_1 than in pause_1 and the other points far from balance 0.17 to 0.21 fJ more. At the other corners the two gaps differ by at most 0.72 fJ on that point and by at most 0.09 fJ on the other points far from balance. On the latch of c8d69dc a copy of the ends deck with added measures, not committed, put the leading conversion's fall of K 59 ps before the searched START edge in run_0 at slow and 226 ps before it in run_1, and at most 1.46 fJ of the window at slow before 100 ps after that fall. The excess of this run is of that size and is most likely the same part of the leading conversion's reset, but it was not measured on this latch. The greatest draw at slow, 14.18 fJ in run_0, may therefore read high. The same point of pause_0 drew 12.61 fJ.

## Time step

The memory searches set a time point every 4 ps from the searched START edge until Q is read, 800 ps later, and every 20 ps over the energy window, and the step is free elsewhere, up to 20 ns. Searches of run_0 on the latch of commit c8d69dc, not committed, gave the following against the committed settings:

| corner | settings | threshold ps | energy below, above, together fJ | CPU s |
|---|---|---|---|---|
| sf | committed | 0.2158 | 11.93, 14.38, 11.34 | 67 |
| sf | grid of 2 ps | 0.2232 | 11.93, 14.38, 11.34 | 97 |
| sf | grid of 2 ps, every step bound to 5 ps | 0.2232 | 11.77, 14.40, 11.21 | 114 |
| fast | committed | 0.3054 | 15.44, 18.70, 15.46 | 57 |
| fast | grid of 2 ps | 0.3215 | 15.44, 18.70, 15.45 | 100 |

On the same latch a search of pause_0 at slow with the free step bound to 2 ns gave a threshold 0.00003 ps and energies 0.02 fJ from one bound to 20 ns. Without the window grid, the free step bound to 50 ps moved the energy one LSB below the threshold by 0.8 fJ from the run bound to 20 ps, on the same deck. These settings were not tried again on this latch. The grid runs from the START edge and not from the earliest STOP edge, because the bisection reaches STOP edges ahead of START only far from the threshold. Q is read 800 ps after START, because K rises about 255 ps after START at slow and Q settles within about 200 ps of it.

## Extracted latch

The layout of commit 3e37287 (README, Cells) was extracted with `signoff extract signoff/tdc16.toml tdc_latch`, and the memory searches ran at tt on it with `tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice EXTRACTED FOLDER tt`, as `make latch-extracted` runs them, beside the same searches on the schematic netlist, on 2 workers. Both use the schematic stage. The extracted run ends with status 1, because its decision draws more than the 25 fJ that the specification holds at schematic level.

| netlist | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | where | together fJ | at balance fJ |
|---|---|---|---|---|---|---|---|---|---|
| schematic | -1.070 | -1.263 | -1.070 | -1.263 | 0.193 | 16.38 | pause_1, together | 16.38 | 28.12 |
| extracted | -0.822 | -1.297 | -0.823 | -1.297 | 0.475 | 35.93 | pause_1, together | 35.93 | 41.87 |

The extracted thresholds lie within 0.25 ps of the schematic's, inside the 5 ps of the specification. After a leading decision of 0 the extracted threshold lies 0.248 ps later, and after a decision of 1 0.034 ps earlier, so the memory grows to 0.475 ps, 0.025 ps inside its limit. A decision of the extracted latch draws up to 35.93 fJ at tt, 2.2 times the schematic's, so 16 latches would take about 0.57 pJ of the energy after extraction. Far from the threshold, with STOP 200 ps ahead of START in run_0, it draws 25.48 fJ against 13.09 fJ on the schematic.

The capacitance of each net below is the sum of every extracted wiring capacitor with that net on one side, to VDD, to VSS (which is also the substrate) and to other nets. The junctions of the devices are in their own ad and as and are not counted. The whole cell carries 19.99 fF of wiring.

| net | wiring fF | largest couplings fF |
|---|---|---|
| G1 | 1.685 | C 0.245, G2 0.221, H1 0.191, K 0.133 |
| G2 | 1.689 | D 0.246, G1 0.221, H2 0.191, K 0.142 |
| C | 1.605 | G1 0.245, H1 0.186, SN 0.125 |
| D | 1.614 | G2 0.246, H2 0.186, RN 0.125 |
| K | 3.998 | QN 1.583, KB 0.228, RN 0.219, SN 0.150 |
| KB | 2.132 | QN 0.328, QI 0.314, K 0.228 |
| F | 0.057 | |

QI and QN carry 3.8 and 4.8 fF, because the two halves of the NAND latch stand at the two ends of the cell. G1 and G2 agree within 0.004 fF and C and D within 0.009 fF. The couplings that remain unequal are KB to G1 (0.015 fF) against KB to G2 (0.033 fF), because the metal3 feed of KB runs over the right half, F to G1 (0.004 fF) against F to G2 (0.018 fF), and C to K (0.009 fF) against D to K (0.072 fF), because K enters at the right edge. The cell is 18.80 x 5.70 um.

## Not run

Mismatch was not run in this bench. The memory searches ran on the schematic netlist at the corners of the limits file, and the corners of the energy alone ran only the ends of the search and STOP beside START. The extracted latch ran at tt only. The stage driving the latch is the schematic stage at code 0, and the latch's clock node carries no capture input of a latch two stages before it. The hand check leaves out the partly charged nodes and the crowbar current, as given above.
