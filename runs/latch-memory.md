# Latch memory and energy

tdc_latch (README, Cells) is a NAND arbiter on C and D whose pull-downs are cut while K is high, followed by a NAND capture stage clocked by K. The memory bench of `make latch-bench` (README, Latch bench) gives its threshold after a leading decision of 0 or 1 that ended 1 ns or 1 us before, and the charge that one decision draws from the latch's own supply, capture stage included. A driver stage at code 0 gives the latch real line edges, a second stage loads both nodes, and two clock elements after it give K, clock node k+2. The threshold is the lag of the data edge behind the clock edge at the latch's pins at which Q turns to 1.

## Run

| item | value |
|---|---|
| commit | c8d69dc, with the benches, tests and records of this record as they stand in the working tree on top of it: sizing/tdc16.tcl with latch_in_wn 0.60, latch_cross_wn 0.40, latch_foot_w 0.30 and every other latch device 0.15 um wide, all 0.13 um long |
| command | `CUSVERN_WORKERS=3 make latch-bench`, schematic netlists of build/netlist |
| exit status | 2, with the memory of five corners above 0.5 ps (below) and the decisions at balance of runs/latch-bench.md |
| wall time | 10 min 11 s for the 34 searches and 14 min 41 s for both parts, 2363 s of CPU time, on 3 workers of a machine that other runs loaded to between 16 and 20 processes on 8 cores |
| transients | 19 in each search (2 ends, STOP beside START, 13 bisections, the threshold and one LSB either side), 3 at each corner of the energy alone |

| corner | run_0 ps | run_1 ps | pause_0 ps | pause_1 ps | memory ps | energy fJ | where | together fJ | at balance fJ |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.257 | -0.382 | 0.257 | -0.382 | 0.639 | 14.89 | pause_1, 10 ps below | 14.30 | 20.17 |
| slow | 1.844 | -0.530 | 0.583 | -0.495 | 2.374 | 13.08 | run_1, STOP 200 ps ahead | 10.98 | 14.03 |
| fast | 0.305 | -0.327 | 0.305 | -0.327 | 0.632 | 19.07 | pause_1, together | 19.07 | 39.48 |
| fast_hot | 0.696 | -0.431 | 0.590 | -0.334 | 1.127 | 22.08 | pause_1, together | 22.08 | 47.56 |
| sf | 0.216 | -0.232 | 0.216 | -0.232 | 0.448 | 14.60 | pause_1, 10 ps below | 14.03 | 20.30 |
| fs | 0.334 | -0.541 | 0.334 | -0.541 | 0.876 | 15.17 | run_1, 10 ps below | 14.67 | 21.39 |

At the corners of spec/tdc16.spec that the limits file does not run, the greatest draw with STOP 200 ps either side of START or beside it is 12.58 fJ at ss_cold (a decision of 0 after 1, 10.08 fJ together), 13.84 fJ at sf_cold (13.51 fJ together), 14.17 fJ at fs_cold (14.15 fJ together), and 15.14 fJ at sf_hot and 15.67 fJ at fs_hot, both with START and STOP together.

## Memory

The memory breaks the 0.5 ps of the specification at tt, slow, fast, fast_hot and fs, and holds only at sf. These are the failing cases of this run.

After 1 us the threshold after a leading decision of 0 lies 0.45 to 1.08 ps after the threshold after a decision of 1 at every corner, and after 1 ns the same holds within 0.2 ps except at slow, so the threshold depends mainly on the decision before. At the transitions the grant is still developing when K rises (runs/latch-bench.md, decisions at balance), and the capture stage takes it into a NAND latch that still holds the decision before, which is the likely cause. A deck that separates the arbiter's own threshold from that of the capture stage was not run.

At slow the time since the last decision adds to it. After a leading decision of 0 the threshold lies 1.26 ps later after 1 ns than after 1 us, and after a decision of 1 0.04 ps earlier. K falls three trailing edges after START, so with START rising 1 ns after the later source fell, K of the leading conversion falls 59 ps before the searched START edge in run_0 and 226 ps before it in run_1, and C rises 85 ps after it. K has been low for about 145 ps when C rises at the latch in run_0, against 310 ps in run_1. These times come from a copy of the ends deck with added measures, not committed. The converter's own gap of 5 ns (DR-28) leaves K low far longer, but the sizing tool's recovery rule holds only the latch's C and D low for 1 ns (README, Rules), and on this latch K would need its own low time.

## Energy

