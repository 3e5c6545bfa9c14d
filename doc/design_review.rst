Design review table
===================

The plan of Cusvern and tdc16 was reviewed three times before and during the work, and "Design review of the first plan" lists the cases found, DR-1 to DR-18, with the fix that the plan carries for each. This table gives, for every case, the failing case in a line, its severity, the fix, and the test or run in this repository that covers it. A part that is not built yet is named with the pending row that stands for it in signoff/pending. A case that a simulation here has shown and that is not fixed yet has a ``case:`` row there.

Severity is high where the case gives wrong codes, a wrong figure or a crash on a sound design, and medium where it breaks a budget or a check that can be rebuilt without touching the circuit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-1
     - The calibration trims out the planted latch fault, so the faults check fails on every run.
     - high
     - The latch_missized patch shifts its latch by more than its stage's reach at tt plus half an LSB, from the committed sizing, and a latch bench records the shift.
     - Not built yet: ``build:fault-latch_missized``, which needs the calibration. The latch offset of the sense-amplifier latch of commit 995da83 without mismatch, at every corner, is recorded from the latch bench in runs/latch-offset.md (27.6 ps at tt).
   * - DR-2
     - Trim coverage is sized on 30 single-stage draws with one latch and no wiring load.
     - high
     - The stage bench holds the latches of its own and of the previous stage and reads the code width at their decisions. Deviations are scaled up to 4 sigma and N covers every scaled sample with a unit to spare.
     - Partly built, and not met for tdc16. The stage bench of the sizing tool (README, Stage bench) reads every sample's code width as the difference of the two latch thresholds, and tests/stage.test runs it at tt. tests/select.test covers the 4-sigma scaling (select-scale-*, no deviation shrinks), the count on synthetic tables (select-count-*, select-coverage-just-enough and -beyond for N and N - 1, select-coverage-negative-step for one negative step), the model and its settling (select-surface-*, select-moved-*, select-settle-*), and tests/flow.test the settled count over direct runs (flow-settled-*, flow-next-*). ``make prove-short`` runs both proving runs on the small spec in every CI run. runs/sizing.md records the sizing of the small spec at 44 units with both proving runs passed, and the tdc16 runs, in which no count covers within the energy limit: ``build:tdc16-sizing``. The extracted stage cell is not used by the stage bench yet: ``build:sizing-extracted``.
   * - DR-3
     - The signoff run does not fit two cores.
     - medium
     - Energy has its own bench, calibrations are counted, and the whole CI run must take at most 55 minutes on two cores.
     - Not built yet: ``build:bench-tdc`` and ``build:bench-energy``. The CI run holds the central cells, the trim bench, the short proving runs and the latch bench, which took 9 min 24 s alone on 2 cores (runs/latch-bench.md).
   * - DR-4
     - A calibration needs 70 to 85 decisions, not 40.
     - medium
     - Transition points come from latch decisions, decisions are counted by simulated length, and the print step is confirmed by a 1 ps run.
     - Not built yet: ``build:bench-tdc``.
   * - DR-5
     - A falling-edge speed-up narrows the data pulse until it is lost.
     - high
     - The data element speeds up its rising edge only, and its falling edge is never faster than a clock element's rising edge.
     - Partly built. Every data element of tdc_stage speeds up its rising output edge with a feed-forward nmos from VDD (XMDS, checked by tests/netlist.test and by signoff's lvs). The falling edge is case DR-11. The pulse bench is ``build:bench-pulse``.
   * - DR-6
     - Parallel read devices give a time of one over the count, so the column cannot give 17 codes.
     - high
     - Each active row adds one unit of delay, and the column carries its own trim bank.
     - Not built yet: ``build:column``.
   * - DR-7
     - The smallest-unit rule gives a large N and a half-width unit below the kit's minimum.
     - medium
     - The unit is at least 0.30 um wide with a step between 0.6 and 0.9 ps at the weakest corner. The whole sizing runs outside CI with a committed record.
     - Partly built. tests/sizing.test fails a sizing whose unit is under 0.30 um or whose half-width copy is under 0.15 um or off the grid, and signoff's faults check catches unit_half_width by spec:trim_step_min in every CI run. The sizing tool takes only candidates of at least 0.30 um on the kit's grid (tests/stage.test, stage-candidate-narrow), and of those the one with the greatest weakest step among the candidates that meet the unit rules of DR-19, DR-22 and DR-30, which replaced the window of 0.6 to 0.9 ps (tests/select.test, select-unit-*). ``prove`` prints its transients against the budget. runs/sizing.md records the small spec's unit and the tdc16 runs, whose count is not met (``build:tdc16-sizing``).
   * - DR-8
     - Line nodes cannot be probed on a patched layout, so the calibration crashes under a layout fault.
     - high
     - The 32 line nodes are labelled in the top cell.
     - Partly built. CI, CO, DI and DO are ports of tdc_stage, labelled on metal2 in its top cell, and signoff's lvs matches all 38 ports. The labels in the tdc16 top cell are ``build:tdc16-layout``.
   * - DR-9
     - A stage out of reach or a latch at balance ends the run without figures.
     - medium
     - A stage out of reach is clamped with a negative trim_margin_units, and a read near mid-supply counts as a decision either way.
     - Not built yet: ``build:bench-tdc``. The stage bench already reads Q by its sign against mid-supply.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-10
     - The enables have no stated polarity, so a user or model that reads 1 as on moves a stage by -3 steps for +3, and an energy deck with every line at VDD measures the lightest load.
     - high
     - The enables are active low, code 0 has every line at VDD, the energy deck ties every line to VSS, and a bench compares the model's code with the circuit's.
     - Stated in the port table of the README for tdc_stage. tests/stage.test (stage-direct-clock and stage-direct-data) drives TC[0] and then TD[0] to VSS at tt and finds the delay added, which matches the step that the fit predicts within 15 %. The energy deck, the model, the comparison bench and the calibration are ``build:bench-energy``, ``build:view-verilog``, ``build:bench-model`` and ``build:bench-tdc``.
   * - DR-11
     - A pulse that widens by less than one LSB a stage is read late by the later latches, while a row that asks only whether it reaches node 16 passes.
     - high
     - min_width_ps counts a pulse only if all 16 latches read as for a long pulse, and the sizing holds the data element's falling delay at or above the clock element's rising delay at every corner.
     - Shown and still open, ``case:DR-11-widen``. With the skewed elements on the inner node and the sense-amplifier latch the difference was 174 to 480 ps at every code and corner of the trim bench (runs/trim.md), which is not the rule of DR-25; the sizing tool now holds that rule with a 40 ps pulse, and a pulse that narrow dies at tt and ss_cold in the sizes screened (``case:widening-pulse``, runs/search.md). The figures that follow are those of the elements before. The fit run of the sizing tool measures the data element's falling delay against the clock element's rising delay at every corner, and each sample run does the same over mismatch (runs/characterisation.md). At the starting sizes the difference is negative at fs, -3.58 ps at fs_cold and -0.09 ps at fs_hot without mismatch, and positive at the other seven corners. The sizing tool reports the least widening over every code of its direct runs as a figure to read. The small spec's sizing of 15 units widens by about -17 ps (runs/sizing.md). The trim bench measures the same difference on the extracted stage at every code of both banks and every sign-off corner, and benches/trim_steps.tcl prints its least value as widen_min_ps with the code where it lies. In the run of commit 995da83, with the sense-amplifier latch, it is negative at tt, fast, fast_hot and fs, down to -30.41 ps at fs, each time at code 16 (runs/trim.md). ``make widen-check`` reads the figure at tt from a hand-written deck and agrees within 0.8 % (runs/widen-check.md). min_width_ps is ``build:bench-pulse``.
   * - DR-12
     - A NAND arbiter returns both outputs high when its clock falls, so Q is lost once START falls.
     - high
     - Q_k holds until the next rising edge of clock node k, and a latch bench reads two successive conversions after START has fallen.
     - Fixed by the arbiter latch (commit 2238987), whose capture stage takes the grant on the rising edge of clock node k+2 and holds Q until that node rises again. The latch bench (README, Latch bench, ``make latch-bench``, which ``make test`` runs) reads two successive conversions of codes 2 and 4 after START has fallen, with START falling before STOP in the first and after it in the second, on a line of five stages with two extra clock elements at every corner of the limits file, and every case held at all six corners (runs/latch-bench.md). runs/latch-hold.md (``make latch-hold``) shows the latch alone at tt holding Q after C and K fall with D high. Runs over mismatch and on the extracted cells are still ``build:bench-latch``.
   * - DR-13
     - One bank on the column's one node can set either the delay per count or the offset, and a bench that re-times START by corner hides it.
     - high
     - The column's bank scales the delay per count, a matched count-0 replica with its own bank sets the offset and derives START, and the bench never re-times START.
     - Not built yet: ``build:column``, whose row carries the rule.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-14
     - A set-reset stage behind the arbiter is cleared when the clock falls with data high, and a narrow STOP pulse inside START sets every bit.
     - high
     - The latch ignores its inputs from its decision until the next rising clock edge, for example a sense-amplifier stage followed by a set-reset latch.
     - Fixed with DR-12. The foot of the arbiter is off while K is high, and its second path is off once C or D has fallen, so the grant cannot pass to the other input on the trailing edges. The losing grant then shares its charge with the foot nodes and settles near half the supply. With the grant inverters' pmos at 0.13 um this turned Q of two latches over at sf (commit 5161773), and with them at 0.26 um long the inverter's output stays below 0.39 V there (README, Cells; runs/latch-bench.md). In the pulse conversion of the latch bench a STOP pulse one stage delay wider than the narrowest that is still high at every latch when its clock node k+2 rises gives code 3 after the pulse's end and after START's fall at all six corners (runs/latch-bench.md, DR-37). Near balance at ss_cold the capture can still follow the grant (``case:latch-capture-balance``).
   * - DR-15
     - Calibrations with whole conversions take 50 minutes on two cores before anything else.
     - medium
     - Decisions run on sub-decks replayed from recorded waveforms, within 10 whole-conversion equivalents a calibration.
     - Not built yet: ``build:bench-tdc``.
   * - DR-16
     - The column calibration needs about 31 whole conversions a corner.
     - medium
     - The column bench has 15 equivalents a corner and maps counts through the calibrated transition points.
     - Not built yet: ``build:bench-column``.
   * - DR-17
     - The pulse row needs calibrations that nothing budgets.
     - medium
     - The pulse bench calibrates with sub-decks within 8 equivalents beyond its calibration.
     - Not built yet: ``build:bench-pulse``.
   * - DR-18
     - A reset may draw a new mismatch sample, so a calibration trims one sample and reads another.
     - high
     - Codes are set by alter on the enable sources with no reset, and a test shows equal crossings at all 32 nodes across a reset.
     - Partly built. The stage bench of the sizing tool moves STOP by alter on its source and never resets, and tests/stage.test (stage-seeds) shows that two runs of one seed give the same figures and the next seed other figures. The test across a reset is ``build:bench-tdc``.

Reviews after the first sizing
------------------------------

The first sizing of tdc16 on the starting cells found no covering count, and the plan was reviewed again three times: after that sizing, on a third plan that switched every unit behind a pmos, and on the skewed elements that followed. Cases DR-19 to DR-30 came from these reviews. The figures below name their runs, and runs/unit.md records the element and unit sizes tried on the moved bank.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-19
     - A unit on the output node adds more delay disabled than enabled, so every drawn unit raises the 4-sigma need by more than it adds to the reach and no count covers.
     - high
     - The banks move to the inner node of each element, the unit unchanged, and the tool prints the need per drawn unit, 4 sigma_rel d_off / s, and refuses a unit where it reaches 0.5 at any corner.
     - Built. Both banks and the skew units sit on CM and DM in xschem/tdc_stage.sch, xschem/stage_banks.tcl and layout/tdc_stage.tcl, checked by tests/netlist.test (netlist-tdc_stage-banks, netlist-case-clock-units, netlist-case-data-units) and by signoff's lvs. The tool simulates every candidate added to the inner node and prints its need at every corner (README, Selection, step 1). tests/select.test covers a need just past 0.5 (select-unit-need-just-past), just under it (select-unit-need-just-under), the larger bank in both orders (select-needs-larger-bank) and a missing or garbled d_off (select-needs-missing-off, select-needs-garbled-off). On the chosen sizes the need is 0.14 to 0.28 over 30 samples at the nine corners, highest at ss_cold, against 1.21 on the output node (runs/unit.md). Whether a count now covers tdc16 is not known yet: ``build:tdc16-sizing``.
   * - DR-20
     - The latches take 0.85 pJ of the 2 pJ and remember their last decision.
     - high
     - A latch of at most 20 fJ a decision that sets every internal node of its sense stage while its clock is low.
     - Fixed at schematic level for the memory and the energy, with the arbiter latch of commit 2238987, whose grants are pulled to VDD and whose series nodes, foot node and second foot path's node are pulled to VSS while K and both inputs are low. The memory searches of ``make latch-bench`` (README, Latch bench) hold its threshold within 0.443 ps (slow) after a leading decision of 0 or 1 that ended 1 ns or 1 us before, and within 0.001 ps at the other five corners of the limits file, and a decision draws at most 23.00 fJ against the 25 fJ of DR-32 (runs/latch-memory.md). The earlier forms of the arbiter, with a foot in each pull-down, moved by up to 2.37 ps (runs/latch-share.md). tests/latch_memory.test holds both limits just inside and just past, the greatest and the spread in both orders, and missing or garbled figures and logs. ``make latch-extracted`` puts the extracted threshold at tt within 0.28 ps of the schematic's, inside 5 ps, with a memory of 0.239 ps, and the extracted latch draws 36.71 fJ a decision at tt, which weighs on the energy row after extraction (``tdc16:spec:energy``).
   * - DR-21
     - The widening rule at every code asks for a reach that no calibration uses.
     - medium
     - The rule is held on the data element alone at the codes that a calibration can choose (DR-25), and the trim bench still prints the least widening as a figure.
     - Built with DR-25: the sizing tool holds the data element's own widening for a pulse at the data codes up to the largest scaled covering code (README, Rules), not met on the search spec (``case:widening-pulse``), and the trim bench still prints widen_min_ps as a figure to read (runs/trim.md).
   * - DR-22
     - A unit behind a pmos switch keeps most of its step at half width, so the planted fault passes.
     - high
     - The unit stays the kit's nmos with source and drain on its enable line, on the inner node, and the tool simulates every candidate's half-width copy.
     - Built. The tool adds each candidate's half-width copy to the inner node and refuses a candidate whose copy steps above 90 % of step_min_ps (tests/select.test, select-unit-half-just-above and select-unit-half-just-below). On the chosen sizes the copy steps 0.369 ps at ff_cold against a drawn unit of 0.691 ps (runs/unit.md), and signoff's faults check catches unit_half_width by spec:trim_step_min in every CI run.
   * - DR-23
     - The energy bound enables both banks of a stage, which no code does.
     - medium
     - conversion_pj is the larger of every stage at +N and every stage at -N, and the lock's about text says so.
     - Built in the sizing tool, and the lock was copied again with the new about text. The line runs of ``size`` and ``prove`` (README, Rules) simulate every stage at +N and every stage at -N apart and bound one conversion by the larger, against energy_max_pj less the spec's energy_margin_pj (0.3 pJ in spec/tdc16.spec, so 1.7 pJ). tests/rules.test picks the larger state with unequal values in both orders (rules-bound-plus, rules-bound-minus), shows that the two states are not summed (rules-bound-not-summed), holds the budget just past and just inside (rules-bound-past, rules-bound-inside) and fails a missing or garbled energy (rules-bound-missing, rules-bound-garbled); tests/spec.test covers energy_margin_pj missing, garbled, negative, at and above energy_max_pj and just inside it. tests/stage.test, stage-line-hand, holds the stage energy at +16 at tt within 35 % of a hand calculation (64.01 fJ against 77.6 fJ, runs/search.md). The small spec's sizing of 15 units bounds one conversion at 1.559 pJ (ff_cold) and 1.762 pJ (ff_hot) with every stage at +15, against 1.70 and 1.91 pJ with both banks enabled (runs/sizing.md). The energy bench of signoff is ``build:bench-energy``.
   * - DR-24
     - A pmos in the charge path moves the largest step to sf at 1.08 V and 125 C and the least to fs at 1.32 V and -40 C, which the sizing does not run.
     - medium
     - No pmos lies in the charge path, and a crossing run on the drawn stage shows that ss and ff bound the step.
     - Built and run once on the chosen sizes with the ``unit`` command (runs/unit.md, spec/crossing_low.spec and spec/crossing_high.spec). Over every code of both banks of 16 units, sf at 1.08 V and 125 C steps 1.134 to 1.263 ps against 1.251 to 1.397 ps at ss there, and fs at 1.32 V and -40 C steps 0.725 to 0.854 ps against 0.666 to 0.781 ps at ff there, so ss and ff bound the step and no corner is added. The half-width copy at fs there steps 0.450 ps on the clock bank against 0.412 ps at ff.
   * - DR-25
     - Read at the covering code with separate edges, the widening check shows a false margin.
     - high
     - The data element's own widening for a pulse, at least the stage's code width plus one step, for every sample at every data code up to the largest scaled covering code.
     - Built in the sizing tool, and not met on the search spec. The widening runs of ``size`` (README, Rules) give every sample at every corner a STOP pulse of 40 ps, the pulse row's width, on its own seed, at every data code from 0 to the largest that a scaled sample needs, and the tool refuses a size whose data element widens less than the code width plus one step or lets the pulse die, naming sample, code and corner. tests/rules.test holds the rule just past and just inside (rules-widening-past, rules-widening-inside), fails a pulse that died in the driver or the element (rules-widening-died) and a garbled or missing figure (rules-widening-garbled-reached, rules-widening-garbled-width, rules-widening-missing), picks the codes and the least margin in both orders (rules-widening-codes, rules-widening-least), and checks the deck's pulse (rules-widen-deck-pulse). On the small spec's sizing the least margin is 89.37 ps at ff_cold, and a 40 ps pulse widens 3.7 ps less than the separate edges at the same sample (runs/search.md). At tt and ss_cold a 40 ps pulse dies in the driver or the data element of the sizes screened from the search, and a data element with a first inverter's nmos of 2.00 um passes it at tt but narrows it to 16.0 ps at ss_cold, so the rule is not met on the search spec (``case:widening-pulse``, runs/search.md).
   * - DR-26
     - The step of a switched unit grows along the bank, so a unit judged by one step can pass 3 ps at the end of its bank.
     - medium
     - No switch is used, and step 4 judges the least step at the first code of the weakest corner and the greatest at the last code of the covering count at the strongest corner.
     - Built. After the model the tool sweeps each bank alone over every code of the covering count at every corner and stops when either end leaves the step window (README, Selection, step 5). tests/select.test covers both picks in both orders of corners and banks (select-extremes-both-orders, select-extremes-data-first), just past and just inside the window (select-extremes-just-past, select-extremes-inside) and a garbled or missing sweep. On the inner node the step falls along the bank: on the chosen sizes from 0.781 to 0.666 ps over 16 units at ff_cold (runs/unit.md). On the small spec the sweep of 8 units gave 0.740 to 0.825 ps (runs/sizing.md).
   * - DR-27
     - Symmetric elements sized for the half-width fault overrun the energy budget.
     - high
     - Every element is skewed toward its converted edge, with only the first inverter's nmos and the second inverter's pmos wide.
     - Built in the starting sizes and searched by the tool over converted-edge and restoring widths apart (README, Element search; runs/search.md). At ff_cold the skewed element pair of sizing/tdc16.tcl (k2_l020 of runs/unit.md) draws 80.2 fJ a stage at code 0 and 90.5 fJ at code +16, both lines without the latch, against 105.9 and 116.3 fJ for symmetric elements with the same converted-edge devices (runs/unit/symmetric2.tcl), whose step is within 4 % of it (0.794 against 0.764 ps). Its converted edge takes 44.7 ps against 58.5 ps (fit intercepts at ff_cold). The tool's energy bound on the small spec's sizing of 15 units is 1.559 pJ at ff_cold and 1.762 pJ at ff_hot, within the 2 pJ limit and over the 1.7 pJ schematic budget at ff_hot, and on the search spec the sizes that found a unit need 38 units and 2.665 pJ or more (runs/search.md, ``tdc16:spec:energy``, ``build:tdc16-sizing``).
   * - DR-28
     - Skewed elements do not restore between back-to-back conversions.
     - high
     - The restoring devices are sized against the whole bank with its skew units, so that a conversion 5 ns after the last matches one after 1 us within 0.5 ps.
     - Built in the sizing tool. The line runs of ``size`` and ``prove`` (README, Rules) give the driver the low time that a 5 ns low time at the converter's input has left after 14 elements, and hold the code width of a conversion after that low time within 0.5 ps of one from the operating point, with both latch pins low for at least 1 ns, at every corner at +N and -N; the tool refuses the restoring devices of a size that misses it. tests/rules.test holds the change just past and just inside in both signs (rules-recovery-past-up, -past-down, -inside-up, -inside-down), the latch pins' low time (rules-recovery-reset-past, -reset-inside), a line that does not restore (rules-recovery-held, -not-held) and a missing or garbled figure (rules-recovery-log-missing, -log-garbled, rules-recovery-garbled), and reads a line run's log (rules-recovery-log). ``make recovery-pause`` compares the conversion from the operating point with one 1 us after the last in one transient: 33.7629 against 33.7626 ps, and 33.7612 ps in the line deck, at ss_cold at +15 with restoring devices of 0.80 and 0.30 um (runs/search.md). With the restoring devices of sizing/tdc16.tcl (0.50 and 0.20 um) the clock line at ss_cold at +15 keeps 296 ps of low time at the last stage but one, which fails, and the tool's list widens them. On the search spec the two sizes that reached the rule, at 38 units, failed it at ss_cold, and the small spec's sizing holds it at ff_cold and ff_hot with no change (runs/search.md).
   * - DR-29
     - The energy estimate leaves out the drawn skew, the speed-up and crowbar current.
     - high
     - The clock element is made slower by narrower converted-edge devices, and the energy bound runs on the drawn stage at +N and -N with its skew units, speed-up and latches.
     - Built in the sizing tool. The energy bound runs on the drawn stage with its skew units and speed-up, driven and loaded by stages at its own code and with the latches clocked by the real line nodes, over a whole cycle, so the crowbar current of the slow trailing edges is counted (README, Rules). The element search tries clock elements slowed by a narrower output pmos (README, Element search); tests/rules.test keeps the least energy among the sizes that pass in both orders (rules-pick-least) and none where none passes (rules-pick-none). On the search spec no size of three lists passes every rule (runs/search.md, ``build:tdc16-sizing``): the light sizes have no unit that passes the unit rules, and the sizes with one need 38 units, whose bound is 2.665 to 2.735 pJ at ff_cold.
   * - DR-30
     - The half-width copy sits 3.6 % under step_min_ps, and the wiring of extraction takes it past.
     - high
     - The copy must step at most 90 % of step_min_ps at the weakest corner, and the direct runs on the extracted stage check it again.
     - Built in the tool (tests/select.test, select-unit-half-just-above and -just-below). The chosen copy steps 0.369 ps at schematic level, and on the extracted cell the trim rows' faults check fails it at spec:trim_step_min (runs/trim.md). The direct runs on the extracted stage are ``build:sizing-extracted``. The trim bench's step figures against a finer time step are not checked yet.

Reviews after the element search
--------------------------------

The element search found no size whose count a latch of the sense-amplifier kind allowed, and the plan was reviewed after it and again on the arbiter that replaced that latch. Cases DR-31 to DR-37 came from these reviews. runs/latch-share.md records every arbiter and capture stage tried, with its share, energy and memory.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-31
     - The sense-amplifier latch's threshold is a slow race, so its offset spread sets a count that no energy budget holds.
     - high
     - A mutual-exclusion arbiter of two cross-coupled NAND gates makes the decision, and a capture stage clocked by clock node k+2 takes and holds it. The latch's share of the code-width sigma, with the capture stage in place, is at most 4.0 ps at ss_cold over 30 samples.
     - Built, and unmet by 0.08 ps: tdc_latch of commit 2238987 (README, Cells), with the stage bench, the line runs, the trim, hand-step and widen decks and the latch benches carrying the two extra clock elements and K on clock node k+2 (tests/netlist.test, netlist-tdc_latch-port-order; tests/flow.test, flow-without-mismatch-capture; tests/trim_steps.test, trim-deck-capture). `unit --samples --mismatch latch` over 30 samples gives a share of 2.17 ps at tt, 4.08 ps at ss_cold (29 samples, one sample's operating point failed) and 1.36 ps at ff_cold, and the elements' share beside it, run on commit 5161773, is 2.10, 4.13 and 1.29 ps (runs/latch-share.md, ``case:latch-share``). The latch of 5161773, without the long grant pmos and the reset of FX, gave 3.53 ps at ss_cold but failed the latch bench at sf. With the elements' share the present latch predicts about 19 units a bank where the lean latch predicted 29, and the small spec needs 11 units a bank on it against 15 (runs/sizing.md).
   * - DR-32
     - The latch draws more in the line runs than its own bench reads.
     - high
     - A decision, capture stage included, draws at most 25 fJ at every corner and at every input time of the stage bench and the line runs, START and STOP rising together included. The line runs print the latch's energy, and a test holds it.
     - Built. The memory searches of ``make latch-bench`` read the energy 200 ps either side, one LSB either side of the threshold and with START and STOP rising together, at the eleven corners of the spec and the limits file: at most 23.00 fJ (fast_hot, START and STOP together), while a decision at balance, read and not held, draws up to 32.77 fJ (runs/latch-memory.md). tests/latch_memory.test holds 25 fJ just inside and just past (energy-inside, energy-past, energy-together-inside, energy-together-past) and the greatest in both orders. The line runs count the two extra clock elements once and print the stage, latch and capture energies (tests/rules.test, rules-bound-capture-once, rules-bound-latch-decides, rules-bound-table), and tests/stage.test, stage-line-latch, runs the line deck at ff_hot on tests/cases/size/small.tcl and fails above 25 fJ (stage-latch-past-plus, stage-latch-past-minus, stage-latch-inside, stage-latch-garbled). In the line runs of the small sizing on this latch it draws 18.63 to 24.54 fJ (runs/sizing.md), where the latch of commit 5161773 drew 25.63 fJ at ff_hot with every stage at +8 of its own sizing (runs/latch-share.md). The extracted latch draws 36.71 fJ at tt, which weighs on the energy row after extraction (``tdc16:spec:energy``).
   * - DR-33
     - The widening rule of a stretch row stops every size.
     - medium
     - The widening is a printed figure and never stops a size.
     - Not built yet: the element search on the arbiter latch, which changes the rule and its tests (``case:widening-pulse``).
   * - DR-34
     - The search spec leaves out the corner of the greatest energy.
     - medium
     - The search spec adds ff at 125 C.
     - Not built yet: the element search on the arbiter latch (``build:tdc16-sizing``).
   * - DR-35
     - A local delay before the capture stage cannot cover the arbiter's resolution at ss cold.
     - high
     - The capture stage is clocked by clock node k+2, two extra clock elements clock the last two captures, and the spread is measured with the capture stage in place.
     - Built. ``make latch-resolution`` (README, Benches) puts the capture edge 195.0 ps after the clock edge at ss_cold, 122.3 ps at tt and 88.6 ps at ff_hot. An input 10 ps from the threshold settles 21 to 49 ps before it at all three corners, while inputs 1 and 0.1 ps from it settle after it, up to 1.56 ns after the clock edge at ss_cold, because the second foot path keeps the arbiter deciding while C and D are high and the capture stage follows the grant. The threshold lies within 0.002 ps of the free arbiter's balance at every corner, and the free arbiter regenerates with a time constant of 219 to 365 ps at ss_cold (runs/latch-resolution.md). tests/latch_resolution.test holds the settling just inside and just past, the worst input in both orders and missing or garbled figures. Near balance at ss_cold the threshold read after START falls lies 0.57 and 0.75 ps from the one read before on two seeds, and 0.00 ps at tt (``case:latch-capture-balance``, runs/latch-share.md).
   * - DR-36
     - No width of the latch's input device catches the latch fault.
     - high
     - The patch lengthens the data-side input nmos, with the length derived from the committed reach in its first lines, and the latch bench records the shift.
     - Partly built. tests/faults/latch_missized.patch lengthens MB3 to 0.72 um in the schematic and the layout, from a reach of 14.24 ps at tt plus half an LSB and a fifth more, 23.09 ps, against shifts of -24.63 and -25.33 ps at 0.715 and 0.725 um (runs/latch-resolution.md). The patched copy passes drc and lvs, and the memory searches at tt move the threshold by -20.18 ps at the latch's pins (runs/latch-memory.md). The [[fault]] entry waits for the calibration (``build:fault-latch_missized``), and the patch changes the one latch cell until tdc16 gives one latch a cell of its own.
   * - DR-37
     - The pulse figures leave out the capture delay.
     - medium
     - The tool prints the narrowest pulse that is still high at the latch when clock node k+2 rises, and the latch bench's narrow STOP pulse is set from it with a margin.
     - Partly built. The latch bench computes, for every latch of data first in its pulse conversion, the least source pulse still high at data node k when clock node k+2 rises, runs the pulse one stage delay wider than the narrowest, and fails a pulse that ends before a capture edge (tests/latch.test, latch-slack-*, latch-width-*, latch-narrowest-*). The narrowest lies below zero at every corner, because the data line's slow trailing edges keep even a short pulse high until the capture (runs/latch-bench.md). The figure in the sizing tool is the element search's (``case:widening-pulse``).
