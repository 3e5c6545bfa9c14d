# Cusvern

Cusvern sizes vernier time-to-digital converters on IHP SG13G2 1.2 V devices. A converter has two delay lines of non-inverting elements, a slower clock line and a faster data line, and one latch per stage. The inner node of every element, the output of its first inverter, carries a bank of identical MOS trim units, so that under worst-case mismatch each stage can be trimmed to the target resolution. The tool is written in Tcl, drives ngspice with the kit's models and writes the device sizes that the schematics and layouts are generated from.

The design that proves the tool is tdc16, a 16-stage converter with a 10 ps LSB. Its central cells are drawn and signed off today. The sizing tool searches a list of element sizes, characterises the stage of each over corners and mismatch, picks the trim unit, the drawn skew and the count N, simulates the sizing directly, holds it to an energy bound over the two one-bank states, to the recovery between conversions and to the widening of a narrow pulse, keeps the size of least energy and proves it by two runs of its own. The banks now sit on the inner node of each element. tdc16 has not been sized on them yet: on a short search spec no size of three lists passed every rule (runs/search.md), so sizing/tdc16.tcl holds starting sizes chosen from the unit record (runs/unit.md), while the short spec that CI proves is sized by the tool (runs/sizing.md, runs/search.md). The calibration routine and the whole converter follow.

## Set-up

```
make        # the central cells from sizing/tdc16.tcl, then the whole sizing of spec/tdc16.spec
make test   # unit tests, the short proving runs, the latch bench, every netlist and layout from source, then signoff run signoff/tdc16.toml
```

`make` runs the whole sizing of spec/tdc16.spec, 9 corners of 30 mismatch samples, for each of the five element sizes of the tool's list in turn. It has not been run on the cells with the bank on the inner node; on the search spec of 3 corners and 8 samples every size of that list stopped at the unit rules after its characterisation, about 11 minutes each on 6 workers (runs/search.md, attempt 1). With the bank on the output node it stopped with an error after the nominal model, about half an hour on 4 workers, because no count covered every scaled sample (runs/sizing.md). A sizing that goes on to the direct runs takes hours and writes sizing/tdc16.tcl. `make test` fails when the unit tests, the short proving runs, the latch bench or the sign-off fail, and prints signoff/pending at the end.

| target | does |
|---|---|
| netlist | xschem netlists in build/netlist |
| layout | GDS in build/gds, with Magic's own DRC count in each log |
| netlist SIZING=FILE NETLIST_DIR=FOLDER | the netlists of another sizing file into another folder |
| size | `tclsh cusvern/cusvern.tcl size spec/tdc16.spec`: the whole sizing with the element search over the tool's list, runs in build/size/tdc16, writes sizing/tdc16.tcl and sizing/tdc16.coverage.csv where a size passes |
| size-check | the same with `--check`: reads the spec and prints its corners and the element sizes to search, simulates nothing |
| search | `tclsh cusvern/cusvern.tcl size tests/cases/search/search.spec`: the element search on the short search spec (tt, ss_cold, ff_cold, 8 samples), runs in build/search/search, writes build/search/search.tcl where a size passes; not run by `make test` (runs/search.md) |
| recovery-pause | benches/recovery_pause.tcl on the sizing file that SIZING names: with every stage at +N at ss_cold of the search spec, a conversion 1 us after the last against one from the operating point in one transient, and against the tool's line deck, within 0.1 ps, for runs/search.md |
| prove | `tclsh cusvern/cusvern.tcl prove spec/tdc16.spec`: the two proving runs of sizing/tdc16.tcl, in build/prove/tdc16 |
| prove-short | the two proving runs of tests/cases/size/small.tcl on tests/cases/size/small.spec, in build/prove/small; `make test` runs it |
| signoff | `signoff run signoff/tdc16.toml` |
| trim-plot | build/plots/trim_skew.png and build/plots/trim_skew.svg, the stage skew against code at every corner of signoff/tdc16.limits.toml with the lsb_ps of spec/tdc16.spec, from the trim tables of the last sign-off run (see Benches) |
| hand-step | the delay slope on the clock element's inner node and the unit threshold for the hand check in runs/hand-step.md |
| latch-hold | Q of tdc_latch alone at tt, with K 130 ps behind C: after C and K fall with D high, after a data pulse that ends after K rises and after one that ends before it, for runs/latch-hold.md |
| widen-check | the widening of one stage at tt and code 16 from benches/widen_check.sp, held within 10 % of widen_min_ps in the last sign-off run's trim post.log, for runs/widen-check.md |
| latch-bench | the latch bench at every corner of signoff/tdc16.limits.toml, in build/latch_bench, then the memory and energy searches, in build/latch_bench/memory; `make test` runs it |
| latch-bench LATCH_NETLIST=FILE LATCH_RUNS=FOLDER | the same with another latch netlist, into another folder |
| latch-extracted | the latch extracted by `signoff extract` into build/latch_extracted, and the memory searches at tt on it, beside the schematic stage, for runs/latch-memory.md; it prints the thresholds and fails when the extracted latch draws more than the 25 fJ that the specification holds at schematic level |
| latch-resolution | benches/latch_resolution.tcl in build/latch_resolution: the latch's threshold in the stage bench at ss_cold, tt and ff_hot, its grants and Q 10, 1 and 0.1 ps either side, the free arbiter's balance and time constant, and the threshold shift of a longer data-side input nmos at tt, for runs/latch-resolution.md; not run by `make test` |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's PSP models through OSDI |
| xschem | schematics and their netlists |
| Magic 8.3 | layout generators, extraction |
| Netgen | LVS, called by signoff |
| KLayout | the kit's DRC deck, called by signoff |
| signoff | the project's sign-off |
| tclsh 8.6, GNU make | the tool, the generators and the tests |

The process kit is ihp-sg13g2 under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2` itself. `.ci/run` installs the Debian packages it uses and stops with a message when a design tool is missing.

Sign-off is the installed `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, with its reason, and the design is not signed off. The limits in signoff/tdc16.limits.toml are the specification's locked limits, copied unchanged.

## Cells

