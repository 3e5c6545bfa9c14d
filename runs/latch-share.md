# Latch share of the code-width sigma

The code width of a stage is read at the decisions of its own latch and of the latch before, so its spread holds the difference of two latch offsets beside the element mismatch. The share of the latches is the code-width sigma of the stage bench when only the latches draw mismatch, with `unit --samples --mismatch latch` (README, Sizing tool). The share of the elements is the same with `--mismatch stage`. The latch is the NAND arbiter with its capture stage clocked by clock node k+2 (README, Cells), and the stage bench holds the two extra clock elements that clock the captures. The stage is that of sizing/tdc16.tcl (k2_l020 of runs/unit.md, 16 units a bank on the inner node, no skew units), at code 0, on the schematic netlists.

## Runs on the chosen latch

The spec is spec/latch_share.spec: tdc16's ranges at tt, ss_cold and ff_cold, 30 samples, seeds 1 to 30. The runs were made from unpacked copies of the commits named below, 3 workers each, beside other runs on the machine.

| share | commit | command | transients | wall time |
|---|---|---|---|---|
| latches | 2238987 | `tclsh cusvern/cusvern.tcl unit spec/latch_share.spec --samples --mismatch latch --workers 3 --out FOLDER` | 89 of 90 sample runs | about 39 minutes |
| latches | 5161773 | the same | 2034 | 2191 s after a restart |
| elements | 5161773 | the same with `--mismatch stage` | 2034 | 2193 s after a restart |

The run of 2238987 stopped with `cusvern: 1 of 90 runs failed`: at ss_cold, sample 2 (seed 3), every transient of the deck failed at its operating point (gmin and source stepping failed, every node voltage NaN, "trouble with node xlatch_prev.g1"), so the tool printed no table. The same seed ran on the latch of 5161773, and the cause was not found. The figures of 2238987 below are the sigmas of the code width, the threshold of the stage's latch less that of the latch before, over the samples that finished, read from their run logs. The same reading of the run logs of 5161773 gives its table to the last digit. The two runs of 5161773 were each stopped once after about 16 minutes and continued with `--resume`, which keeps the runs already finished, so their wall time is that of the second part.

The elements' share was not run again on 2238987. The two changes of that commit, the long pmos of the grant inverters and the reset of FX on KB, load neither C, D nor K, so the elements see the same load. Adding MFR to the netlist ahead of the grant inverters and the capture stage changes the mismatch that each seed draws for those devices, so the latch runs of the two commits are different samples of the capture stage: at tt, sample 6 gives a code width of 9.97 ps on 5161773 and 5.70 ps on 2238987, and 9.91 ps on 5161773 with only the grant pmos lengthened, which draws as 5161773 does.

| corner | latches, 2238987 | latches, 5161773 | elements, 5161773 | root sum of squares, 2238987 |
|---|---|---|---|---|
| tt | 2.17 (30) | 1.84 | 2.10 | 3.02 |
| ss_cold | 4.08 (29) | 3.53 | 4.13 | 5.81 |
| ff_cold | 1.36 (30) | 1.15 | 1.29 | 1.87 |

All figures are code-width sigmas in ps over the 30 samples, whose own uncertainty is about 13 %. The specification holds the latches' share to 4.0 ps at ss_cold. The latch of 2238987 lies 0.08 ps above it over 29 samples, inside the uncertainty of the estimate, and is listed as unmet in signoff/pending (``case:latch-share``). The latch of 5161773 met it but failed the latch bench at sf (runs/latch-bench.md).

The need for units a bank at ss_cold is estimated as 4 sigma of the code width over the mean step of the drawn unit there, 1.20 ps, with sigma the root sum of squares of the two shares. The table gives the share that each latch predicts with the elements' share of 4.13 ps beside it. The lean sense-amplifier latch's share is that of the runs before the arbiter (7.78 ps at ss_cold), and the sizes of the element search that found a unit on it needed 38 units against 29.4 by this estimate (runs/search.md), because the tool's count holds the scaled correction of the worst sample at every corner, not one sigma at one corner.

| latch | share at ss_cold | sigma at ss_cold | need a bank |
|---|---|---|---|
| lean sense amplifier | 7.78 ps | 8.81 ps | 29.4 |
| arbiter of commit 7f7df53 | 2.82 ps | 5.00 ps | 16.7 |
| arbiter of commit 5161773 | 3.53 ps | 5.43 ps | 18.1 |
| arbiter of commit 2238987 | 4.08 ps | 5.81 ps | 19.4 |

