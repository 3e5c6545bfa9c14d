# Latch hold at tt

tdc_latch is a sense amplifier followed by a hold stage (xschem/tdc_latch_sch.tcl). The amplifier compares D, buffered twice, with its inverse when C rises and is reset while C is low. A bridge device keeps the decided side pulled low when D changes afterwards. Buffers separate the amplifier's outputs from Q, and the hold stage drives Q only while a decision stands, so a weak keeper holds Q through the reset until the next rising edge of C. Q is 1 when C rises before D. Design review case DR-12 names two ways in which the earlier latch, a cross-coupled NAND arbiter, lost its decision, and this bench shows both on the latch alone.

## Bench

benches/latch_hold.sp holds two copies of the latch at tt, 1.2 V and 27 C, without mismatch. Ideal sources drive C and D directly and Q carries no load. Every edge is a 20 ps linear ramp, and the times below are its 50 % points.

| case | C | D | Q read at |
|---|---|---|---|
| A | rises at 100 ps, falls at 1 ns | rises at 130 ps, falls at 2 ns | 900 ps, 1.5 ns |
| B | rises at 100 ps, falls at 2 ns | rises at 80 ps, falls at 120 ps | 115 ps, 1 ns |

The transient ends at 1.6 ns, so the falling edges at 2 ns are never reached. `make latch-hold` copies build/netlist/tdc_latch.spice, the deck and the kit's .spiceinit into build/latch_hold, adds `set num_threads=1` to that .spiceinit and runs `ngspice -b` there. A failed measure stops the deck with an error and fails the target. This was checked on the earlier latch once with a read time past the end of the transient and once with a node name that does not exist.

## Readings

The present latch was run with `taskset -c 0,1 make latch-hold` on commit a187ca2, on the schematic netlist of sizing/tdc16.tcl without parasitics. The earlier latch was run on commit 78b8502, and its readings are kept for comparison.

| figure | case | read at | present latch, Q (V) | earlier NAND arbiter, Q (V) |
|---|---|---|---|---|
| q_a_held_v | A | 900 ps | 1.2 | 1.2 |
| q_a_after_clock_fall_v | A | 1.5 ns | 1.20 | 8.05e-8 |
| q_b_decided_v | B | 115 ps | 1.20 | -0.0175 |
| q_b_after_pulse_v | B | 1 ns | 1.14e-7 | 1.2 |

## Findings

Both readings that failed on the earlier latch now hold the decision.

In case A, C leads D by 30 ps and the latch decides 1 (its amplifier output ON is at 0 V at 900 ps). C falls at 1 ns while D stays high, and Q is still at VDD at 1.5 ns. The earlier latch lost the 1 and read 0.

In case B, D leads C by 20 ps and ends 20 ps after C rises. The latch decides that D came first (its amplifier output OP is at 0 V at 1 ns), and Q is at VSS at 1 ns, after the pulse has ended. The earlier latch read 1 there.

The reading q_b_decided_v no longer shows the decision. The present latch moves Q about 180 ps after C rises (Q_b crosses mid-supply falling at 278 ps), so at 115 ps Q still holds the state it took at the operating point, which is 1.2 V in this deck. Q_a starts at 1.2 V for the same reason, so case A shows the decision of 1 held but not Q rising to it. Both decisions were confirmed from the amplifier outputs in a copy of the deck with added measures of xlatch_a.on, xlatch_b.op and the fall of Q_b, not committed.

The bench covers the latch alone at tt. The latch inside a line of stages, at every corner and with both orders of the falling edges, is the latch bench (runs/latch-bench.md). Mismatch and the extracted latch were not run.

## Lean latch

The lean latch of runs/latch-memory.md was run with `taskset -c 4 make latch-hold` on the commit of that record.

| figure | Q (V) |
|---|---|
| q_a_held_v | 1.19999 |
| q_a_after_clock_fall_v | 1.19993 |
| q_b_decided_v | 0.56794 |
| q_b_after_pulse_v | 1.2 |

Case A holds its decision through the fall of C. In case B the nor latch starts from its operating point, where Q and its complement sit at mid-supply, so the reading at 115 ps is the start of the decision and not a level. The decision is 1, where the present latch decided 0: the lean latch's threshold lies 36 ps behind the clock edge at tt (runs/latch-memory.md, runs/latch-bench.md), and the 40 ps data pulse of case B has fallen 20 ps after the clock edge, before the latch samples it. The bench's ideal 20 ps edges differ from the line edges of the latch bench, where every case holds. A STOP pulse that must survive to a latch therefore has to last past that latch's threshold, which is what the pulse row of the specification asks of the data line (build:bench-pulse, not built).