| cell | contents | schematic | layout |
|---|---|---|---|
| tdc_stage | clock element, data element with its rising-edge speed-up, one trim bank of trim_n units on the inner node of each element | xschem/tdc_stage.sch | layout/tdc_stage.tcl |
| tdc_latch | mutual-exclusion arbiter of two cross-coupled NAND gates whose pull-downs are cut once K is high and either input has fallen, and a capture stage of two NAND gates and a NAND latch clocked by K, clock node k+2; Q = 1 when the clock node rises before the data node | xschem/tdc_latch.sch, typed out by xschem/tdc_latch_sch.tcl | layout/tdc_latch.tcl |

Ports of tdc_stage:

| port | direction | description |
|---|---|---|
| CI, CO | in, out | clock line node before and after the element |
| DI, DO | in, out | data line node before and after the element |
| TC[trim_n-1:0] | in | clock bank enables, one per unit, active low |
| TD[trim_n-1:0] | in | data bank enables, one per unit, active low |
| VDD, VSS | supply | 1.2 V nominal |

Each element is two inverters. The first inverter's output is the element's inner node (CM on the clock element, DM on the data element), which falls on the converted rising edge, and the bank sits there, so the output node sees no unit and the latch and the next element get a clean edge. The element is skewed toward its converted edge: the first inverter's nmos, which pulls the inner node down against the bank, and the second inverter's pmos, which drives the rising output, carry the width, while the first inverter's pmos and the second inverter's nmos only restore the line after a conversion and are narrow.

A trim unit is an sg13_lv_nmos whose gate is on the inner node and whose source and drain are tied to its own enable line. The enables are active low. A unit is enabled when its line is at VSS. It then stays in inversion over the whole fall of the inner node from VDD and adds its full gate capacitance to the converted edge. At VDD it cannot invert and adds only its overlap and depletion charge. Code 0 has every line at VDD. The stage code runs from -trim_n to trim_n. A positive code drives that many clock lines low from TC[0] up, and a negative code drives data lines low from TD[0] up. The behavioural model, the calibration, the datasheet and the energy deck must use the same polarity, and the energy deck ties every line to VSS.

All four line nodes are ports, labelled on metal2 at the cell edges at the same height on both sides, so stages abut along a line. The enables are labelled on the metal1 strap of each unit. The two VDD rails are joined inside the cell on metal3. The inner node runs on a metal2 track of its own from the first inverter's drains over the bank and feeds the bank's poly strip at both ends. The output leaves on a metal2 track at least 1.2 um from it, because the two nodes switch in opposite directions, and drops to the pin height at the right edge. CM and DM carry plain labels, so the extracted netlist names them and a deck can reach them as xdut.cm and xdut.dm. An element device narrower than its contacts is drawn with a dogbone island.

Both generators and both schematics read their device sizes from sizing/tdc16.tcl, or from the file that CUSVERN_SIZING names (the Makefile sets it from SIZING). Beside the trim banks, skew_units units are drawn on CM when it is positive and on DM when it is negative, with source and drain on VSS, so they are always enabled. They are the drawn skew that centres the needed code, and they are counted outside the code: code 0 has every enable line at VDD and the skew units still enabled.

xschem cannot size a bus from a variable, so xschem/tdc_stage.sch draws both banks 16 units wide and no skew units. `make netlist` runs xschem/stage_banks.tcl, which writes a copy of the schematic and symbol with both banks trim_n units wide and the skew units added, and netlists that copy. tests/netlist.test checks the bank width and the skew units of the netlist against the sizing file.

tdc_latch decides which of C (clock node k) and D (data node k) rose first, and takes its decision into Q on the rising edge of K (clock node k+2), where it holds until K rises again. Two cross-coupled NAND gates form a mutual-exclusion arbiter. Neither side conducts before its own input rises, so the threshold depends only on the mismatch of the two sides and on the edges that drive them. The first input to rise pulls its grant low: G1 when C rises first, G2 when D does. Each pull-down is the input nmos over the cross-coupled nmos, and both end in one foot nmos, whose node F couples the two sides as a tail does and makes the arbiter resolve several times faster than a foot on each side (runs/latch-share.md). The foot is driven by KB, K inverted, and a second path beside it, two nmos in series with their gates on C and D, keeps F on VSS while both inputs are high. A grant that is still developing when K rises therefore goes on to a full decision, which the capture stage then takes, while both pull-downs are cut once K is high and either input has fallen, so the grant cannot pass to the other input on the trailing edges (design review DR-12 and DR-14). Without that second path an undecided grant stopped at the capture edge, both grants settled near VDD less a threshold, and the grant inverters drew current for as long as K stayed high, up to 87 fJ a decision in a line run (runs/latch-share.md). When the winning input falls while the other input and K are still high, the winning grant rises and turns on the cross-coupled nmos of the losing side, so the losing grant shares its charge with its series node, F and the series node FX of the second path, and settles near half the supply until its own input falls. Its inverter must not turn over there, or the set or reset NAND changes Q: with pmos of 0.13 um the output of the grant inverter rose to 0.8 V at sf and Q of two latches of the latch bench turned over (runs/latch-bench.md). The pmos of both grant inverters are therefore 0.26 um long, which lowers their switching point, and the output then stays below 0.39 V in the same case. While K and both inputs are low every node of the arbiter is driven, the grants to VDD and the series nodes, F and FX to VSS, the last by a small nmos on KB, so at tt, fast, fast_hot, sf and fs the threshold depends neither on the decision before nor on the time since it. At slow it still moves by up to 0.443 ps with them (runs/latch-memory.md).

The grants drive two equal inverters (H1, H2) of minimum width. On the rising edge of K the set NAND (H1 and K) or the reset NAND (H2 and K) pulls its output low and sets or clears a latch of two NAND gates, whose output inverter drives Q. A grant that is still developing at the capture edge sets or clears that NAND latch once the arbiter has decided, so the latch's spread is always measured with the capture stage in place (runs/latch-resolution.md, runs/latch-share.md). The input and cross-coupled nmos are 0.70 um, the foot 0.50 um, the second foot path 0.30 um and every other device of minimum width, and every device is 0.13 um long but the pmos of the grant inverters, so that at schematic level a decision one LSB or more from its threshold, capture stage included, draws at most 25 fJ from the latch's VDD at every corner. A decision at its threshold draws up to 32.77 fJ (fast_hot, runs/latch-memory.md). C drives one 0.15 um pmos, one 0.70 um nmos and one 0.30 um nmos, as D does, while K drives six minimum gates, so every clock node of a line carries the capture load of the latch two stages before it, which the clock element's skew takes up.

