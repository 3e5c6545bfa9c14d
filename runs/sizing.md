# Sizing runs

The trim banks now sit on the inner node of each element (DR-19), and sizing/tdc16.tcl holds skewed starting elements chosen from runs/unit.md. tdc16 has not been sized on them yet. The small spec of CI, tests/cases/size/small.spec, was sized again by the tool on the moved bank at 8 units and a drawn skew of +6, on the lean latch at 15 units and a drawn skew of +2, and on the arbiter latch at 11 units and +1, and both proving runs pass. The tool's energy bound, recovery and widening rules and its element search are recorded in runs/search.md, where the small spec was sized once more on those rules, again at 15 units and +2. The runs below the section on the moved bank were made with the bank on the output node. With those cells no bank count sized tdc16: the tool's model found the scaled need at ss_cold growing faster than the bank, so no count up to 308 units covered, and with both elements twice as wide and a larger latch it covered at 58 units, but at 3.95 to 7.55 pJ for one conversion against the specification's energy_max_pj of 2 pJ.

## Runs

Every run used the schematic netlists of tdc_stage and tdc_latch, built by the tool from the sizing in question, on 8 cores with other runs beside it.

| run | commit | command | workers | stage-bench transients | wall time | result |
|---|---|---|---|---|---|---|
| tdc16, starting cells | 47e5225 for the simulations, 7b298c2 with `--resume` for the printed record, clean clones | `tclsh cusvern/cusvern.tcl size spec/tdc16.spec --workers 4 --sizing FILE --out FOLDER` | 4 | 4671 characterisation, 162 grid | 27 min 11 s, then 1 min 34 s to reprint | no count up to 308 |
| tdc16, attempt 3 | 47e5225 with sizing/tdc16.tcl edited as in "Attempts", 7b298c2 with `--resume` | the same | 2 | 4662 characterisation, 324 grid | 47 min 39 s, then 1 min 24 s | model 58 units at a drawn skew of -2, energy over 2 pJ, no direct run |
| small spec | 47e5225 (characterisation, both grids, direct runs 1 and 2), 4b85c7f (direct run 3), 7b298c2 with `--resume` for the printed record | `tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out build/size/small --over-energy` | 3, then 5 | 3300 | 26 min 8 s, then 7 min 6 s | 44 units, wrote tests/cases/size/small.tcl |
| small spec, proving | 4b85c7f with tests/cases/size/small.tcl as the run above wrote it (committed in 7b298c2) | `taskset -c 0,1 make prove-short` | 2 | 600 | 7 min 19 s | proven |
| small spec, sense-amplifier latch | 995da83 | `taskset -c 5-7 tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out build/size/small10 --over-energy --workers 3` | 3 | 2080 | 9 min 7 s | 15 units, wrote tests/cases/size/small.tcl |
| small spec, proving, sense-amplifier latch | 995da83 with tests/cases/size/small.tcl as the run above wrote it | `taskset -c 2,3 make prove-short` | 2 | 728 | 4 min 22 s | proven |
| small spec, bank on the inner node | 13c1348, with the stage bench's read time fix of 13c1348 and the `size` fix of this record's commit for the resumed run | `taskset -c 0-4 tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out build/size/small --over-energy --workers 5`, then the same with `--resume` | 5 | 1520, 498 of them characterisation | 3 min 28 s, then 3 min 58 s | 8 units at a drawn skew of +6, wrote tests/cases/size/small.tcl |
| small spec, proving, bank on the inner node | the same, with tests/cases/size/small.tcl as that run wrote it | `CUSVERN_WORKERS=2 taskset -c 0,1 make prove-short` | 2 | 728 | 4 min 35 s | proven |
| small spec, earlier form of the latch | 3647614, latch of 8e4ded4 with its clock input loaded more than its data input | `tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing build/size/small9.tcl --out build/size/small9 --over-energy --workers 6` | 6 | 2788 | 7 min 31 s | 17 units, proven by `taskset -c 2,3 make prove-short` (728 transients, 4 min 57 s), replaced |