With the same ratio of count to need as the element search found on the lean latch, tdc16 would need about 25 units a bank on the arbiter of commit 2238987. The small spec, which the tool sized again on this latch, needs 11 units a bank against 15 on the lean latch (runs/sizing.md).

## Sizes tried

The arbiter and its capture stage were chosen in three steps, on decks of a script outside the repository and on the project's benches. The exploration deck holds the stage of tests/cases/search/restore80.tcl as driver, stage under test and load, two stages at code 0 after them for the capture clocks and a latch on each node pair, and reads Q 1.55 ns into the transient. Its share is the sigma of the bisected threshold of the stage's latch over the seeds given, with mismatch in the latches only, times the square root of 2. Its energy is the charge drawn by the latch under test over one 10 ns cycle from the operating point at ff_hot, with every stage at +15 or -15 and the START and STOP widths of the line runs, or over the second of two conversions of opposite decisions (the worst of four pairs, Q turning over). The memory is the figure of benches/latch_memory.tcl (`tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice LATCH FOLDER slow tt`) on the candidate's netlist, beside the stage of sizing/tdc16.tcl.

Widths are given as input nmos / cross-coupled nmos / foot in um, every pmos and every gate of the capture at 0.15 um.

| arbiter | capture | share at ss_cold (seeds) | energy at ff_hot | memory at slow | fate |
|---|---|---|---|---|---|
| shared foot under both sides, 0.6 / 0.6 / 0.6 (commit 94f6a0f) | set and reset NAND gates into a NAND latch | 3.13 ps (10) | 21.6 fJ at +15, 20.9 at -15 | 0.616 ps (tt 0.144) | when C falls while K is high, the foot node shares its charge with the losing grant, which falls to 0.69 to 0.78 V at ss; replaced by a foot on each side |
| master-slave capture with transmission gates, same arbiter | | | 26.8 fJ at -15 | | over 25 fJ |
| clocked set-reset stage of nmos stacks, same arbiter | | | 31.2 fJ at -15 | | over 25 fJ |
| a foot on top of each side, 0.6 / 0.6 / 0.6 | NAND set and reset | 2.99 ps (10) | | | |
| a foot on top of each side, 0.6 / 0.4 / 0.4 | NAND set and reset | 2.26 ps (10) | 17.8 fJ at +15, 18.1 at -15 in the line run of tests/cases/size/small.tcl | | not run further, because the node between the foot and the input device is charged from the grant through the foot after every decision |
| a foot in the middle of each side, 0.6 / 0.4 / 0.3 (commit c8d69dc) | NAND set and reset | 1.70 ps (16); the tool's run of 30 samples gave 2.42 ps at tt, 4.38 at ss_cold, 1.56 at ff_cold | at most 22.08 fJ in the latch bench | 2.374 ps, and 0.448 to 1.127 ps at the other corners | resolves slowly (grants 0.33 to 0.43 VDD apart at the capture edge for inputs 10 ps from the threshold at ss), and the capture keeps its last bit for an undecided grant |
| the same arbiter | NAND set and reset gated by K and by K inverted through an inverter 0.8 um long | | 24.6 fJ, 23.5 fJ at +15 in the line run | | 4 fJ above the plain NAND capture, too near 25 fJ |
| the same arbiter | the grants pulled high at the capture edge | | 27.2 fJ at -15 in the line run | | over 25 fJ |
| shared foot, 0.6 / 0.4 / 0.4 | set and reset NAND gates cross-coupled through a third input | | 21.2 fJ | 1.214 ps | the arbiter still resolves too slowly for the capture edge |
| shared foot, 0.6 / 0.4 / 0.4 | set and reset gates that hold themselves while K is high, into a NOR latch | | 23.6 fJ | 1.358 ps | the same |
| shared foot, 0.6 / 0.4 / 0.4 | set and reset nodes charged by pmos stacks on the grants | | 23.0 fJ | 6.718 ps | too slow at slow |
| shared foot, 0.6 / 0.4 / 0.4 | clocked inverters, master and slave | | 22.6 fJ | | the master does not follow the grant before the capture edge at ss_cold and decides wrongly |
| shared foot, 0.6 / 0.4 / 0.4 | NAND set and reset | | | 1.033 ps (tt 0.294) | |
| shared foot, 0.6 / 0.8 / 0.4 | NAND set and reset | | 21.8 fJ | 1.005 ps | |
| shared foot, 0.6 / 1.0 / 0.4 | NAND set and reset | | 22.8 fJ | 1.010 ps | |
| shared foot, 0.6 / 0.8 / 0.6 | NAND set and reset | | 22.8 fJ | 0.558 ps (tt 0.144, fast_hot 0.246) | |
| shared foot, 0.7 / 0.8 / 0.5 | NAND set and reset | | 22.9 fJ | 0.482 ps | |
| shared foot, 0.8 / 0.8 / 0.5 (commit 7f7df53) | NAND set and reset | the tool's run of 30 samples, mismatch in the latches: 1.59 ps at tt, 2.82 at ss_cold, 1.09 at ff_cold; in the stages: 2.13, 4.24 and 1.28 ps | 23.4 fJ; 87.40 fJ at ff_hot and 47.14 fJ at ff_cold in the line run at -9 of its small sizing, where the latch sits at balance | 0.397 ps (tt 0.193, fast_hot 0.344, latch bench) | at balance the grants stop near VDD less a threshold when the foot turns off, and the grant inverters draw current until C or D falls |
| the same with the pull-ups of the grant inverters cut while K is high | | | 117.1 fJ at -9 in that line run | | the set and reset gates then draw 99.2 fJ of it |
| the same with a pmos keeper of 0.13 um on each grant, gated by its grant inverter | | | 25.6 fJ at -9 in that line run | | over 25 fJ; at 0.40 um long, 107.3 fJ |
| shared foot, 0.8 / 0.8 / 0.5, and a second foot path of two nmos of 0.5 um on C and D | NAND set and reset | | 25.4 fJ; 26.1 fJ at -9 in that line run | 0.321 ps (tt 0.002, fast_hot 0.047) | over 25 fJ |
| the same with the second path at 0.3 um | NAND set and reset | | 24.3 fJ; 25.6 fJ at -9 | 0.228 ps | over 25 fJ at balance |
| shared foot, 0.7 / 0.8 / 0.4, second path 0.3 | NAND set and reset | | 23.3 fJ; 24.8 fJ at -9 | 0.141 ps | |
| shared foot, 0.7 / 0.7 / 0.5, second path 0.3 (commit 5161773) | NAND set and reset | the tool's run of 30 samples, mismatch in the latches: 1.84 ps at tt, 3.53 at ss_cold, 1.15 at ff_cold; in the elements: 2.10, 4.13 and 1.29 ps | 23.4 fJ; 24.1 fJ at -9; 25.63 fJ at +8 and 24.32 fJ at -8 in the line runs of its own small sizing | 0.149 ps | the latch bench fails at sf: once D falls with C and K high, the losing grant shares its charge with A, F and FX and settles at 0.57 V, its inverter rises to 0.8 V and the set NAND turns Q over in two latches; FX floats at 0.23 V while K and both inputs are low |
| the same with the grant inverters' nmos at 0.30 um | NAND set and reset | | 26.18 and 25.51 fJ at +8 and -8 | | Q holds at sf; over 25 fJ |
| the same with a pmos keeper of 0.15 x 0.26 um on each grant, gated by its grant inverter | NAND set and reset | | 25.65 and 27.17 fJ | | Q holds at sf, the grant stays above 1.0 V; over 25 fJ |
| the same with the grant inverters' pmos 0.26 um long | NAND set and reset | | 23.90 and 24.10 fJ | | Q holds at sf, inverter output up to 0.16 V; FX still floats |
| the same with nmos 0.30 um and pmos 0.26 um long in the grant inverters | NAND set and reset | | 24.79 and 25.30 fJ | | over 25 fJ |
| keepers of 0.26 um and an nmos of 0.15 um on KB that holds FX at VSS | NAND set and reset | | 26.33 and 27.64 fJ | | over 25 fJ |
| keepers of 0.26 um, the FX reset and grant inverters' pmos of 0.26 um | NAND set and reset | | 27.33 and 28.95 fJ | | over 25 fJ |
| keepers of 0.50 um and the FX reset, with and without the grant pmos of 0.26 um | NAND set and reset | | 27.26 and 28.41 fJ; 26.73 and 27.69 fJ | | over 25 fJ |
| the FX reset and the grant inverters' pmos 0.26 um long (commit 2238987) | NAND set and reset | see the runs above | 24.57 and 24.60 fJ | 0.443 ps (latch bench) | chosen; Q holds at every corner of the latch bench, inverter output up to 0.39 V at sf |
| the same with the grant pmos 0.40 um long | NAND set and reset | | 24.64 and 25.19 fJ | | over 25 fJ at -8 |
| the same with the grant pmos 0.60 um long | NAND set and reset | | 25.31 and 26.24 fJ | | over 25 fJ |
| shared foot, 0.8 / 0.8 / 0.8 | NAND set and reset | | 25.0 fJ | 0.322 ps (tt 0.047, fast_hot 0.089) | at the limit |

