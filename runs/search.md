# Element search

This record holds the element search of the sizing tool (README, Element search) on the short search spec, tests/cases/search/search.spec: the tdc16 ranges and limits with energy_margin_pj 0.3, tt, ss at -40 C and ff at -40 C, 8 samples at each (seeds 1 to 8). It also holds the runs that chose the tool's list and checked the new rules. No size of three lists passed every rule, so no sizing was chosen. The best figures are under "Result".

Every run used the schematic netlists of tdc_stage and tdc_latch built by the tool from each size, with the lean latch of sizing/tdc16.tcl. The runs were made in the working tree of commit b5a0f0e before it was committed, on 8 cores with other runs beside them, pinned with taskset as given.

## Runs

| run | command | workers | stage-bench transients | wall time | result |
|---|---|---|---|---|---|
| attempt 1, the tool's list | `taskset -c 2-7 tclsh cusvern/cusvern.tcl size tests/cases/search/search.spec --workers 6 --out build/search/attempt1 --sizing build/search/attempt1.tcl`, then the same with `--resume --workers 4` | 6, then 4 | 3744 | 3401 s, then 201 s | every size stopped at the unit rules |
| attempt 2, tests/cases/search/attempt2.spec | `taskset -c 2-7 tclsh cusvern/cusvern.tcl size tests/cases/search/attempt2.spec --workers 4 --out build/search/attempt2 --sizing build/search/attempt2.tcl`, then the same with `--resume` | 4 | 2268 | 3219 s for the second | every size stopped at the unit rules |
| attempt 3, tests/cases/search/attempt3.spec | `taskset -c 0-7 tclsh cusvern/cusvern.tcl size tests/cases/search/attempt3.spec --workers 3 --out build/search/attempt3 --sizing build/search/attempt3.tcl --over-energy`, ended after the line runs of k3_narrow; then the same with `--workers 7 --resume` and without `--over-energy`, and once more to print the tables with the held lines marked | 3, then 7 | 2214 | 1270 s for the second, 15 s for the third | both sizes stopped at the recovery |
| small spec on the new rules | `taskset -c 0,1 tclsh cusvern/cusvern.tcl size tests/cases/size/small.spec --workers 2 --out build/size/small_rules --sizing tests/cases/size/small.tcl`, then the same with `--resume` | 2 | 1944 | 1824 s for the second | 15 units at a drawn skew of +2, wrote tests/cases/size/small.tcl |
| small spec, proving | `CUSVERN_WORKERS=2 taskset -c 0,1 make prove-short`, with tests/cases/size/small.tcl as the run above wrote it | 2 | 736 | 643 s | proven |
| recovery after a pause | `CUSVERN_WORKERS=2 taskset -c 0,1 make recovery-pause SIZING=tests/cases/search/restore80.tcl`: the sizes of small.tcl (15 units, a drawn skew of +2) with restoring devices of 0.80 and 0.30 um | 2 | 2 decks | 34 s | within 0.002 ps |

The first invocation of attempt 1 lost six sample runs of restore80 while they ran, ended by a pkill whose pattern was meant for one deck written outside the tool and matched every ngspice run, and the tool stopped that size with "6 of 24 runs failed" and went on to the next; commit 68408ae makes such a failure end the whole search instead. The run was resumed, which kept every finished run and simulated the lost ones and the rest of restore80, so the figures of attempt 1 come from the resumed run. The first invocations of attempt 2 and of the small spec lost runs in the same way and were resumed at once. The transient counts are those that the runs printed.

## Attempt 1: the tool's list

The tool's list (cusvern/spec.tcl) starts from the starting sizes of sizing/tdc16.tcl (k2_l020 of runs/unit.md: first inverter's nmos 1.00 um, second inverter's pmos 1.60 um, restoring devices 0.50 and 0.20 um, speed-up 0.30 um, unit 0.30 x 0.20 um) and widens the restoring devices, which the line runs below showed to be needed at ss_cold.