The first small-spec run stopped after two direct runs, because the table of 42 units asked for 46 and that of 46 asked for 42 (`the count did not settle in 2 direct runs: 42 asks for 46, 46 asks for 42`). Commit 4b85c7f made the tool halve the gap between the greatest count that did not cover and the least that did, and the run was resumed from its folder. `--resume` keeps every finished run, so the record printed at 7b298c2 holds every figure of both earlier invocations and simulated nothing new. The transient counts were summed from the `transients` lines of every run log.

## Small spec on the arbiter latch

The cells are those of commit 2238987: the elements of sizing/tdc16.tcl and the arbiter latch with its capture stage, its second foot path and the long pmos of its grant inverters (README, Cells), whose share of the code-width sigma is in runs/latch-share.md. The stage bench holds the two extra clock elements that give clock node k+2. The run was `tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out FOLDER --over-energy --workers 3` from an unpacked copy of that commit (3 workers, 1288 stage-bench transients, 1859 s, with other runs on the other cores). The characterisation gives width sigmas of 2.41 ps at ff_cold and 2.62 ps at ff_hot over 8 samples. The unit is 0.40 x 0.20 um (weakest step 0.847 ps, half-width copy 0.443 ps, need per drawn unit up to 0.241). The fitted steps asked for 11 units at a drawn skew of +2, and one nominal grid put the model at 11 units and +1, set by ff_cold sample 5. The bank sweeps at 11 units give a least step of 0.862 ps (data bank, code 1, ff_cold) and a greatest of 1.032 ps (clock bank, code 11, ff_hot).

| direct run | units | least margin ff_cold | least margin ff_hot | step ps | widen min ps | asks for |
|---|---|---|---|---|---|---|
| 1 | 11 | 1 unit, sample 7 | 1 unit, sample 3 | 0.771 to 1.114 | 87.00 / 99.42 | 11 |

The run of 11 units asks for its own count, so 11 units at a drawn skew of +1 is the sizing, against 15 units on the lean latch. The energy bound, the larger of the line runs with every stage at +11 and at -11, is 1.733 pJ at ff_cold and 1.792 pJ at ff_hot, under the 2.000 pJ of the small spec. The latch draws 18.63 to 24.54 fJ a decision in these line runs and the two extra clock elements 62 to 65 fJ a conversion. The lines restore within 0.005 ps, and the least widening margin is 94.25 ps (ff_cold sample 4, data code 0).

The same spec was sized once before on the latch of commit 5161773, without the long grant pmos and the reset of FX, in the same way with 2 workers (1664 transients in the part after a restart with `--resume`, 2284 s): 9 units at a drawn skew of +2, width sigmas of 1.44 and 1.64 ps, a bound of 1.730 pJ, and `make prove-short` proved it. That latch failed the latch bench at sf (runs/latch-bench.md), so the sizing was replaced. Its model at 8 units had the latch drawing 25.63 fJ at ff_hot with every stage at +8, above the specification's 25 fJ. The wider spread of the present run does not come from the two changed devices alone. Adding MFR to the netlist before the grant inverters and the capture stage changes the mismatch that each seed draws for those devices, and with the same seeds sample 6 of the latch share runs at tt moved from a code width of 9.97 ps to 5.70 ps with it, while the long pmos alone left it at 9.91 ps.

![coverage of the small sizing on the arbiter latch](sizing-small-arbiter-coverage.png)

The proving runs of this tests/cases/size/small.tcl, `CUSVERN_WORKERS=3 make prove-short` (736 transients, 492.6 s, with other runs on the other cores):

| run | seeds | ff_cold | ff_hot | result |
|---|---|---|---|---|
| independent, unscaled, whole reach of 11 units | 9 to 16 | least margin 5 units, sample 0 (seed 9), 5.27 ps inside | least margin 6 units | every sample inside |
| one unit fewer, scaled, one spare, 10 units | 1 to 8 | samples 5 (seed 6) and 7 (seed 8) uncovered, margin 0 units | sample 3 (seed 4) uncovered | 3 uncovered |