The rows from commit 5161773 on were read in two decks of the tool's runs, with the candidate's netlist in place of the sized one: the line run at ff_hot of the small sizing's model on the latch of 5161773 (8 units a bank, drawn skew +2, every stage at +8 and at -8), which gives the energies, and the sf deck of the latch bench (runs/latch-bench.md), which gives the outcome at sf with the grants, the grant inverter's output and Q of the latch of stage 4 written out. The latch bench at every corner and the memory searches ran only on the chosen one. The energies of the earlier shared-foot rows with a NAND capture and of the window row are the worst of the two-conversion deck at ff_hot, and the figures at -9 are the latch's draw in the line run of ff_hot of the small sizing that the tool wrote for the latch of 7f7df53 (9 units, drawn skew +2), with the candidate's netlist in place of the sized one; at -9 its code width is 0.28 ps, so the latch decides at balance. The shared foot couples the two sides of the arbiter as a tail does, and with it an input 10 ps from the threshold at ss at 125 C leaves the grants 0.87 VDD apart at the capture edge, against 0.33 to 0.43 VDD with a foot on each side of any width tried. A grant that has not developed when K rises leaves both grant inverters low, so the capture keeps the bit it holds, and the threshold then depends on the decision before. The memory of the NAND capture therefore falls as the arbiter gets faster, which is what the input and cross-coupled widths buy, while the capture variants that decide on their own pay for it in energy or in speed at ss. The second foot path removes the cause instead: the arbiter goes on deciding after the capture edge as long as both inputs are high, so the capture always receives a decision, the memory falls to 0.002 ps at tt, and no grant is left part way at balance.