| port | direction | description |
|---|---|---|
| C | in | clock line node k |
| D | in | data line node k |
| K | in | clock line node k+2, the capture clock |
| Q | out | 1 when C rose before D, taken on the rising edge of K and held until K rises again |
| VDD, VSS | supply | 1.2 V nominal |

The layout places each pmos over its nmos in one column, and neighbouring columns share their facing diffusion where every row carries one net there, so the series nodes of the NAND gates (A, B, XS, XR, XL, XN) are bare diffusion. The cell is mirrored about F. On each side the input nmos and the cross-coupled nmos form one diffusion from the grant to F, which the two cross-coupled nmos share, and the grant inverters, the set and reset NAND gates and the two halves of the NAND latch stand at mirrored places. Only the output inverter at the left end and the K inverter at the right end have no mirror. The diffusion of F runs on below the nmos row, and the foot MF is drawn across it with a horizontal gate, so MA4 and MB4 reach F through one diffusion and with no metal. The second foot path lies between the nmos row and the foot. The gates of MFC and MFD continue the poly of MA3 and MB3 from their inner edges, so C and D reach them with no metal and at mirrored places. MFC stands on a bar of the diffusion of F, and MFD on a piece of its own whose inner contact goes to VSS. FX is contacted at the outer end of both and joined by a metal1 line between the nmos row and the path. MFR is the one device of the arbiter without a mirror. It shares the outer contact of FX beyond MFC, on the side away from the K inverter, with its source strapped to VSS, and its gate poly runs out from the foot's gate contact on that side below the ends of the path's gates, so that C takes about as much coupling from KB through that poly as D takes from the metal3 feed of KB. KB comes from the K inverter on metal3 and drops on the axis onto its track between the two gate contacts of the foot, which are strapped to that track. A wider nmos row moves the KB track and the track below it down, so that its vias keep metal1 space from the line of FX. Metal2 tracks run between the device rows and outside them. C enters at the left edge and D at the right edge on one track beside the VDD rail, Q leaves at the left edge and K enters at the right, and G1 and G2 share the track between the rows, each on its own side. The cross-coupled gates are contacted above and below that track and joined by metal1 jogs to the drains of their grants. The generator lengthens the shorter net of G1 and G2, H1 and H2, C and D, and SN and RN until both carry the same metal, and prints the lengths, the foot's distance from the axis, the feed of KB to both gate contacts, the distance of each gate of the second foot path from the axis with its poly, and the place of MFR with the poly of its gate. Every column is as long as its longest gate, a shorter gate lies at the edge of its column nearer the axis, and the cell widens on its shorter side to keep the axis in its middle, so a single device, such as the data-side input nmos of the latch_missized fault, can be drawn at another length while the second foot path stays mirrored. The long pmos of the grant inverters widen their mirrored columns, and the cell is 19.06 x 5.70 um with the sizes of sizing/tdc16.tcl. The wiring capacitance of its nets and the extracted threshold are recorded in Latch memory and energy (Extracted latch). xschem/tdc_latch_sch.tcl types out the schematic from its device table, and `tclsh xschem/tdc_latch_sch.tcl > xschem/tdc_latch.sch` writes it again.

## Benches

| bench | deck | figures |
|---|---|---|
| trim | build/benches/trim.sp, written by benches/trim_deck.tcl from the sizing file with one enable source for every unit, post-processed by benches/trim_steps.tcl | step_min_ps, step_max_ps over every code of both banks, and widen_min_ps, the least of the data element's falling delay minus the clock element's rising delay over every code, with its code |
| latch | build/latch_bench/CORNER/deck.sp, written and run by benches/latch_bench.tcl, checked by benches/latch_codes.tcl | the code of every reading of three conversions, the transitions and the latch offsets |

The trim bench runs on the extracted stage cell, driven by a stage of its own and loaded by another stage and a latch on each node, at every corner of the specification. Each latch takes its capture clock from clock node k+2, so two more stages at code 0 with their data input at VSS follow the load, as the converter's two extra clock elements after its last stage, and the output of the stage under test also clocks the capture of a latch two stages back. START is held high until both outputs have settled at either end of the code range, and every transient ends once both outputs have fallen back, so each code gives both rising delays and the data element's falling delay. No specification row names widen_min_ps yet. signoff prints it with the bench's other figures, and `make widen-check` compares its value at tt with a hand-written deck (runs/widen-check.md).

`make trim-plot` reduces the trim table of every corner (build/signoff/tdc16/spec/trim/CORNER/trim_steps.csv) to the stage skew, the clock element's delay minus the data element's, at every code from -trim_n to trim_n. The rows go to build/plots/trim_skew.csv, one a corner and code, and gnuplot draws them into build/plots/trim_skew.png and build/plots/trim_skew.svg with its script beside them. The corners are the [[corner]] entries of signoff/tdc16.limits.toml, and the LSB is the lsb_ps of spec/tdc16.spec, read by the tool's own spec reader. The LSB is drawn as a dashed line, and the code whose skew lies nearest it is ringed and labelled on each curve and printed for each corner, the lower code on a tie. A corner without its table, a garbled table, a spec without lsb_ps or a limits file that cannot be read stops the target with an error that names the file.

### Latch bench

The latch bench holds Q of tdc_latch against the rule of design review cases DR-12, DR-14 and DR-37: latch k takes its decision on the rising edge of clock node k+2 and keeps Q_k until that node rises again, whatever the order in which START and STOP fall, and a STOP pulse that is still high at latch k when clock node k+2 rises is read as data first. signoff runs no bench that no spec row names, so the bench is not in signoff/tdc16.toml. `make latch-bench` runs benches/latch_bench.tcl, which writes one deck for every corner of signoff/tdc16.limits.toml into a folder of its own under build/latch_bench, runs them through the sizing tool's runner (one ngspice thread each, as many at a time as CUSVERN_WORKERS gives, or else one a core) and checks every log with benches/latch_codes.tcl. The target fails on any failed case or measure.