| size | sizes over the starting ones | need per drawn unit of 0.30 x 0.20 um at ss_cold | half-width copy of 0.30 x 0.26 um at ff_cold, ps | stopped by |
|---|---|---|---|---|
| start | none | 0.580 | 0.509 | the unit rules |
| restore65 | restoring devices 0.65 and 0.25 um | 0.549 | 0.512 | the unit rules |
| restore80 | restoring devices 0.80 and 0.30 um | 0.558 | 0.517 | the unit rules |
| slow_clock | restore80 with the clock element's output pmos at 1.20 um | 0.548 | 0.521 | the unit rules |
| speedup15 | restore80 with a speed-up of 0.15 um | 0.535 | 0.519 | the unit rules |

No candidate unit passed the unit rules of the README (Selection, step 1) at any size. Units of 0.20 um and shorter need 0.5 or more per drawn unit at ss_cold, and units of 0.26 um and longer step their half-width copy above 0.45 ps at ff_cold. 0.40 x 0.20 um fails both. For the starting sizes, the code width over the 8 samples has a sigma of 9.52 ps at ss_cold, 4.35 ps at tt and 2.44 ps at ff_cold, against 5.05, 2.73 and 1.69 ps over 30 samples with the sense-amplifier latch (runs/unit.md). The lean latch spreads more, most at ss_cold (runs/latch-share.md), and the need grows with that sigma over the element delay. So the count, energy, recovery and widening of these sizes were not reached.

## Attempt 2: a stronger first inverter and narrower output devices

Attempt 1 showed that the half-width copy of the 0.26 um unit needs a stronger pull-down of the inner node, and that the need of the 0.20 um unit falls as the element slows, because the code-width sigma at ss_cold is mostly the latches' and does not grow with the element delay. tests/cases/search/attempt2.spec therefore lists first inverters' nmos of 1.20 um with narrower output pmos devices, which slow the element and save charge, and restoring devices of 0.65 to 0.70 and 0.25 to 0.30 um, which the line runs below put at a bound of about 1.71 to 1.77 pJ at ff_cold with 16 units.

| size | sizes over the starting ones | need per drawn unit of 0.30 x 0.20 um at ss_cold | half-width copy of 0.30 x 0.26 um at ff_cold, ps | stopped by |
|---|---|---|---|---|
| lean_r70 | first inverter's nmos 1.20 um, output pmos 1.00 (clock) and 1.20 um (data), unit 0.26 um, restoring devices 0.70 and 0.30 um | 0.541 | 0.463 | the unit rules |
| lean_split | first inverter's nmos 1.20 um, output pmos 0.90 and 1.00 um, unit 0.26 um, restoring devices 0.65 and 0.25 um (clock) and 0.70 and 0.30 um (data), speed-up 0.15 um | 0.513 | 0.478 | the unit rules |
| lean_slow | first inverter's nmos 1.20 um, output pmos 0.90 and 1.20 um, unit 0.26 um, restoring devices 0.70 and 0.30 um | 0.541 | 0.462 | the unit rules |

The half-width copy of the 0.26 um unit fell by 9 % for 20 % more width in the first inverter, less than in proportion, and the need of the 0.20 um unit by 7 to 12 %, so every size still had no unit. The sigma of the code width at ss_cold stayed at 9.3 to 9.6 ps.

## Attempt 3: the first inverter of k3_l026

tests/cases/search/attempt3.spec takes the first inverter's nmos of k3_l026 in runs/unit.md, 1.50 um, whose 0.26 um unit passed the unit rules there, with output pmos devices of 1.00 to 1.20 um, a speed-up of 0.15 um and two sets of restoring devices. It was started with `--over-energy`, so that a size over the energy bound would go on to its direct runs and widening runs. At the model's count of 38 units the direct runs would have cost about 900 transients each, most of them at ss_cold, so the run was ended after the line runs of the first size and run again without `--over-energy`, with `--resume` keeping every finished run.

