# Latch memory and energy

The lean tdc_latch (README, Cells) holds every node of its sense amplifier at VDD while C is low. The memory bench of `make latch-bench` (README, Latch bench) gives its threshold after a leading decision of 0 or 1 that ended 1 ns or 1 us before, and the charge that one decision draws from the latch's own supply. The threshold is the lag of the data edge behind the clock edge at the latch's pins at which Q turns to 1.

## Run

| item | value |
|---|---|
| commit | the commit of this record, sizing/tdc16.tcl as committed (latch_in_w 0.50, latch_tail_w 0.30, latch_cross_wn 0.30, every other latch device 0.15 um wide, all 0.13 um long) |
| command | `taskset -c 4,5 make latch-bench`, schematic netlists of build/netlist |
| exit status | 0, last lines `latch bench: every case holds at 6 corners` and `latch memory bench: the threshold holds within 0.5 ps at 6 corners and a decision draws at most 20 fJ at 11` |
| wall time | 1343 s on 2 cores for both parts, with other runs on the other cores: the DR-12 and DR-14 cases took about 11 minutes and the 34 memory and energy runs about 11 |
| transients | 18 in each search (2 ends, 13 bisections, the threshold and one LSB either side), 2 at each corner of the energy alone |

| corner | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | at balance fJ |
|---|---|---|---|---|---|---|---|
| tt | 36.014 | 36.015 | 36.014 | 36.014 | 0.001 | 14.82 | 15.96 |
| slow | 61.563 | 61.529 | 61.522 | 61.567 | 0.046 | 11.92 | 12.37 |
| fast | 22.830 | 22.830 | 22.829 | 22.829 | 0.001 | 17.84 | 23.61 |
| fast_hot | 25.094 | 25.093 | 25.093 | 25.093 | 0.001 | 18.77 | 24.54 |
| sf | 36.490 | 36.537 | 36.489 | 36.537 | 0.048 | 14.75 | 14.98 |
| fs | 35.663 | 35.664 | 35.663 | 35.663 | 0.001 | 14.73 | 21.26 |

At the corners of spec/tdc16.spec that the limits file does not run, the greatest draw with STOP 200 ps either side of START is 11.86 fJ (ss_cold), 14.51 fJ (sf_cold), 15.30 fJ (sf_hot), 14.71 fJ (fs_cold) and 15.13 fJ (fs_hot), each for a decision of 1 after one of 0. The greatest draw over every corner, 18.77 fJ at fast_hot, leaves 1.23 fJ under the 20 fJ of the specification. The bisection cell is 0.049 ps, and the memory of 0.046 to 0.048 ps at slow and sf is one cell, at the resolution of the search. 16 latches take at most 0.30 pJ far from their thresholds.

A decision exactly at balance draws up to 24.54 fJ (fast_hot), because both sides of the sense amplifier and both output buffers conduct while it resolves. Only the latch at the transition of a conversion comes that close, so the limit is held one LSB (10 ps) either side of the threshold, where the greatest draw at fast is 17.30 fJ.

The draw depends on the decision before: at tt a decision of 0 after 0 draws 11.02 fJ, 1 after 0 14.81 fJ, 0 after 1 13.17 fJ and 1 after 1 12.64 fJ, because Q and its complement switch only when the decision changes.

In the clean-clone CI run of commit db17c1e (`HOME=EMPTY taskset -c 0,1 .ci/run`, exit status 0 in 2776 s on 2 cores, 417 tcltest cases passed, SIGNOFF OPEN with the pending rows printed) both parts of the latch bench held, with the last line `latch memory bench: the threshold holds within 0.5 ps at 6 corners and a decision draws at most 20 fJ at 11`, and the short proving runs took 412.0 s by the tool's count.

## The present latch in the same bench