The deck instantiates the schematic netlists of build/netlist. A driver stage takes START on its clock input and STOP on its data input, five tdc_stage cells follow it at clock code +6 (TC[0] to TC[5] at VSS, every other enable at VDD), and two more tdc_stage cells, with the data input at VSS and every enable at VDD, carry the clock line on to nodes 6 and 7, as the converter's two extra clock elements do. A latch sits on each of the six node pairs, from the driver's outputs (Q0) to the last stage's (Q5), with K on clock node k+2. The latch is instantiated by port name, so an extracted netlist may order its ports in its own way. The code is the count of ones. At code +6 neighbouring transitions lie 11 to 24 ps apart over the corners (runs/latch-bench.md), so they do not cross.

The deck runs as follows, with d the mean clock-element delay of the line, measured first.

1. One transient with START and STOP together gives the rising and falling offset of every node from its source edge.
2. The STOP delay at which each of Q1 to Q4 turns to 1 is found by bisection, from 0 to 3d, to 0.5 ps. Every transient holds one conversion from the operating point and narrows the bracket of all four latches. Q is read 4d after clock node k+2 rises, against mid-supply. A search that has not closed after 40 transients, or an end of the range that reads wrongly, stops the deck.
3. The narrow STOP pulse of the pulse conversion is set from the offsets of step 1. For each latch k of data first in that conversion, the least source pulse whose falling edge reaches data node k after clock node k+2 has risen is the rising offset of clock node k+2 less the falling offset of data node k and the conversion's STOP delay. The narrowest pulse is the greatest of these, and the pulse runs one stage delay wider, or one stage delay wide where the narrowest lies below zero. The stage delay covers the clock inverter of the latch, which must turn the foot off before D falls, and the faster trailing edges of a narrow pulse.
4. One case transient holds a leading pulse of 2d on both lines and then three conversions, each at a STOP delay midway between the transitions around its target code. START rises 8d after the later of START and STOP fell at its source in the conversion before, plus the time that the slower of the two falling edges takes to reach the last node, because the skewed stages restore their lines several times more slowly than they convert.

| conversion | target code | START and STOP | Q read after |
|---|---|---|---|
| first | 2 | START falls after every decision, STOP once START has fallen at every node | the decision, START's fall, STOP's fall |
| second | 4 | STOP falls after every decision, START once STOP has fallen at every node | the decision, STOP's fall, START's fall |
| pulse | 3 | STOP is the pulse of step 3, START falls after every decision | the decision, the pulse's end, START's fall |

Each latch is read at its own nodes: 4d after clock node k+2 rises for the decision, 2d after START's fall reaches clock node k+2 and 2d after STOP's fall reaches data node k. benches/latch_codes.tcl reads Q as 1 above 0.8 VDD and as 0 below 0.2 VDD, and a reading between the two fails. It prints each reading's code as a figure (first_decided_code = 2) and fails a conversion whose decided code holds no ones or no zeros or is not its target, whose later readings differ from the decided bits, or whose decided bits repeat those of the conversion before.

The deck reads the grant nodes of every latch (G1 and G2 of the instance) at the mid-supply crossing of its K in every conversion. Grants closer than 0.6 VDD are a decision at balance, and because every input lies half a code from the transitions, one fails its conversion. The losing grant stays at about VDD, so the fraction puts the winning grant at or below 0.4 VDD, past the switching point that a DC sweep gave for grant inverters with a pmos 0.13 um long, 0.44 to 0.51 VDD over the corners. The sweep was not repeated for the 0.26 um pmos of the present grant inverters, whose switching point lies lower (runs/latch-bench.md). The deck also prints, for every latch of data first in the pulse conversion, the least pulse width of step 3 and the time from the rise of clock node k+2 to the fall of data node k. A pulse that ends at such a latch before its capture edge, a pulse narrower than the narrowest and the margin, or a narrowest that is not the greatest least width fails the pulse conversion. A missing, repeated or garbled line, or an error line of the deck, fails the check. The run of every corner is recorded in runs/latch-bench.md.

`make latch-bench` then runs benches/latch_memory.tcl, which measures the latch's memory and the energy of a decision, one run folder a search under build/latch_bench/memory. A driver stage at code 0 gives one latch real line edges, a second stage loads both nodes, and two clock elements after it, data input at VSS, give K, clock node k+2. The latch has a supply of its own. In each search a leading conversion, with STOP 200 ps ahead of START (it decides 0) or behind it (it decides 1), is followed by the searched conversion, whose START rises 1 ns (run) or 1 us (pause) after the later source of the leading one fell. The STOP delay of the searched conversion is bisected 13 times from -200 to 200 ps, with Q read 800 ps after its START edge. Its threshold is the arrival of the data edge behind the clock edge at the latch's pins, at their mid-supply crossings, midway between the two transients that close the bracket, so a change of the driver's own delay after the leading conversion is left out. ngspice prints a vector into a string with six digits and keeps seven in a measure, so the source edges reach alter as vectors and the lag is measured as one interval, not as two times 1 us into the transient. A source that nothing reads puts a time point every 4 ps from the searched START edge until Q is read, another one every 20 ps over the energy window, and the step is free elsewhere.

The energy of a decision is the charge drawn from the latch's supply, times VDD, over a window that opens 100 ps before the first rising edge of the searched conversion at the latch's pins (C or D) and ends 2.5 ns after the later source fell. A transient whose C, D or K falls less than 1.25 ns before the window ends stops the search, so the window holds both rising edges, the capture edge and the reset of the arbiter after K falls.

| figure | meaning | limit |
|---|---|---|
| memory_ps | the greatest less the least of the four thresholds (run_0, run_1, pause_0, pause_1) | 0.5 ps at every corner of the limits file |
| energy_fj | the greatest draw of one searched conversion with STOP 200 ps either side of START, with START and STOP rising together at the source, and one LSB (10 ps) either side of the threshold, printed with the search and point where it lies | 25 fJ at every corner of spec/tdc16.spec and of the limits file |
| energy_together_fj | the greatest draw with START and STOP rising together, as in the line runs of the sizing tool | held within energy_fj |
| energy_balance_fj | the same at the threshold itself, read and not held to the limit, because only the latch at the transition of a conversion can come that close | none |

