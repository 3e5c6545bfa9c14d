# Latch hold at tt

tdc_latch (README, Cells) is a mutual-exclusion arbiter of two cross-coupled NAND gates on C and D, followed by a capture stage clocked by K. The first of C and D to rise pulls its grant low (G1 for C, G2 for D), and on the rising edge of K the set or reset NAND passes the grant into a NAND latch that drives Q. Each pull-down is a stack of the input nmos and the cross-coupled nmos, and both stacks end in one foot MF at node F, driven by K inverted. While K is high no grant can fall, and a grant whose input falls can only rise. Q is 1 when C rises before D. In the converter C is clock node k, D data node k and K clock node k+2. Design review cases DR-12 and DR-14 name the two ways in which a NAND arbiter without a capture stage lost its decision, and DR-37 the narrow pulse that ends before the capture edge. This bench shows all three on the latch alone.

## Bench

benches/latch_hold.sp holds three copies of the latch at tt, 1.2 V and 27 C, without mismatch. Ideal sources drive C, D and K directly and Q carries no load. K follows C by 130 ps, about two stage delays of the line at tt (runs/latch-bench.md). Every edge is a 20 ps linear ramp, and the times below are its 50 % points. Each case starts with a leading conversion of the other decision, so that Q must move in the conversion that counts.

| case | leading conversion | C | K | D | Q read at |
|---|---|---|---|---|---|
| A | D first, decides 0 | rises at 1.1 ns, falls at 2 ns | rises at 1.23 ns, falls at 2.13 ns | rises at 1.13 ns, falls at 3 ns | 900 ps, 1.9 ns, 2.5 ns |
| B | C first, decides 1 | rises at 1.1 ns, falls at 2 ns | rises at 1.23 ns, falls at 2.13 ns | rises at 1.08 ns, falls at 1.28 ns | 900 ps, 1.9 ns, 2.5 ns |
| C | D first, decides 0 | rises at 1.1 ns, falls at 2 ns | rises at 1.23 ns, falls at 2.13 ns | rises at 1.08 ns, falls at 1.13 ns | 900 ps, 1.9 ns |

In every leading conversion C rises at 100 ps and K at 230 ps, and C, D and K fall 300 ps after they rose. The transient ends at 2.6 ns, so D of case A never falls. `make latch-hold` copies build/netlist/tdc_latch.spice, the deck and the kit's .spiceinit into build/latch_hold, adds `set num_threads=1` to that .spiceinit and runs `ngspice -b` there. A failed measure stops the deck with an error and fails the target.

## Readings

The latch of commit 5161773 (one foot MF of 0.50 um under both pull-downs, a second foot path of two nmos of 0.30 um on C and D beside it, input and cross-coupled nmos of 0.70 um, every other device 0.15 um) was run with `make latch-hold` in the working tree after that commit, which changes only the layout, on the schematic netlist of sizing/tdc16.tcl without parasitics. The figures are those of build/latch_hold/latch_hold.log, which holds all eight of them and no error line.

| figure | case | read at | Q (V) | meaning |
|---|---|---|---|---|
| q_a_lead_v | A | 900 ps | 4.05e-7 | leading decision 0 |
| q_a_held_v | A | 1.9 ns | 1.2 | decision 1, K high |
| q_a_after_clock_fall_v | A | 2.5 ns | 1.2 | held after C and K fell with D high |
| q_b_lead_v | B | 900 ps | 1.2 | leading decision 1 |
| q_b_after_pulse_v | B | 1.9 ns | 2.20e-7 | decision 0, held after D fell with C and K high |
| q_b_after_clock_fall_v | B | 2.5 ns | 4.61e-8 | held after C and K fell |
| q_c_lead_v | C | 900 ps | 4.05e-7 | leading decision 0 |
| q_c_after_pulse_v | C | 1.9 ns | 1.2 | decision 1, the grant passed to C before K rose |

## Findings

Case A holds its decision of 1 while C falls at 2 ns and K at 2.13 ns with D still high, the order that cleared the plain NAND arbiter of DR-12. Once K is low the foot conducts again and the arbiter may grant D, but the reset NAND cannot pass a grant while K is low, so Q stays at 1. Case B holds its decision of 0 after the data pulse ends 50 ps after K rose, with C and K high for another 720 ps, the order that set that arbiter in DR-14. In case C the same kind of pulse ends 100 ps before K rises: G2 rises once D has fallen, the foot is still on, G1 falls and the capture edge takes a decision of 1. That is the DR-37 case, so a STOP pulse must still be high at latch k when clock node k+2 rises, which the latch bench checks at every corner (runs/latch-bench.md).

In case B, once D has fallen and G2 has risen, G1 is held by no device, because C is high and G2 is high. It is joined through the input nmos and the cross-coupled nmos to A and to the shared foot node F, and through MFC to FX. The foot is off while K is high and MFD while D is low, so nothing holds these nodes at VSS, and G1 shares its charge with them until C falls. Q stayed at the decision of 0, so the set NAND did not set the NAND latch in that time, but the deck reads only Q, and how far G1 fell was not read on this latch. The earlier form of the latch in commit 94f6a0f had the same shared foot with input, cross-coupled and foot nmos of 0.60 um. On that form a copy of case B with a write command added, not committed, showed G1 floating down to 0.68 V, 0.11 V above the switching point of the grant inverter at tt, and a copy of case C with the pulse ending 50 ps before K left G1 at 0.58 V with Q still at the leading decision. The arbiter of commit c8d69dc, with a foot in the middle of each pull-down, held G1 at 1.23 V from the fall of D until K fell in the same copy of case B.

## Not run

Only tt was run, without mismatch and without the extracted latch. The grant nodes were not read, so the margin of the floating grant of case B above the switching point of its inverter is not known for this latch. The latch inside a line of stages, at every corner, with both orders of the falling edges and with a narrow pulse set from the line's own delays, is the latch bench (runs/latch-bench.md).