Every decision one LSB or more from the threshold, or with START and STOP together, draws at most 22.08 fJ, at fast_hot with START and STOP together after a pause and a decision of 1. The limit of 25 fJ holds at every corner, with 2.92 fJ to spare, so 16 latches take at most 0.35 pJ far from their thresholds. With START and STOP together at the source the data edge leads the clock edge at the pins by the driver's own skew, a few ps from the threshold (the source thresholds lie 3.05 to 9.69 ps behind START), and this point gave the greatest draw at fast, fast_hot, sf_hot and fs_hot.

A decision exactly at balance draws up to 47.56 fJ (fast_hot), as both sides of the arbiter pull down until it resolves and the capture stage sees two partial grants. Only the latch at the transition of a conversion comes that close, so the limit is held one LSB (10 ps) either side of the threshold.

The draw depends on the decision before: at tt, with STOP 200 ps either side of START, a decision of 0 after 0 draws 11.34 to 11.53 fJ, 1 after 0 13.75 fJ, 0 after 1 14.12 to 14.18 fJ and 1 after 1 11.10 fJ, because the capture stage and Q switch only when the decision changes.

## Energy window

The window of every whole transient opens 100 ps before the first rising edge of the searched conversion at the latch's pins, C or D, and ends 2.5 ns after the later source fell plus the 200 ps of the bracket. Each transient stops the search when C, D or K falls less than 1.25 ns before the window ends. In the first form of this bench, taken over from the sense-amplifier latch, the window opened at the START edge of the searched conversion and ended 1 ns after the later source fell. It did not hold the data edge of STOP 200 ps ahead, which reaches the latch about 120 ps before that START edge, and at slow K fell about 2.45 ns after START, only 0.29 ns before that window ended, with nothing to show that the arbiter's reset was over. The data edge of STOP 200 ps behind START reaches the latch 277 ps after the START edge and K rises 254 ps after it at slow, both well inside either form.

In the run searches at slow and ss_cold the leading conversion's K falls inside the window that STOP 200 ps ahead opens, so that window also holds part of the leading conversion's reset. A copy of the ends deck with added measures, not committed, puts at most 1.60 fJ of the window before 100 ps after that fall at ss_cold and 1.46 fJ at slow, so those draws read that much high. In the pause searches no window holds any of the leading conversion.

## Time step

The memory searches set a time point every 4 ps from the searched START edge until Q is read, 800 ps later, and every 20 ps over the energy window, and the step is free elsewhere, up to 20 ns. Searches of run_0, not committed, gave the following against the committed settings:

| corner | settings | threshold ps | energy below, above, together fJ | CPU s |
|---|---|---|---|---|
| sf | committed | 0.2158 | 11.93, 14.38, 11.34 | 67 |
| sf | grid of 2 ps | 0.2232 | 11.93, 14.38, 11.34 | 97 |
| sf | grid of 2 ps, every step bound to 5 ps | 0.2232 | 11.77, 14.40, 11.21 | 114 |
| fast | committed | 0.3054 | 15.44, 18.70, 15.46 | 57 |
| fast | grid of 2 ps | 0.3215 | 15.44, 18.70, 15.45 | 100 |

A search of pause_0 at slow with the free step bound to 2 ns gave a threshold 0.00003 ps and energies 0.02 fJ from one bound to 20 ns. Without the window grid, the free step bound to 50 ps moved the energy one LSB below the threshold by 0.8 fJ from the run bound to 20 ps, on the same deck. The grid runs from the START edge and not from the earliest STOP edge, because the bisection reaches STOP edges ahead of START only far from the threshold, and Q is read 800 ps after START, because K rises about 255 ps after START at slow and Q settles within about 200 ps of it.

## Extracted latch

Not run. The GDS of tdc_latch in the working tree was drawn for the latch of commit 94f6a0f, with one foot, and `signoff extract signoff/tdc16.toml tdc_latch` did not match it to the schematic of c8d69dc (17 nmos in the layout, 18 in the schematic), so `make latch-extracted` cannot run until the layout with both feet is drawn. The bench instantiates the latch by port name, so an extracted netlist may order its ports in its own way.

## Not run

Mismatch was not run in this bench. The memory searches ran on the schematic netlist at the corners of the limits file, and the corners of the energy alone ran only the ends of the search and STOP beside START. The stage driving the latch is the schematic stage at code 0, and the latch's clock node carries no capture input of a latch two stages before it. No hand check of the energy was made for this latch.