![one unit fewer on the arbiter latch](sizing-small-arbiter-one-fewer.png)

## Small spec on the lean latch

The cells are those of sizing/tdc16.tcl at the commit of runs/latch-memory.md: the elements of k2_l020 and the lean tdc_latch. The run was `taskset -c 2,3,6,7 tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out build/size/small_lean --over-energy --workers 4` (4 workers, 1736 stage-bench transients, 926 s with other runs on the other cores). The characterisation gives width sigmas of 2.44 ps at ff_cold and 2.59 ps at ff_hot over 8 samples, against 1.27 and 1.44 ps with the sense-amplifier latch, because the lean latch's offsets spread more (runs/latch-share.md). The unit is again 0.30 x 0.20 um (weakest step 0.660 ps, half-width copy 0.352 ps, need per drawn unit up to 0.235). The fitted steps asked for 14 units at a drawn skew of +4 and one nominal grid put the model at 14 units and +2. The bank sweeps at 14 units give a least step of 0.680 ps (data bank, code 1, ff_cold) and a greatest of 0.759 ps (clock bank, code 14, ff_hot).

| direct run | units | least margin ff_cold | least margin ff_hot | step ps | widen min ps | asks for |
|---|---|---|---|---|---|---|
| 1 | 14 | 0 units, sample 4, 2 uncovered | 2 units, sample 2 | 0.601 to 0.867 | 80.65 / 92.20 | 15 |
| 2 | 15 | 1 unit, sample 4 | 3 units, sample 4 | 0.592 to 0.853 | 82.06 / 93.79 | 15 |

15 units is the least count that a direct run covered. The tool's energy of one conversion with every unit of both banks enabled is 1.704 pJ at ff_cold and 1.908 pJ at ff_hot, of which the latch draws 14.3 and 24.3 fJ a stage in the stage bench, where START and STOP rise together and the latch decides near balance. The earlier latch drew 56.2 and 60.0 fJ there, so the conversion is lighter by 0.5 to 0.6 pJ although the banks are nearly twice as long.

![coverage of the small sizing on the lean latch](sizing-small-lean-coverage.png)

The proving runs of this tests/cases/size/small.tcl, `CUSVERN_WORKERS=2 taskset -c 2,3 make prove-short` (728 transients, 452.5 s, with other runs on the other cores):

| run | seeds | ff_cold | ff_hot | result |
|---|---|---|---|---|
| independent, unscaled, whole reach of 15 units | 9 to 16 | least margin 3 units, sample 0 (seed 9), 2.17 ps inside | least margin 4 units | every sample inside |
| one unit fewer, scaled, one spare, 14 units | 1 to 8 | samples 4 (seed 5) and 7 (seed 8) uncovered, margin 0 units | least margin 2 units | 2 uncovered |

![one unit fewer on the lean latch](sizing-small-lean-one-fewer.png)

## Small spec on the moved bank

The cells are those of sizing/tdc16.tcl (k2_l020 of runs/unit.md): skewed elements with the bank on the inner node and the sense-amplifier latch. The characterisation gives width sigmas of 1.27 ps at ff_cold and 1.44 ps at ff_hot over 8 samples. Two candidates pass the unit rules, 0.30 x 0.20 um (weakest step 0.691 ps, half-width copy 0.369 ps) and 0.40 x 0.16 um (0.629 and 0.331 ps), and the tool takes the first, the greater weakest step. Every other candidate steps below 0.5 ps or has a half-width copy above 0.45 ps. The need per drawn unit of the chosen unit is 0.108 at ff_cold and 0.109 at ff_hot. The fitted steps and two nominal grids put the model at 7 units and a drawn skew of +6, set by ff_hot sample 1. The bank sweeps at 7 units give a least step of 0.740 ps (clock bank, code 1, ff_cold) and a greatest of 0.825 ps (data bank, code 7, ff_hot), inside the step window.