The bench was run once at tt on the sense-amplifier latch of commit 95b9114, with its netlist as `make netlist` builds it in an unpacked copy of that commit: `CUSVERN_WORKERS=2 taskset -c 6,7 tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice PRESENT/tdc_latch.spice FOLDER tt`. It failed, as it must.

| corner | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | at balance fJ |
|---|---|---|---|---|---|---|---|
| tt | 19.811 | 20.519 | 22.039 | 22.039 | 2.228 | 54.87 | 66.10 |

Its tail node floats while C is low, so the threshold moves by 2.23 ps between a run of conversions and one after 1 us, and by 0.71 ps with the value of the decision before. Its greatest draw is 54.87 fJ, for a decision of 1 after a pause.

## Hand check of the energy

At tt one decision charges, from the latch's supply, the nodes that swing fully once in a conversion: DB (D falls and rises once), the tail T and both input drains X1 and X2 (the bridge pulls the losing drain down with the winning one), the output of the deciding side (OP or ON) and its buffer. When the decision changes, Q and its complement and one series node of the nor latch swing as well. The capacitance of each node is summed from the kit's model cards (sg13g2_moslv_parm.lib, lv devices): gate capacitance Cox W L plus two overlaps Cox lov W, with Cox = 3.9 eps0 / toxo (15.4 fF/um2 for nmos at toxo 2.24 nm, 17.5 fF/um2 for pmos at 1.97 nm) and lov 29.4 nm (nmos) and 25.3 nm (pmos), and junctions at zero bias from cjorbot, cjorsti and cjorgat over the diffusion that the model takes for one finger (0.34 um long). The C and D gates are charged by the line, not by the latch.

| node | devices on it | capacitance fF |
|---|---|---|
| DB | MIP and MIN drains, MI2 gate (0.50 x 0.13 um) | 1.61 |
| T | MI1 and MI2 sources, MT1 and MT2 drains, MR5 drain | 0.81 |
| X1, X2 each | input drain, cross-coupled nmos source, reset drain, bridge | 0.52 |
| OP (or ON) | reset, cross-coupled pmos and nmos drains, the other side's cross-coupled gates, buffer gates | 2.56 |
| OPB (or ONB) | buffer drains, nor gates | 1.07 |
| Q, QB each | nor drains, gates of the other nor | 1.15 |
| S1 (or R1) | two pmos diffusions | 0.16 |

Without a change of Q the switched capacitance is 1.61 + 0.81 + 2 x 0.52 + 2.56 + 1.07 = 7.10 fF, and 7.10 fF x (1.2 V)^2 = 10.22 fJ against 11.02 fJ simulated for 0 after 0. With a change it is 9.55 fF, or 13.75 fJ, against 14.81 fJ for 1 after 0. The hand figure lies 7 % below the simulation in both cases, which is about the crowbar current of the inverter on the slow data edge and of the buffers, and the junction capacitance at zero bias overstates the rest. A factor of 2, or a missed node of the size of OP, would show.

## Extracted latch

The layout of layout/tdc_latch.tcl (README, Layouts) was extracted and searched at tt with `CUSVERN_WORKERS=4 taskset -c 0-3 make latch-extracted`, which runs `signoff extract signoff/tdc16.toml tdc_latch` and then the memory bench at tt on the extracted latch beside the schematic stage (90 s, 4 searches on 4 cores). The target ends with an error, because the extracted latch draws more than the 20 fJ that the specification holds at schematic level.

| netlist | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | at balance fJ |
|---|---|---|---|---|---|---|---|
| schematic | 36.014 | 36.015 | 36.014 | 36.014 | 0.001 | 14.82 | 15.96 |
| extracted | 33.316 | 33.362 | 33.305 | 33.362 | 0.056 | 35.93 | 44.02 |

The extracted threshold lies 2.65 to 2.71 ps before the schematic's, inside the 5 ps of the specification, and it keeps its memory within 0.056 ps. A decision of the extracted latch draws up to 35.93 fJ at tt, 2.4 times the schematic's, so the 16 latches would take about 0.57 pJ of the energy after extraction.