| size | sizes over the starting ones | unit, weakest step / half-width copy, need | count and skew of the model | energy bound, pJ, tt / ss_cold / ff_cold | stopped by |
|---|---|---|---|---|---|
| k3_narrow | first inverter's nmos 1.50 um, output pmos 1.00 (clock) and 1.20 um (data), unit 0.26 um, speed-up 0.15 um, restoring devices 0.80 and 0.30 um | 0.30 x 0.26 um, 0.714 / 0.386 ps, 0.376 | 38 units at -4 | 2.182 / 1.422 / 2.735 | the recovery at ss_cold: the clock line keeps 228 ps of low time at the last stage but one at +38 and the data line -424 ps at -38, so neither line restores |
| k3_restore | first inverter's nmos 1.50 um, output pmos 1.00 um, unit 0.26 um, speed-up 0.15 um, restoring devices 0.90 and 0.35 um | 0.30 x 0.26 um, 0.742 / 0.398 ps, 0.372 | 38 units at -1 | 2.091 / 1.530 / 2.665 | the recovery at ss_cold: the last stage's clock node is low for 560 ps before the next conversion at +38 and its data node for 305 ps at -38, and the code width moves by -2.374 and +12.714 ps |

Both sizes found a unit, and the model asked for 38 units, set by ss_cold sample 2. The code width at ss_cold has a sigma of 8.7 and 9.0 ps over the 8 samples, so the scaled corrections reach about 35 ps there against steps of 1.1 to 1.2 ps, while at tt and ff_cold the bank is far longer than needed. At 38 units both banks of a stage load their inner nodes with two and a half times the units of the small spec, so the trailing edges at ss_cold shorten the low time by 240 to 390 ps an element, and the energy at ff_cold is 2.67 to 2.74 pJ, over the 1.7 pJ of the schematic budget and the 2 pJ of the limit. The energy bound would have stopped both sizes had the recovery not stopped them first. The bank sweeps gave steps of 0.606 to 1.165 ps and 0.649 to 1.139 ps, inside the window.

## Result

No size of the three lists passed every rule of the sizing on the search spec, so the search chose no sizes, wrote no sizing file, and tdc16 is not sized (`build:tdc16-sizing` in signoff/pending).

| attempt | sizes | what stopped them | best figure |
|---|---|---|---|
| 1, the tool's list | 5, first inverter's nmos 1.00 um | the unit rules: the 0.20 um unit needs 0.535 to 0.580 per drawn unit at ss_cold, the 0.26 um unit's half-width copy steps 0.509 to 0.521 ps at ff_cold | need 0.535 (speedup15) against 0.5 |
| 2 | 3, first inverter's nmos 1.20 um, narrower output pmos | the unit rules: 0.513 to 0.541 and 0.462 to 0.478 ps | need 0.513 (lean_split) against 0.5; half-width copy 0.462 ps (lean_slow) against 0.45 ps |
| 3 | 2, first inverter's nmos 1.50 um | the recovery at ss_cold at 38 units, and the energy bound (2.67 to 2.74 pJ at ff_cold) | energy bound 2.665 pJ (k3_restore) against 1.7 pJ |

No size reached the direct runs, so none has a count from a direct run, a least widening or a recovery at its settled count. The sizes with a unit need 38 units at the model, set by the code-width spread at ss_cold, and at that count neither the recovery nor the energy bound can be met; the sizes light enough for the energy bound have no unit that passes both the need at ss_cold and the half-width copy at ff_cold. The spread at ss_cold comes mostly from the latches: the lean latch's share of the code-width sigma is 7.78 ps at ss_cold against 4.52 ps for the sense-amplifier latch before it (runs/latch-share.md, lean A against the latch that record calls present), and the elements' share is 3.63 ps. A latch with less offset spread at ss_cold, within the 20 fJ of DR-20, is the next step that this record points to, and no list of element sizes alone was found to close the rules.

## Line runs that chose the tool's list

A short script outside the repository called cusvern::flow::per_corner with the line deck of the tool at tt, ss_cold and ff_cold on copies of sizing files with the sizes below edited in. The first five rows have the sizes of tests/cases/size/small.tcl (the starting sizes, 15 units, a drawn skew of +2) with the restoring devices named; the others have 16 units and no skew units. The figures are the low time left at the input of the last stage but one and at the clock node of the last stage with every stage at +N at ss_cold, the change of the code width there, and the energy bound at ff_cold.