The searches run at every corner of the limits file. At each corner of spec/tdc16.spec whose point the limits file does not run (ss_cold, sf_cold, sf_hot, fs_cold and fs_hot), only the two ends of run_0 and run_1 and the point with START and STOP together run. A failed search, a missing or garbled figure, a memory above 0.5 ps or a decision above 25 fJ fails the target. Named corners after the five arguments restrict the run to them (`tclsh benches/latch_memory.tcl SPEC LIMITS STAGE LATCH FOLDER tt`).

## Sizing tool

Cusvern is a Tcl package in cusvern/ (`package require cusvern` with that folder on `auto_path`) and a command line:

```
tclsh cusvern/cusvern.tcl size SPEC [--check] [--workers N] [--out FOLDER] [--sizing FILE] [--resume] [--over-energy]
tclsh cusvern/cusvern.tcl prove SPEC [--workers N] [--out FOLDER] [--sizing FILE] [--resume]
tclsh cusvern/cusvern.tcl unit SPEC [--workers N] [--out FOLDER] [--sizing FILE] [--resume] [--samples [--mismatch latch|stage]]
```

`size` writes the sizing file (default sizing/SPEC.tcl, with SPEC the spec file's name without its folder and extension) and its coverage table beside it; `prove` reads that file. `unit` characterises the unit and elements of a sizing file (default sizing/tdc16.tcl) at every corner of the spec without sizing anything: the fits, the drawn unit and its half-width copy added to the inner nodes, and the bank sweeps of its own trim_n. It prints, at every corner, d_off, the step on both edges, their ratio, the half-width copy's step, the least and greatest step over every code of both banks, the stage energy at codes 0, +N and -N and the clock element's trailing edge at +N, and writes them to unit.csv in its run folder (default build/unit/SIZING). With `--samples` it also runs the spec's samples and prints sigma_rel and the need per drawn unit. `--mismatch latch` draws the samples' mismatch in the latches alone and `--mismatch stage` in the stages alone: the other cell's netlist is copied into the run folder with mm_ok=0 on every kit device, so its devices keep their nominal parameters, and the code-width sigma is then that cell's share (runs/latch-share.md). The capture stage is part of tdc_latch and draws mismatch with `--mismatch latch`. The two extra clock elements are tdc_stage instances, so they draw none with `--mismatch latch` and draw theirs with `--mismatch stage`. The fits and the bank sweeps are nominal and do not change, and no need per drawn unit is printed, because a share of the sigma gives none. A kit device whose instance line does not carry its nets and model on one line stops the command. runs/unit.md is made of its output. `--out` sets the run folder (default build/size/SPEC and build/prove/SPEC). `--resume` keeps every run folder whose deck is the same, whose run ended with exit status 0 and whose netlists are older than that status, so a run that was stopped goes on where it stood; without it every run folder is written afresh.

A spec file is a Tcl dict, with comment lines starting with #. Every key must be given once.

| key | tdc16 | meaning |
|---|---|---|
| kit | ihp-sg13g2 | process kit, a folder under `$PDK_ROOT` whose model sections the benches know |
| lsb_ps | 10 | target code width |
| stages | 16 | stages in each line |
| vdd_min, vdd_nom, vdd_max | 1.08, 1.2, 1.32 | supply range in V |
| temp_min, temp_nom, temp_max | -40, 27, 125 | temperature range in C |
| step_min_ps, step_max_ps | 0.5, 3 | window for the delay of one unit |
| energy_max_pj | 2 | energy of one conversion |
| samples | 30 | mismatch samples at every corner, a whole number of at least 1 |
| seed | 1 | seed of the first sample, a whole number of at least 1 |
| corners | not given | optional: the corners to keep, by name, from those the ranges give; tests/cases/size/small.spec keeps ff_cold and ff_hot |
| energy_margin_pj | 0.3 | optional, 0 when left out: energy held back at schematic level for the wiring that extraction adds, so the energy bound of the sizing is energy_max_pj less this; a number of at least 0 and below energy_max_pj |
| elements | not given | optional: the element sizes that `size` searches, a dict from a name to the sizes that it sets over the starting sizes of sizing/tdc16.tcl (see Element search); without it the tool's list of cusvern/spec.tcl is searched |

The spec is checked in full before anything is written. A missing, unknown or repeated key, a value that is no number, a reversed range, a nominal point outside its range, fewer than 1 sample, unbalanced braces, a kit that is not under `$PDK_ROOT`, an energy_margin_pj below 0 or at or above energy_max_pj, and an element size that is no dict, sets a size that the search does not vary, lies below the kit's least width (0.15 um, 0.13 um for unit_l) or off the 5 nm grid stop the tool with an error that names the key. `--check` prints the corners, the element sizes to search and the energy bound, and stops there.

The corners follow from the ranges. tt is taken at the nominal supply and temperature. ss at vdd_min, ff at vdd_max, and sf and fs at vdd_nom are each taken at temp_min (cold) and temp_max (hot), which gives 9 corners for tdc16. A corner that equals an earlier one is dropped. A corners key keeps only the corners it names, in the order above; a name that the ranges do not give, or a name given twice, stops the tool. The 4-sigma scaling needs at least 2 samples, so `size` and `prove` stop on a spec of 1 sample once the first corner is scaled.

### Stage bench

The stage bench instantiates the xschem netlists of tdc_stage and tdc_latch, built by `make netlist` at the sizes of the sizing in question into a folder of the run. A driver stage gives the stage under test real input edges, a load stage follows it, and latches sit on the input nodes (the latch of the stage before), on the output nodes (this stage's latch) and on the load's outputs. Each latch takes its capture clock K from clock node k+2, so two more tdc_stage instances follow the load, as the converter's two extra clock elements after its last stage, with their data input at VSS and every enable at VDD. A fourth latch, on the sources, takes its K from the output of the stage under test, because in the converter every clock node also clocks the capture of the latch two stages before it. Every enable of the stage under test has its own source, at VDD for code 0. The stage under test, its latch and the two extra clock elements each draw from a supply of their own.

| run | where | transients | figures |
|---|---|---|---|
| fit | every corner, no mismatch | 5 | rising delay of each element with none, an eighth, a quarter, three eighths and half of the units of its own bank enabled (0, 2, 4, 6 and 8 of 16), falling delays, candidate charges |
| direct | every corner, no mismatch | 3 | delay added by TC[0] and by TD[0] driven to VSS |
| added unit | every corner and candidate, and its half-width copy, no mismatch | 3, and 1 without a unit | rising and falling delays of both elements with one candidate added to each inner node, disabled, then enabled on the clock node, then on the data node, and once with no unit added |
| bank | every corner, no mismatch, on a sized cell | 2N + 1 | each bank alone over every code, 0 to +N on the clock bank and 0 to -N on the data bank, with both edges of both elements, and the energy of the stage under test and its latch at codes 0, +N and -N |
| sample | every corner and sample, seed + sample | 17, and 9 more for each moved bracket | element delays at code 0, candidate charges, the STOP delay at which each of the two latches changes its decision |
| energy | every corner, no mismatch, on a sized cell | 2 | element delays, and the energy drawn from the supplies of the stage under test and of its latch over one rising and one falling edge, at code 0 and with every unit of both banks enabled |
| sample with codes | every corner and sample, on a sized cell | 17, and 1 for each code | as sample, and then the rising and falling delays of both elements with both banks at each code given |
| line | every corner, no mismatch, on a sized cell | 4 | every stage at +N and every stage at -N (the driver, the stage under test and the load on the same enable lines, the two extra clock elements at code 0), each with two conversions one period apart: the energy bound, the latch's energy and the recovery (see Rules) |
| widening | every corner and sample of the settled direct run, on its seeds | 1 for each data code | the data bank alone at every code from 0 to the largest that a scaled sample needs, STOP a 40 ps pulse: where the pulse got to and its width at the input and output of the data element under test |

The load of a fit point is its count of enabled units times the charge of one drawn unit up to mid-supply, over half the supply, in fF. Units rather than ideal capacitors load the fit, because a unit draws its charge between its threshold and mid-supply, and on the data element a fit with ideal capacitors predicted the step of one unit 19 % short of the direct simulation at tt (runs/characterisation.md). A straight line is fitted by least squares to each element's delay, and a fit whose worst point lies more than 0.1 ps from its line is flagged and stops the run before the samples. On the inner node the delay bends with the load, because the step of a unit falls by up to a tenth along a bank of 16 (runs/unit.md), so the fit spans the first half of the bank, where the first codes lie. Over the whole bank the line left up to 0.15 ps at a point. Each candidate unit hangs enabled and disabled on copies of the two inner nodes, so it loads nothing, and the difference of its gate charges up to the output's mid-supply crossing, times the fit's slope, is its fitted step, which the samples carry into the first count. Candidates are 0.30 and 0.40 um wide, 0.13 to 0.40 um long, with the drawn unit among them.

The unit rules read steps simulated directly instead. Every candidate and its half-width copy, as the unit_half_width fault draws it, is added once to each inner node of the stage under test, beside its bank at code 0, with an enable line of its own. Its delay disabled against the run without an added unit is d_off, and the delay that enabling it adds is its step s, on the converted edge and on the trailing edge.

The fits and the added units run with a 1 ps time step and every other run with 2 ps. The skewed elements' converted edges take 30 to 100 ps, and at the 5 ps step of the earlier cells the step of one unit read up to 0.07 ps off a run at 0.5 ps at ff_hot (runs/unit.md).

The code width of a sample is the difference of the two latch thresholds, so it holds the element mismatch and the difference of the two latch offsets. The first threshold is bisected in 12 steps over one element delay either side of a point half a delay behind the crossing-time prediction. The second is bisected in 8 steps over 16 ps either side of the first threshold plus the difference of the two crossing skews. Q changes only once clock node k+2 has risen, two element delays and the capture's own delay after the latch's clock node, so it is read against mid-supply twelve element delays after its clock node rose, and START stays high until then. A side of the bracket that the bisection never saw is simulated once. Where the threshold lies beyond it, the bracket moves by its width that way and the bisection starts again, up to 4 brackets in all, so a run fails when the second threshold lies more than 112 ps from its prediction or the first more than seven delays. The STOP edge is moved by alter on its pulse source, so the sample drawn at the start is kept for every transient and no reset is used.

### Runs

Every run has its own folder under build/size/SPEC/CORNER, holds its deck, a copy of the kit's .spiceinit with `set num_threads=1`, the log and the exit status. Each run is one ngspice process on one thread, and the pool starts one worker a core (`--workers` or `CUSVERN_WORKERS` set another count) and prints the jobs done of the total. The job lists are plain manifests, corners.manifest and samples.manifest, with a folder and a shell command on each line, split by a tab. The command leaves its exit code in the folder, so the manifest can be run by another executor as well, for example by a shell loop (`while IFS=$'\t' read -r folder command; do (cd "$folder" && eval "$command"); done < samples.manifest`, which tests/runner.test runs) or, not tried here, by GNU Parallel with `parallel --colsep '\t' 'cd {1} && eval {2}'`.

A run is never read as a number when its exit status is missing or not 0, when its log holds an ngspice error or a failed measure, or when an expected `name = value` line is missing, repeated or not a number. The tool then stops with the count of failed runs and the first ten of them.

The run writes characterisation.csv (a row for every corner and sample: element delays, pulse widening, latch thresholds, code width and error against lsb_ps, and the fitted step of every candidate on each bank), fits.csv (slope, intercept and residual of both elements, the direct steps, the fitted steps of every candidate, and d_off and the steps of every added candidate and half-width copy at every corner) and summary.csv (the code width over the samples at each corner). It prints the fit table, the fitted candidate steps at tt and at the slowest and fastest corners, the summary, the need per drawn unit of every candidate at every corner, every candidate's steps with its verdict, the count of stage-bench transients and the wall time.

### Selection

`size` follows the Sizing section of the architecture, steps 1 to 6. It sizes every element size of the search (see Element search) from its own characterisation in a folder of its own, build/size/SPEC/NAME, and after the characterisation of each it goes on as follows.

1. Unit. Every candidate is judged on its added-unit runs, without mismatch, over both banks and every corner:
   - it is at least 0.30 um wide;
   - its weakest step, at the first code of its bank and the weakest corner, is at least step_min_ps, and its strongest is at most step_max_ps;
   - its half-width copy steps at most 90 % of step_min_ps (0.45 ps for tdc16) at the copy's weakest corner, so the unit_half_width fault fails the trim-step row with room for the wiring that extraction adds (DR-30);
   - its need per drawn unit, 4 sigma_rel d_off / s, stays below 0.5 at every corner. sigma_rel is the code-width sigma of the corner's samples over its nominal element delay, and the larger of the two banks counts. A need of 0.5 or more would grow the count at least twice as fast as the reach that it buys (DR-19).

   The tool prints the need of every candidate at every corner and every candidate's steps with the reasons against it. Of the candidates that pass, the one with the greatest weakest step is the unit, because the half-width rule already caps the step from above and the greatest leaves the most room above step_min_ps for the samples' mismatch. No candidate that passes stops the tool with every reason.
2. Scaling. At every corner, the corrections that the samples need (lsb_ps minus the code width) give a mean and a sample standard deviation. Every deviation from the mean is multiplied by one factor, 4 sigma over the largest deviation, or 1 where the largest already lies beyond 4 sigma, so no deviation shrinks.
3. A first count and skew from the fitted steps of the characterised cell. A sample needs the whole units that its scaled correction asks for from the clock bank (positive) or the data bank (negative), and the count is the largest need plus one spare unit. Drawn skew units shift every width by their step, and the skew with the least count is taken.
4. A nominal model. Every trim unit loads its node whether enabled or not, and the drawn skew units slow their element, so the count and the skew move every delay of the stage and of the stages around it. A grid of 3 counts by 3 skews is simulated without mismatch at every corner (the energy run), and the crossing skew, the mean element delay and the mean step of each bank are fitted by a surface a + b N + c K + d N K in count N and skew K. Each sample is moved to a count and skew: its code width becomes the model's crossing skew plus its own deviation from the characterised crossing skew times the model's delay over the characterised delay, because element mismatch is a fraction of the delay and a latch's time offset grows with the edges it compares. Its steps scale with the model's mean step. The need that the model gives at each count of the grid is printed. The least count that covers every moved and scaled sample, over skews within 16 units of the grid's centre, is taken. When it lies outside the grid the grid moves there, up to 3 grids. Where no count up to four times the grid's centre plus 16 covers, the tool stops and names the closest miss.
5. Bank sweeps. The sizing at that count and skew is built and each bank is swept alone over every code at every corner, without mismatch. The least step, at the first code of a bank and its weakest corner, and the greatest, at the last code and its strongest corner, must lie inside the step window, or the tool stops and names the bank, code and corner.
   Then the line runs at that count and skew give the energy bound and the recovery (see Rules). A recovery that fails stops the size, and so does an energy bound over energy_max_pj less energy_margin_pj, before the direct runs, because they cost a transient a code at every sample; `--over-energy` goes on past the energy bound, and a size over it is then kept only when no size within it passes, and the tool still fails at the end.
6. Direct runs. The sizing at that count and skew is built and simulated at every corner and sample, on the sizing's own seeds, with both banks swept over every code from 1 to N (one transient a code). The table of these runs gives each sample's reach and the exact count that its scaled correction needs. When the least covering count that the table gives differs from N, the tool runs again, up to 5 direct runs. The next count is the one that the last table asks for while it lies between the greatest count run that did not cover and the least that did, and otherwise the middle of that gap, because two tables can ask for each other's counts (42 and 46 units on the small spec). The settled count is the least run count whose table covers every sample and asks for no more, and that either asks for exactly that count or has a run of one unit fewer that did not cover. Without one the tool stops with an error that lists every count run and the count its table asked for.

A sample is covered when its scaled correction lies inside the delay that its bank adds at code N - 1 (one unit to spare), and every step between adjacent codes of both banks lies inside the spec's step window. A step at or below 0 makes the bank non-monotonic, which the step window already fails. The margin of a sample is N minus the code that its correction needs, in units.

7. Rules at the settled count. The line runs give the energy bound and the recovery again, now at the settled count, and the widening runs give the widening rule (see Rules). A size that breaks any of them is stopped with the figure that broke it. The widening runs last, so that a size that it stops still has its count, energy bound and recovery.

#### Rules

The energy bound (DR-23, DR-29) is the larger of two states that a code can reach: every stage at code +N (every clock-bank line at VSS) and every stage at code -N (every data-bank line at VSS). The line run of each state ties the enable lines of the driver and the load to those of the stage under test, so the stage is driven and loaded by stages at its own code, with its skew units, its speed-up and the latches on the real line nodes. The charge drawn over the whole first cycle, from the operating point to the second conversion's START edge, times VDD, is read from three supplies: that of the stage under test, that of its latch and that of the two extra clock elements, so the crowbar current of the slow trailing edges is counted. In each state one conversion draws the number of stages times the stage and its latch, and the two extra clock elements once, as the converter's two clock elements after stage 16, which stand at code 0 in both states because they have no trim interface. The bound must lie at or below energy_max_pj less energy_margin_pj at every corner (1.7 pJ for tdc16). `size` and `prove` print the energy of the stage, its latch and the extra clock elements and the conversion's at every corner and state, with the bound on the row of the larger state, and write the same rows to bound.csv in the run folder. The tool does not hold the latch's energy to a limit, and tests/stage.test holds it to the specification's 25 fJ a decision (DR-32) on the line run at ff_hot of tests/cases/size/small.tcl. The trailing edge of the load's first inverter is drawn from the shared supply and is left out; the stage under test's own first inverter, driven by a stage at the same code, stands in for it.

The recovery (DR-28): the converter takes one conversion every 10 ns with START and STOP low for 5 ns at its input, and every element shortens the low time of its line by its trailing-edge delay less its converted-edge delay. The first transient of a state measures both delays of the stage under test, and the second gives the driver the low time that is left after stages - 2 elements, so that the stage under test is the last stage, and runs two conversions one period apart from the operating point. The first follows a pause as long as any, because no node of the stage floats; the second follows the shortest low time of the line. At every corner and state the stage's code width at the crossings (the clock element's rising delay less the data element's) must move by at most 0.5 ps between the two, and both output nodes, the latch's pins, must be low for at least 1 ns before the second conversion, the gap after which the latch bench read the same threshold as after 1 us at every corner but slow, where it moved by up to 0.159 ps (runs/latch-memory.md), so the latch's part of the code width is the same in both. Where the low time left would not let both conversions reach the output of the stage under test, the deck holds it at that least value, and the tool reports that the lines do not restore. The restoring devices of a size that fails are refused.

The widening (DR-21, DR-25): for every sample at every corner, at every data code from 0 to the largest code that a scaled sample of the settled table needs on the data bank (at least 1), the data element widens a narrow pulse by at least the stage's code width at that code plus one step. The widening run of a sample uses its own seed and the circuit of its direct run, so its draws are the same. The data bank alone holds the code, START is long and STOP is a pulse of 40 ps at mid-supply, the narrowest that the pulse row of the specification asks to survive. The driver at code 0 passes it on, so the stage under test sees what stage 2 of the converter sees behind a 40 ps STOP pulse; stage 1, which sees the 40 ps itself, is not simulated. The widening is the pulse width at the element's output less that at its input, the code width at data code c is the sample's code-0 width less the data bank's reach at c, and the step is that of code c, or of code 1 at code 0, from the direct run's sweep. A pulse that does not reach the output of the stage under test, because it died in the driver or in the data element, breaks the rule, and the tool names the sample, code and corner of every case.

#### Element search

The spec's elements key, or the tool's list where the spec gives none, names element sizes, each a set of sizes over the starting sizes of sizing/tdc16.tcl: the converted-edge devices of both elements (clock_wn1, data_wn1, the first inverter's nmos, and clock_wp2, data_wp2, the second inverter's pmos), the restoring devices (clock_wp1, data_wp1, clock_wn2, data_wn2), the speed-up (data_speedup_w) and the drawn unit's length (unit_l). Every size is characterised and sized in turn as above. A size that a step or rule stops is kept in the list with the figures it reached and the error that stopped it. A failed run, a garbled figure or a netlist that cannot be built ends the whole search with its error instead, because it says nothing of the size. Of the sizes that pass every step and rule, the one with the least energy bound at its settled count is kept and written, the first of equal energies. `size` prints and writes to search.csv in the run folder every size tried with its count, drawn skew, need per drawn unit, energy bound, largest recovery change, least widening margin (or how many pulses died) and the figure that stopped it. Where no size passes, the tool writes no sizing file and stops with every size's reason.

The tool's list starts from the sizes of runs/unit.md (k2_l020) and widens their restoring devices, because with them the small spec's sizing of 15 units leaves the clock line 296 ps of low time at the input of the last stage but one at ss_cold with every stage at +15, against 2190 ps with restoring devices of 0.80 and 0.30 um (runs/search.md). It tries restoring devices of 0.65 and 0.25 um and of 0.80 and 0.30 um, a clock element slowed by a narrower output pmos (1.20 um, DR-29) and a narrower speed-up (0.15 um). runs/search.md records the search on tests/cases/search/search.spec and the attempts with other lists; `make search` runs the first.

The sizing file says which command generated it, which element size it holds, where its least margin lies, its energy bound, its least widening margin and its largest recovery change. Beside it, sizing/NAME.coverage.csv holds the coverage table of the last direct run: one row a corner and sample, with its seed, code width, correction before and after scaling, reach of both banks at N and at N - 1, margin in ps and in units, least and greatest step, least pulse widening (data fall minus clock rise over every code of both banks) and whether it is covered. The run folder holds the same table as coverage.csv, fits.csv, fit_points.csv, characterisation.csv, summary.csv, the grid and direct run folders, and two plots.

### Proving runs

`prove` reads a sizing file and runs both proving runs of the architecture, on netlists built from that file.

| run | seeds | codes | criterion | passes when |
|---|---|---|---|---|
| independent | seed + samples onwards, none of which the sizing used | N | the unscaled correction within the reach at code N | every sample at every corner is inside |
| one fewer | the sizing's own seeds | N - 2 and N - 1 | the sizing's own: scaled, one unit to spare, on a bank of N - 1 | at least one sample is uncovered; the command names each |

Without every code simulated, the one-fewer run counts the units that a sample needs from the mean step of its bank. `prove` then runs the line runs of the sizing and holds its energy bound and recovery to the rules of `size`. It prints both margin tables, the energy and recovery tables, the count of stage-bench transients against a budget of 3 x corners x samples x (2N + 8), and the wall time, and exits with an error when either proving run fails or the energy bound or the recovery breaks its rule. The widening runs of `size` are not repeated. `make prove-short` runs both on tests/cases/size/small.spec (ff_cold and ff_hot, 8 samples) with the committed tests/cases/size/small.tcl, which `size` wrote from that spec, and `make test` runs it. On the moved bank it took 4 min 35 s alone and 304 s inside a whole CI run of 27 min 58 s, both pinned to 2 cores (runs/sizing.md); with the line runs and the lean latch it took 643 s on 2 cores with other runs on the other cores (runs/search.md).

### Plots

Both plots are written by gnuplot, as PNG and SVG with the gnuplot script beside them, into the run folder. `size` writes delay_load as soon as the fits are done and the coverage plot at the end.

| plot | shows |
|---|---|
| delay_load | the rising delay of each element against its load at every fit point, with the fitted line, one panel a corner |
| coverage, and independent and one_fewer of `prove` | every sample's correction (a point) against the reach of the clock bank above zero and of the data bank below it (a bar), the corners side by side; a sample outside its bar is drawn red, and the sample of the least margin is ringed and named |

## Repository

| folder | contents |
|---|---|
| cusvern/ | the Tcl package and its command line |
| spec/ | spec files |
| sizing/ | sizing files |
| xschem/ | schematics, symbols and the project's xschemrc |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks and their scripts |
| checks/ | own layout measurements |
| signoff/ | configuration, locked limits copy, pending list |
| views/ | LEF, Verilog and datasheet |
| runs/ | records of characterisation and sizing runs and hand calculations |
| tests/ | tests, with cases/ for own inputs, fixtures/ for files from elsewhere, faults/ for planted patches |

Every case of the design reviews of the plan, with the test or run that covers it, is listed in doc/design_review.rst.

## Open items

signoff/pending lists every figure that is not met yet and every part of the specification that is not built yet, a row each, and CI prints it. Rows that start with `tdc16:` are items of the sign-off configuration. Rows that start with `build:` are parts not built yet, and rows that start with `case:` are review cases that a simulation has shown and that are not fixed yet. signoff accepts both as the project's own keys, and a release is refused while any row stands. A row is removed in the commit that builds or fixes its part.