## Threshold before and after START falls

The second foot path lets the arbiter go on deciding after the capture edge while C and D are high, and the capture stage follows it, so near balance Q can still change after the capture edge. The exploration deck, with mismatch in the latches, bisects the threshold of the latch under test 13 times from 60 ps either side, once with Q read at 1.15 ns, before START falls at 1.2 ns, and once with Q read at 2.55 ns, after START, STOP and K have fallen.

| latch | corner | seed | before START falls | after | moved |
|---|---|---|---|---|---|
| commit 7f7df53 | ss_cold | 1 | 20.940 ps | 21.438 ps | +0.498 ps |
| commit 7f7df53 | ss_cold | 2 | 24.851 ps | 24.236 ps | -0.615 ps |
| commit 7f7df53 | tt | 1, 2 | | | 0.000 ps |
| commit 5161773 | ss_cold | 1 | 21.013 ps | 20.515 ps | -0.498 ps |
| commit 5161773 | ss_cold | 2 | 23.782 ps | 24.426 ps | +0.645 ps |
| commit 5161773 | tt | 1, 2 | | | 0.000 ps |
| commit 2238987 | ss_cold | 1 | 21.365 ps | 21.936 ps | +0.571 ps |
| commit 2238987 | ss_cold | 2 | 23.079 ps | 22.332 ps | -0.747 ps |
| commit 2238987 | tt | 1, 2 | | | 0.000 ps |

At ss_cold an input within about 0.7 ps of the threshold has not decided 1 ns after its edges, so the two reads differ by the time the arbiter takes, not by a change of the decision that tdc16 holds. The tool's stage bench reads Q twelve element delays after the clock node's edge, before START falls at the latch, while tdc16 holds the decision read after it, so the spread of these runs can differ from the converter's near balance by up to that amount. It is listed as ``case:latch-capture-balance`` in signoff/pending.

## Not run

The share was not measured at the other corners of the spec, nor on the extracted cells. Each root sum of squares is of two separate runs, not of a run with every device drawing mismatch. The sizes of the table above other than the chosen one were not run through the tool's 30 samples.