| direct run | units | least margin ff_cold | least margin ff_hot | step ps | widen min ps | asks for |
|---|---|---|---|---|---|---|
| 1 | 7 | 2 units, sample 4 | 0 units, sample 5, 1 uncovered | 0.676 to 0.963 | 88.60 / 102.79 | 8 |
| 2 | 8 | 3 units, sample 4 | 2 units, sample 5 | 0.681 to 0.948 | 90.09 / 106.06 | 7 |

8 units is the least count that a direct run covered, since 7 did not. The least margin is 2 units at ff_hot sample 5 (seed 6). The tool's energy of one conversion with every unit of both banks enabled is 2.295 pJ at ff_cold and 2.394 pJ at ff_hot, of which 56.2 and 60.0 fJ a stage are the latch's, so the run ends with the energy error after writing the sizing file, as `--over-energy` asks. The widening is now large and positive, because the skewed elements' trailing edges are slow; it is not yet the pulse widening of DR-25.

The first invocation stopped after the unit choice on a fault of the tool that this record's commit mends (the candidate table overwrote the characterisation rows), and the resumed run kept every finished run folder. The same sizing was run again from the start with the delay fit over the first half of the bank and its residual flag back at 0.1 ps (`taskset -c 0-5 tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --sizing tests/cases/size/small.tcl --out build/size/small2 --over-energy --workers 6`, 6 workers, 1520 transients, 7 min 15 s). The largest residual fell from 0.122 ps to 0.036 ps (data element, ff_hot), the fitted steps asked for 8 units at a drawn skew of +10 in both runs, and the model, the bank sweeps, both direct runs and the sizing file came out the same, byte for byte.

![coverage of the small sizing on the moved bank](sizing-small-coverage.png)

The proving runs of this tests/cases/size/small.tcl:

| run | seeds | ff_cold | ff_hot | result |
|---|---|---|---|---|
| independent, unscaled, whole reach of 8 units | 9 to 16 | least margin 3 units, sample 4 | least margin 1 unit, sample 4 (seed 13), 1.56 ps inside | every sample inside |
| one unit fewer, scaled, one spare, 7 units | 1 to 8 | least margin 2 units, sample 4 | sample 5 (seed 6) uncovered: scaled correction -5.87 ps against a data reach with the spare unit of 5.40 ps | 1 uncovered |

![one unit fewer](sizing-small-one-fewer.png)

The proving runs took 274.4 s by the tool's count, 4 min 35 s in all, pinned to 2 cores with other runs on the other cores. In the clean-clone CI run of commit f435bc6 pinned to 2 cores (`HOME= taskset -c 0,1 bash .ci/run`, 27 min 58 s in all, exit status 0, SIGNOFF OPEN with every open item listed, 377 tcltest cases passed) the tool counted 304.1 s, inside the 8 minutes that the short form may take. The unit tests took 3 min 26 s of that run. The latch bench and the sign-off run were not timed apart.

## Small spec on the sense-amplifier latch

The latch of commit 995da83 samples D on the rising edge of C with a sense amplifier and holds Q until the next rising edge (DR-12, DR-14). The stage bench of commit 3647614 searches the first latch threshold over a bracket of one element delay either side of a point half a delay behind the crossing, because this latch samples D most of a delay after its clock edge, and reads Q four element delays after the clock node rose. A first run at commit 8e4ded4 still read Q two delays after the clock node, and there ff_cold sample 1 (seed 2) gave a code width of -7.90 ps against a crossing skew of 11.66 ps, because the latch had not decided when it was read. The same sample deck with the read time moved to four delays, run alone through a short script that is not committed, gives 11.23 ps. That run was stopped and the sizing started again.

The characterisation gives width sigmas of 2.50 ps at ff_cold and 2.62 ps at ff_hot, against 4.37 and 4.45 ps on the NAND arbiter. The unit is again 0.40 x 0.20 um, with a weakest step of 0.725 ps. The nominal model asked for 13 units at a drawn skew of +2, set by ff_cold sample 1.