The capacitance of each net below is the sum of every extracted capacitor with that net on one side, to VDD, to VSS (which is also the substrate) and to other nets. The junctions of the devices are in their own ad and as and are not counted.

| net | wiring fF | of it to VDD or VSS fF |
|---|---|---|
| DB | 2.42 | 0.73 |
| OP | 3.20 | 0.92 |
| ON | 2.95 | 0.93 |
| X1 | 1.36 | 0.32 |
| X2 | 1.43 | 0.32 |
| T | 1.83 | 0.47 |
| OPB | 4.05 | 1.69 |
| ONB | 2.08 | 1.24 |
| S1, R1 | 0.01 each | 0.00 |
| Q | 1.64 | 0.60 |
| QB | 1.45 | 0.56 |
| C | 5.32 | 1.76 |
| D | 3.62 | 2.22 |

The threshold is sensitive to this wiring. A first layout, with T running across the whole sense amplifier from a tail reset at the cell's edge (T 2.75 fF with 0.75 fF of it to D, X1 and X2 1.59 fF, OP and ON 1.94 fF between VDD shields), put the extracted threshold at 57.08 ps at tt, 21 ps after the schematic's, and drew 31.65 fJ. Copies of its extracted netlist without the capacitors of one group of nets, searched at run_1 only and not committed, gave 40.08 ps without those of T, 41.68 ps without those of OP, ON, X1 and X2, 56.16 ps without those of OPB, ONB, Q and QB, 63.07 ps without those of DB, and 32.79 ps without any. The committed layout shares one diffusion among the cross-coupled nmos, the input device and the tail half of each side, which shortens T, X1 and X2, and keeps DB off D. OP and ON now cross the input and tail stack to their far gates and carry more wiring than before, and they are matched to 8 %: OP couples 0.74 fF to C and ON 0.26 fF, because the tail reset on C sits on the OP side only.

## Time step and precision

The bench's numerics were settled on probes at tt on an earlier form of the lean latch (no bridge, a 0.30 um pmos in the inverter, nand gates for the output latch or the nor latch of the committed form with 0.30 um pmos), with decks that are not committed. A search of run_1 with every step bound to 1 ps gave a threshold at the pins of 36.5265 ps, one bound to 3 ps 36.563 ps and one bound to 10 ps 37.264 ps. With the 2 ps time points of the committed bench and a free step elsewhere it gave 36.5305 ps. In the first form of the bench the source edges and the reading times reached ngspice as strings, which hold six digits, and every measured time kept seven, so 1 us into the transient an edge moved in steps of 10 ps and a crossing in steps of 1 ps. That form put the pause threshold 2.9 ps from the run threshold on that latch, and a single decision at a fixed STOP delay read lags of 37.895 ps after gaps of 1 ns and 3 ns, 37.9 ps after 10 ns, 38.4 ps after 100 ns and 35 ps after 1 us. With the edges passed as vectors and the lag measured as one interval, the same decision read 37.8951 to 37.8955 ps after every gap from 1 ns to 1 us.

The first probe of the output latch drove two nand gates from OP and ON directly. Its threshold moved by 6.4 ps with the decision before, because the gate capacitance of the nand inputs depends on the state of Q. The committed form buffers OP and ON.

A probe with the input pair comparing D against C itself, without the inverter, drew less (13.73 fJ at tt, 17.19 fJ at fast, threshold 9.3 ps at tt), but in the stage bench with mismatch at tt 6 of 30 samples found no threshold within the search, because a latch whose data edge leads decides by the difference of two gate voltages that both end at VDD, and mismatch wins once the clock edge has risen. It was dropped.

## Not run

Mismatch was not run in this bench. The memory searches ran on the schematic netlist at the corners of the limits file, and the corners of the energy alone ran only the far ends of the search. The stage driving the latch is the schematic stage at code 0.