| sizes | ss_cold, every stage at +N: low time at the last stage but one / at the last stage's clock node, ps | code width change at ss_cold, +N, ps | energy bound at ff_cold, pJ |
|---|---|---|---|
| small.tcl: the starting sizes, 15 units | 296 (held) / 281 | -3.237 | 1.559 |
| the same with restoring devices of 0.80 and 0.30 um | 2190 / 1855 | -0.0001 | 1.738 |
| the same with restoring devices of 1.00 and 0.30 um | 2654 / 2385 | 0.000 | 1.775 |
| the same with restoring devices of 0.80 and 0.40 um | 2647 / 2364 | 0.000 | 1.764 |
| the same with restoring devices of 1.00 and 0.40 um | 3115 / 2897 | 0.000 | 1.800 |
| first inverter's nmos 1.50 um, output pmos 2.40 um, unit 0.26 um, restoring devices 0.80 and 0.30 um, 16 units | 817 / 303 | -1.502 | 2.057 |
| the same with restoring devices 0.65 and 0.25 um | -181 (held) / 294 | -1.330 | 2.018 |
| first inverter's nmos 1.15 um, output pmos 1.20 um, unit 0.26 um, restoring devices 0.80 and 0.30 um, 16 units | 2161 / 1815 | 0.000 | 1.799 |
| first inverter's nmos 1.20 um, output pmos 0.90 (clock) and 1.00 um (data), unit 0.26 um, restoring devices 0.65 and 0.25 um, speed-up 0.15 um, 16 units | 1622 / 1199 | 0.000 | 1.713 |
| the sizes of lean_r70 (attempt 2), 16 units | 1965 / 1588 | 0.000 | 1.768 |
| first inverter's nmos 1.50 um, output pmos 1.00 (clock) and 1.20 um (data), unit 0.26 um, restoring devices 0.80 and 0.30 um, speed-up 0.15 um, 16 units (k3_narrow of attempt 3) | 1979 / 1603 | 0.000 | 1.833 |
| the same with output pmos 1.00 um on both, restoring devices 0.90 and 0.35 um (k3_restore of attempt 3) | 2533 / 2226 | 0.000 | 1.847 |

With the restoring devices of the starting sizes the clock line at ss_cold cannot restore: each element shortens its low time by 335 ps, so 14 elements leave 296 ps of the 5 ns, less than the two elements of the deck need, and the code width of the second conversion moves by 3.2 ps. Restoring devices of 0.80 and 0.30 um restore it with 1.9 ns to spare at the last stage, but add 11 fJ a stage at ff_cold, 0.18 pJ a conversion. The state -N draws up to 3 fJ a stage less than +N in these rows, and up to 2.3 fJ more at ss_cold for the wider first inverters.

## Checks against a second simulation or a hand calculation

Recovery. `make recovery-pause` runs benches/recovery_pause.tcl, on the sizes of tests/cases/search/restore80.tcl (15 units, a drawn skew of +2) at ss_cold with every stage at +15, a conversion from the operating point and another 1 us after the first has ended, in one transient whose step may grow to 1 ns between the conversions and is held to 2 ps over 700 ps after each START edge. The code width at the crossings is 33.7629 ps from the operating point and 33.7626 ps after the pause, and the tool's line deck reads 33.7612 ps for its conversion from the operating point. So the line deck's first conversion stands for one after a pause of 1 us. An earlier form of the deck without the source that sets the time points, so with the step free to grow to 1 ns over the conversions too, put both conversions 5.8 ps off, at 39.53 ps, so the time points over the edges are needed.

Energy bound. tests/stage.test, stage-line-hand, runs the line deck at tt on the cells of sizing/tdc16.tcl (16 units a bank, no skew units) and holds the stage's energy at +16 within 35 % of a hand figure. The hand figure takes the capacitances of runs/sizing.md, section "Energy against a hand calculation", with the lean latch: the clock inner node with its 16 enabled units, 21.0 fF; the data inner node with 16 disabled units at the overlap of 0.27 fF each, 11.8 fF; the clock output node with the next stage's first inverter and the latch's clock input (five reset pmos and the two tail halves, 4.1 fF), 10.8 fF; the data output node with the speed-up devices and the latch's data input (2.4 fF), 10.3 fF. 53.9 fF times 1.2 V squared is 77.6 fJ, and the simulation gives 64.01 fJ at +16 and 63.23 fJ at -16, with 10.24 and 11.00 fJ in the latch. The ratio of 0.82 lies near that of the earlier energy deck (0.86), and the comparison catches a factor of 2 or a run that counts two cycles or one edge.