| direct run | units | least margin ff_cold | least margin ff_hot | step ps | widen min ps | asks for |
|---|---|---|---|---|---|---|
| 1 | 13 | -1 units, sample 1, 2 uncovered | 0 units, sample 0, 3 uncovered | 0.592 to 1.145 | -16.65 / -16.48 | 15 |
| 2 | 15 | 3 units, sample 1 | 2 units, sample 1 | 0.586 to 1.144 | -16.48 / -17.14 | 14 |
| 3 | 14 | 0 units, sample 0, 1 uncovered | 0 units, sample 0, 1 uncovered | 0.582 to 1.148 | -17.06 / -17.14 | 15 |

15 units is the least count that a direct run covered, since 14 did not. The least margin is 2 units at ff_hot sample 1 (seed 2). The energy of one conversion with every unit enabled is 2.607 pJ at ff_cold and 2.618 pJ at ff_hot, of which 55.2 and 52.6 fJ a stage are the latch's. The least widening is about -17 ps. The plots of this sizing were replaced by those of the moved bank.

The proving runs of this tests/cases/size/small.tcl:

| run | seeds | ff_cold | ff_hot | result |
|---|---|---|---|---|
| independent, unscaled, whole reach of 15 units | 9 to 16 | least margin 5 units, sample 0 | least margin 3 units, sample 2 (seed 11), 3.01 ps inside | every sample inside |
| one unit fewer, scaled, one spare, 14 units | 1 to 8 | sample 0 (seed 1) uncovered: scaled correction -9.66 ps against a data reach with the spare unit of 9.52 ps | sample 0 (seed 1) uncovered: -11.64 ps against 11.63 ps | 2 uncovered |

The proving runs took 261.6 s by the tool's count on 2 cores, with other runs on the other cores.

The earlier form of the latch (commit 8e4ded4) loaded its clock node with about 7 fF more than its data node once extracted. Its schematic-level sizing, 17 units with width sigmas of 2.48 and 2.65 ps, is in the table of runs above and was replaced.

## Small spec on the NAND arbiter

The figures of this section were made with the first latch and are kept as the record of that sizing. Its plots were replaced by those of the sizing above.

The small spec keeps the tdc16 ranges and limits at ff_cold and ff_hot with 8 samples (seeds 1 to 8). Its characterisation gives the same fits as the tdc16 run at those corners, and width sigmas of 4.37 ps at ff_cold and 4.45 ps at ff_hot. The unit is 0.40 x 0.20 um, with a weakest step of 0.732 ps at ff_cold. The fitted steps asked for 23 units at a drawn skew of +3, and the nominal model, settled over two grids, for 42 units at a drawn skew of -1, set by ff_cold sample 7.

| direct run | units | least margin ff_cold | least margin ff_hot | step ps | widen min ps | asks for |
|---|---|---|---|---|---|---|
| 1 | 42 | -3 units, sample 7, 1 uncovered | 7 units, sample 0 | 0.632 to 1.117 | -27.74 / -29.90 | 46 |
| 2 | 46 | 5 units, sample 0 | 7 units, sample 0 | 0.635 to 1.114 | -30.44 / -33.11 | 42 |
| 3 | 44 | 1 unit, sample 0 | 4 units, sample 0 | 0.636 to 1.112 | -29.53 / -31.99 | 44 |

The run of 44 units asks for its own count, so 44 is the sizing. Its least margin is the spare unit itself, at ff_cold sample 0 (seed 1), whose scaled correction of -30.87 ps lies 0.54 ps inside the data bank's reach at 43 units. Every step of every sample lies between 0.636 and 1.112 ps, so the banks are monotonic. The energy of one conversion with every unit enabled is 3.433 pJ at ff_cold and 3.620 pJ at ff_hot. The least pulse widening (data fall minus clock rise over every code) is about -30 ps, far below the zero that case DR-11 needs.

The proving runs of tests/cases/size/small.tcl of 44 units:

| run | seeds | ff_cold | ff_hot | result |
|---|---|---|---|---|
| independent, unscaled, whole reach of 44 units | 9 to 16 | least margin 30 units, sample 1 (seed 10), 24.21 ps inside | least margin 33 units, sample 3 | every sample inside |
| one unit fewer, scaled, one spare, 43 units | 1 to 8 | sample 7 (seed 8) uncovered: scaled correction 34.01 ps against a reach with the spare unit of 32.32 ps, margin -2 units | least margin 7 units | 1 uncovered |

CI runs the same command on 2 cores. Pinned to 2 cores of this machine it took 7 min 19 s, of which the tool counted 439.3 s. In the clean-clone CI run of commit 84e7923 pinned to 2 cores (`HOME= taskset -c 0,1 bash .ci/run`, 16 min 20 s in all, exit status 0) the tool counted 478.3 s, close under the 8 minutes that the short form may take.

## tdc16 with the starting cells

The fits and candidate steps repeat runs/characterisation.md figure for figure, and the unit is 0.30 x 0.26 um, with a weakest step of 0.666 ps at sf_cold. The fitted steps ask for 73 units at a drawn skew of +1.

The code widths do not repeat that record. Since commit b616cfd the stage bench places the latches and the stage under test first in its netlist, so that their mismatch draws for a seed stay put when the bank count changes, and the kit draws other values for the same seeds. The width sigma over seeds 1 to 30 is now 30 to 33 % greater at every corner:

| corner | width sigma ps, runs/characterisation.md | now | seeds 31 to 60 |
|---|---|---|---|
| tt | 4.25 | 5.61 | 6.59 |
| ss_cold | 8.15 | 10.79 | 12.75 |
| ff_cold | 2.43 | 3.21 | not run |
| fs_hot | 4.15 | 5.50 | not run |

The seeds 31 to 60 column comes from the same tool at commit 7b298c2 on a spec of tt and ss_cold with 30 samples from seed 31. That run stopped after the characterisation, because the fitted step of its unit fell to 0.491 ps at ss_cold sample 3, below step_min_ps. A seed gives related draws at every corner, so one set of seeds moves all corners together, and both sets of the present bench lie above the old record. Which of the old bench's draws or the new one's is nearer the kit's true spread was not settled here. The sizing uses the present bench throughout.

![delay against load](sizing-delay-load.png)

The nominal grid of 65, 73 and 81 units at drawn skews of -4, 0 and 4 gives this need at a skew of 0, every time set by ss_cold sample 22:

| units a bank | model asks for |
|---|---|
| 65 | 160 |
| 73 | 172 |
| 81 | 184 |

Eight more units raise the need by 12, so no count catches up with it, and the tool stops with `no bank count up to 308 covers every sample at any drawn skew from -16 to 16`. The closest miss that it names, 2 units asking for 62, lies on the model's plane far below the grid's counts and says nothing about the circuit. An earlier form of the model (commit 12ede41), which kept the latch part of each sample's deviation fixed instead of scaling it with the delay, asked for 224 units at a drawn skew of -5, set by ss_cold sample 11. Its log was lost with the machine that ran it. On the small spec that form gave 27 units, whose direct run asked for 34 (commit 1a2ac36, log also lost), 7 units short, which is why the tool scales the whole deviation.

## Why the count runs away

A disabled unit still loads its node, with its overlap capacitance and the depletion capacitance of its gate over the bulk. Up to the mid-supply crossing it adds about twice the delay that enabling it adds at tt and about five times at ss_cold, where the channel of an enabled unit forms late in the edge. Every unit of N is drawn on both nodes, so the element delay grows with N. The code width of a sample spreads by a fixed fraction of the element delay, and the spec's scaling puts the largest deviation at 4 sigma. Each added unit then raises the scaled need by about 4 sigma_rel d_off / s units, where d_off is the delay of one disabled unit, s the step of one enabled unit and sigma_rel the width sigma over the element delay. Where that ratio reaches 1, no count covers.

The figures below come from the grid runs of the two tdc16 runs above: d_off from the code-0 delays 16 units apart, s from the all-enabled delay at the grid's centre, sigma_rel from the characterisation at 16 units, each the mean of clock and data.

