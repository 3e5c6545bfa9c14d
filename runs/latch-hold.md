# Latch hold at tt

tdc_latch is two cross-coupled NAND gates. NAND1 takes C and QB2 and drives QB1, NAND2 takes D and QB1 and drives QB2, and Q is QB1 inverted. The input that rises first pulls its NAND output low, which holds the other output high, so Q is 1 when C rises before D. The decision is held only while both inputs are high. When either input falls, its NAND output returns high and the other input, if it is still high, takes the grant. Design review case DR-12 names two forms of this. In the first, Q returns to 0 when C falls after a decision of 1 while D is still high. In the second, a narrow pulse on D that arrives first and ends while C is still high hands the grant to C and sets Q to 1.

## Run

`make latch-hold` was run from the top of the repository on commit 78b8502. The deck benches/latch_hold.sp, the latch-hold target and its README row were not committed at the time. The target copies build/netlist/tdc_latch.spice, the deck and the kit's .spiceinit into build/latch_hold, adds `set num_threads=1` to that .spiceinit and runs `ngspice -b` there. make found the netlist up to date with xschem/tdc_latch.sch and sizing/tdc16.tcl. It is the schematic netlist without parasitics, with L = 0.13 um, nmos of 0.60 um and pmos of 0.50 um in the NAND gates, and an output inverter of 0.60 um pmos and 0.30 um nmos.

The bench holds two copies of the latch, one per case, at tt, 1.2 V and 27 C, without mismatch. Ideal sources drive C and D directly and Q carries no load. Every edge is a 20 ps linear ramp, and the times below are its 50 % points.

| case | C | D | Q read at |
|---|---|---|---|
| A | rises at 100 ps, falls at 1 ns | rises at 130 ps, falls at 2 ns | 900 ps, 1.5 ns |
| B | rises at 100 ps, falls at 2 ns | rises at 80 ps, falls at 120 ps | 115 ps, 1 ns |

The transient ends at 1.6 ns, so the falling edges at 2 ns are never reached. A failed measure stops the deck with an error and fails the target. This was checked once with a read time past the end of the transient and once with a node name that does not exist, and the deck was restored afterwards.

## Readings

| figure | case | read at | Q (V) |
|---|---|---|---|
| q_a_held_v | A | 900 ps | 1.2 |
| q_a_after_clock_fall_v | A | 1.5 ns | 8.05e-8 |
| q_b_decided_v | B | 115 ps | -0.0175 |
| q_b_after_pulse_v | B | 1 ns | 1.2 |

## Findings

Both forms of the fault are shown.

In case A the latch decides correctly. C leads D by 30 ps and Q is at VDD at 900 ps. C then falls at 1 ns while D stays high, and at 1.5 ns Q is at VSS. The decision of 1 is lost.

In case B the latch also decides correctly at first. D leads C by 20 ps, and at 115 ps, with both inputs high, Q is at VSS within 18 mV. D's pulse ends at 120 ps while C stays high, and at 1 ns Q is at VDD. The latch reports that C came first although D arrived first.

The bench covers the latch alone at tt. Other corners, mismatch, the extracted latch and the latch inside the delay lines were not run, and the bench does not show how the converter's readout is timed against the falling edges.