Widening. On the small spec's sizing, sample 1 (seed 2) at ff_cold, the widening run gives a 40 ps STOP pulse 119.13 ps wide at the input of the stage under test and 215.74 ps at its output at data code 0, a widening of 96.61 ps. The same sample's direct run, whose edges come from long pulses, gives a falling delay of 135.23 ps and a rising delay of 34.86 ps at code 0, a difference of 100.37 ps, and 97.83 against 101.60 ps at code 1 and 102.86 against 106.60 ps at code 5. The pulse widens 3.7 ps less than the separate edges say, which is the effect that DR-25 names, and the two agree within 4 %, which catches a factor of 2 or a swapped edge.

## The 40 ps pulse

A short script outside the repository ran the widening deck on the restore80 sizes at 15 units and a drawn skew of +2 (sample 1 at each corner, data codes 0 to 2) with STOP pulses of 40 to 100 ps at mid-supply. A pulse of 40 ps died in the data element under test at tt and in the driver at ss_cold, and reached the output at ff_cold; 50 and 60 ps pulses died at tt or ss_cold as well, and an 80 ps pulse reached the output at all three corners, widened by 93.4 ps at tt, 152.4 ps at ss_cold and 60.6 ps at ff_cold at code 0. A data element with a first inverter's nmos of 2.00 um, an output pmos of 2.40 um and a speed-up of 1.00 um passed the 40 ps pulse at tt and ff_cold but narrowed it at ss_cold, from 152.7 ps at its input to 16.0 ps at its output at data code 2. At the sizes of the search the data element's converted edge takes longer than 40 ps at tt and ss_cold, so the inner node does not fall far enough within the pulse. The widening rule, which the tool holds with the pulse row's 40 ps, is not met at tt and ss_cold by any size of these runs (`case:widening-pulse` in signoff/pending).

## Small spec on the new rules

tests/cases/size/small.spec now names the starting sizes as its only element size and holds back no energy margin. `size` sized it again with the line runs and the widening runs. The count and the skew are those of the earlier sizing, 15 units at a drawn skew of +2 (runs/sizing.md), and tests/cases/size/small.tcl changed only in its header.

| figure | ff_cold | ff_hot |
|---|---|---|
| energy bound, every stage at +15, pJ | 1.559 | 1.762 |
| the stage and its latch at +15 / -15, fJ | 97.42 / 94.55 | 110.11 / 109.45 |
| low time at the clock node of the last stage before the next conversion, ps | 2915 | 2619 |
| code width change after the shortest low time, ps | 0.000 | 0.000 |
| least widening margin of a 40 ps pulse, ps, over data codes 0 to 11 | 89.37 (sample 1, code 0) | |

The proving runs of this sizing, with the line runs that `prove` now adds:

| run | ff_cold | ff_hot | result |
|---|---|---|---|
| independent, seeds 9 to 16, whole reach of 15 units | least margin 3 units, sample 0 (seed 9), 2.17 ps inside | least margin 4 units | every sample inside |
| one unit fewer, seeds 1 to 8, 14 units | samples 4 (seed 5) and 7 (seed 8) uncovered | least margin 2 units | 2 uncovered |
| line runs, 15 units | bound 1.559 pJ, recovery change 0.000 ps | bound 1.762 pJ, recovery change 0.000 ps | within 2 pJ and 0.5 ps |

The run printed a budget of 2 transients beside its 736, because the energy budget had taken the name of the transient budget in `prove`; commit b5a0f0e mends it, and the budget is 3 x 2 corners x 8 samples x (2 x 15 + 8) = 1824 transients.

## Not run

The whole tdc16 sizing with the element search was not run, because no size passed on the search spec. The line runs and the widening runs run on the schematic netlists, not on the extracted stage cell (`build:sizing-extracted`). The recovery holds the code width at the crossings, and the latch's part of it only through the 1 ns of reset that the latch bench showed to be enough; no latch threshold was searched after the shortest low time. The widening of stage 1, which sees the 40 ps pulse itself, is not simulated.