| corner | starting cells d_off ps | s ps | sigma_rel | need per unit | attempt 3 d_off ps | s ps | sigma_rel | need per unit |
|---|---|---|---|---|---|---|---|---|
| tt | 2.07 | 1.04 | 0.053 | 0.42 | 1.53 | 0.95 | 0.032 | 0.20 |
| ss_cold | 3.64 | 0.74 | 0.061 | 1.21 | 2.63 | 0.71 | 0.034 | 0.51 |
| ss_hot | 3.34 | 1.25 | 0.058 | 0.62 | 2.47 | 1.20 | 0.034 | 0.28 |
| ff_cold | 1.28 | 0.88 | 0.047 | 0.27 | 0.95 | 0.78 | 0.030 | 0.15 |
| ff_hot | 1.38 | 1.10 | 0.044 | 0.22 | 1.03 | 0.99 | 0.032 | 0.13 |
| sf_cold | 1.91 | 0.68 | 0.053 | 0.59 | 1.40 | 0.63 | 0.032 | 0.28 |
| sf_hot | 1.94 | 0.98 | 0.049 | 0.39 | 1.43 | 0.90 | 0.033 | 0.21 |
| fs_cold | 2.15 | 1.15 | 0.053 | 0.40 | 1.59 | 1.03 | 0.030 | 0.19 |
| fs_hot | 2.16 | 1.52 | 0.050 | 0.28 | 1.61 | 1.39 | 0.032 | 0.15 |

The grid of the starting cells lies at 65 to 81 units (centre 73) and that of attempt 3 at 49 to 65 units (centre 57). The need per unit of 1.21 at ss_cold is the runaway that the model shows. The energy with every unit enabled grows with N as well, by 2.6 fJ a stage for each unit at tt and 3.4 fJ at ff_cold with the starting unit. With the stage's other charge of about 32 fJ at tt and 40 fJ at ff_cold and 11 to 16 fJ a latch, 2 pJ over 16 stages allows about 32 units at tt and 20 at ff_cold, far below any covering count.

## Attempts

| attempt | cells | spec | result |
|---|---|---|---|
| 1 | starting cells of sizing/tdc16.tcl | spec/tdc16.spec | no count up to 308 (above) |
| 2 | latch devices enlarged, elements as started | small spec at tt and ss_hot, 8 samples | the width sigma fell by about a fifth at best; the best model count, 130 units, puts the energy at 4.23 to 5.61 pJ |
| 3 | both elements twice as wide (wn1 1.00, wp1 2.00, wn2 0.80, wp2 1.60, speed-up 0.60 um) and the latch at 1.20 / 1.00 um with L 0.26 um | spec/tdc16.spec | model 58 units at a drawn skew of -2, set by ss_cold sample 17, energy 3.95 to 7.55 pJ |

Attempt 2 ran the tool of commit 7b298c2 in four clean clones whose sizing/tdc16.tcl differed only in the latch's wn, wp and L, on the small spec with its corners set to tt and ss_hot (`tclsh cusvern/cusvern.tcl size FILE --workers 2 --sizing FILE --out FOLDER`, 2 workers each, about 5 minutes each up to the first model, 27 minutes for the third size's three grids). The element part of the sigma is that of the elements' crossing skew, and the latch part that of the width minus that skew.

| latch wn / wp / L um | width sigma tt ps | ss_hot ps | element part tt ps | latch part tt ps | element delay tt ps | model |
|---|---|---|---|---|---|---|
| 0.60 / 0.50 / 0.13 (starting) | 7.64 | 13.35 | 2.94 | 5.53 | 106 | asks for 165 units at 70, no count up to 296 |
| 1.20 / 1.00 / 0.13 | 6.59 | 11.40 | 3.44 | 4.08 | 118 | asks for 122 units at 59, no count up to 252 |
| 1.20 / 1.00 / 0.26 | 6.05 | 10.40 | 4.00 | 2.84 | 133 | 130 units at a drawn skew of -7 after three grids, energy 5.61 pJ at tt and 4.23 pJ at ss_hot |
| 2.40 / 2.00 / 0.26 | 6.33 | 11.04 | 5.90 | 1.94 | 173 | asks for 131 units at 50, no count up to 216 |

