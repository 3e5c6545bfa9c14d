# Cusvern

Cusvern sizes vernier time-to-digital converters on IHP SG13G2 1.2 V devices. A converter has two delay lines of non-inverting elements, a slower clock line and a faster data line, and one latch per stage. Every element output carries a bank of identical MOS trim units, so that under worst-case mismatch each stage can be trimmed to the target resolution. The tool is written in Tcl, drives ngspice with the kit's models and writes the device sizes that the schematics and layouts are generated from.

The design that proves the tool is tdc16, a 16-stage converter with a 10 ps LSB. Its central cells are drawn and signed off today. The sizing tool, the calibration routine and the whole converter follow.

## Set-up

```
make        # builds the netlists and layouts of the central cells from sizing/tdc16.tcl
make test   # unit tests, every netlist and layout from source, then signoff run signoff/tdc16.toml
```

Until the sizing tool exists, `make` builds the cells and says so. `make test` fails when the unit tests or the sign-off fail, and prints signoff/pending at the end.

| target | does |
|---|---|
| netlist | xschem netlists in build/netlist |
| layout | GDS in build/gds, with Magic's own DRC count in each log |
| signoff | `signoff run signoff/tdc16.toml` |
| trim-plot | build/plots/trim_skew.svg, stage skew against code at every corner, from the last sign-off run |
| hand-step | the delay slope and unit threshold for the hand check in runs/hand-step.md |
| latch-hold | Q of tdc_latch alone at tt after its clock falls and after a narrow data pulse, for runs/latch-hold.md |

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
| tdc_stage | clock element, data element with its rising-edge speed-up, one trim bank of trim_n units on each element output | xschem/tdc_stage.sch | layout/tdc_stage.tcl |
| tdc_latch | NAND arbiter, Q = 1 when the clock node rises before the data node | xschem/tdc_latch.sch | layout/tdc_latch.tcl |

Ports of tdc_stage:

| port | direction | description |
|---|---|---|
| CI, CO | in, out | clock line node before and after the element |
| DI, DO | in, out | data line node before and after the element |
| TC[trim_n-1:0] | in | clock bank enables, one per unit |
| TD[trim_n-1:0] | in | data bank enables, one per unit |
| VDD, VSS | supply | 1.2 V nominal |

A trim unit is an sg13_lv_nmos whose gate is on the node and whose source and drain are tied to its own enable line. The unit is enabled when its line is at VSS, because only then can a channel form while the node swings, which adds charge to every edge. At VDD it adds little more than its overlap capacitance. The stage code runs from -trim_n to trim_n. A positive code enables that many clock units from TC[0] up, and a negative code enables data units from TD[0] up.

All four line nodes are ports, labelled on metal2 at the cell edges at the same height on both sides, so stages abut along a line. The enables are labelled on the metal1 strap of each unit. The two VDD rails are joined inside the cell on metal3.

Both generators and both schematics read their device sizes from sizing/tdc16.tcl. The bank width of the schematic buses is drawn as 16, and tests/netlist.test fails when it differs from trim_n.

## Benches

| bench | deck | figures |
|---|---|---|
| trim | benches/trim.sp, post-processed by benches/trim_steps.tcl | step_min_ps, step_max_ps over every code of both banks |

The trim bench runs on the extracted stage cell, driven by a stage of its own and loaded by another stage and a latch on each node, at every corner of the specification.

## Repository

| folder | contents |
|---|---|
| cusvern/ | the Tcl package (sizing rules today) |
| spec/ | spec files |
| sizing/ | sizing files |
| xschem/ | schematics, symbols and the project's xschemrc |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks and their scripts |
| checks/ | own layout measurements |
| signoff/ | configuration, locked limits copy, pending list |
| views/ | LEF, Verilog and datasheet |
| runs/ | records of characterisation runs and hand calculations |
| tests/ | tests, with cases/ for own inputs, fixtures/ for files from elsewhere, faults/ for planted patches |

The design review findings and the test or run that shows each fix are listed in REVIEW.md.