The larger latch lowers its own offset but loads both line nodes, so the elements slow down and their share of the spread grows. The third size, with the least width sigma, went into attempt 3 together with wider elements.

In attempt 3 the unit moved to 0.40 x 0.32 um (weakest step 0.623 ps at sf_cold), the width sigma fell to 2.98 ps at tt and 5.14 ps at ss_cold, and the model grids asked:

| units a bank | drawn skew | model asks for |
|---|---|---|
| 22, 30, 38 | 0 | 41, 48, 54 (ss_cold sample 0) |
| 49, 57, 65 | -2 | 56, 58, 60 (ss_cold sample 17) |

Its model energy of one conversion at 58 units was 5.44 pJ at tt, 3.95 and 4.13 pJ at ss, 7.16 and 7.55 pJ at ff, 5.28 and 5.54 pJ at sf and 5.51 and 5.77 pJ at fs, so the tool stopped before the direct runs. Its direct runs were not made: at about 133 transients a sample they come to some 36000 transients for one count.

The energy limit and the 4-sigma coverage pull the unit and the elements in opposite directions. A unit whose disabled state loads its node much less than its enabled step, or a latch pair of lower offset that does not load the line, would lower both the need per unit and the count. Neither was tried here.

## Energy against a hand calculation

The energy deck of the tool was run at tt on the drawn cells of sizing/tdc16.tcl as committed with runs/unit.md (k2_l020: skewed elements, 16 units a bank of 0.30 x 0.20 um on the inner nodes, the sense-amplifier latch), by tests/stage.test, stage-energy-hand, and once by a short script outside the repository that calls cusvern::flow::energy. The stage drew 63.98 fJ over one rising and one falling edge at code 0 and 78.67 fJ with every unit of both banks enabled, and its latch 42.92 fJ.

The hand figure is the capacitance that the stage's supply charges over one cycle times VDD squared. Gate capacitance uses the oxide thickness of the kit's model cards, and an overlap of 0.45 fF/um a side and a drain capacitance of 1.2 fF/um width are taken for both device types.

| item | value |
|---|---|
| Cox, sg13_lv_nmos (tox 2.240 nm) / sg13_lv_pmos (1.970 nm) | 15.41 / 17.52 fF/um2 |
| gate capacitance per um of width at L 0.13 um, n / p | 2.91 / 3.16 fF |
| one enabled unit, Cox W L (1.2 - 0.45) / 1.2 + 2 x 0.45 fF/um x W | 0.85 fF |
| inner node of each element: first inverter's drains 1.80, second inverter's gates 5.64, 16 units 13.6 | 21.0 fF |
| CO: drains 2.16, next stage's first inverter 4.49, latch input 3.33 | 9.98 fF |
| DO, the same with the speed-up device's source and the next speed-up's gate | 11.2 fF |
| stage, 21.0 + 21.0 + 9.98 + 11.2 | 63.2 fF |
| stage energy, 63.2 fF x 1.44 V2 | 91.0 fJ |

The simulation lies at 0.86 of the hand figure. The hand figure counts every gate at its full oxide capacitance over the whole swing, which overstates it, so the agreement catches a factor of 2 or a swapped line state. stage-energy-hand fails when the simulated stage lies more than 35 % from 91.0 fJ or when every unit enabled does not cost more than code 0. On the cells with the bank on the output node (commit 41fba85 and before) the same comparison gave 73.05 fJ against 92.7 fJ.

## Not run

- The direct runs and both proving runs of tdc16, for the reason above. sizing/tdc16.tcl is not the tool's output, so the cells, the trim rows of signoff and the proving runs are not on a sized cell.
- The element sizes are not searched by the tool. It takes them from sizing/tdc16.tcl and picks only the unit, the drawn skew and the count. It does not hold the pulse widening at or above zero either (case DR-11).
- Every run used the schematic netlists. The extracted stage cell has not been through the stage bench.
