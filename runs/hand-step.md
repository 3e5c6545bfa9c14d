# Hand check of the trim step at tt

The trim bench measures the delay that one more enabled unit adds to its element. This record compares that figure at tt with a step worked out from the unit's capacitance and the element's delay slope on its inner node, close enough to catch a factor of 2 or a swapped edge. The cells are those of sizing/tdc16.tcl as committed with this record (k2_l020 of runs/unit.md), with the bank on the inner node, and the tool of commit 309c31f.

## Inputs

| quantity | value | source |
|---|---|---|
| unit size | W = 0.30 um, L = 0.20 um | extracted tdc_stage netlist (signoff's lvs matches it to sizing/tdc16.tcl) |
| gate overlap | lov = 29.4 nm per side | kit model card of sg13_lv_nmos at pre_layout = 0, as the extracted netlist sets it |
| oxide thickness | toxo = 2.24 nm | kit model card of sg13_lv_nmos |
| unit threshold | 0.448 V | `make hand-step`, linear extrapolation at the greatest gm, Vds = 50 mV |
| clock element slope | 2.644 ps/fF, intercept 66.5 ps | `make hand-step`, rising CI to CO delay of the extracted stage against 0 to 4 fF of ideal capacitance added to its inner node CM, least squares over five points |

`make hand-step` runs benches/hand_step.sp at tt, 1.2 V and 27 C on the netlist that `signoff extract` writes for tdc_stage, and reaches the inner node as xdut.cm through the layout's CM label. Its ideal load capacitor exists only in that deck.

## Calculation

An enabled unit has its source and drain at VSS and its gate on the inner node, which starts at VDD. It is in strong inversion from VDD down to its threshold. The second inverter's pmos is eight times as wide as its nmos, so the element switches while the inner node is still well above the unit's threshold, and over the whole part of the fall that sets the delay the unit drains charge like a capacitance of its channel, Cox W (L - 2 lov). An ideal capacitance C drains C times the same swing, so the step is the slope times the channel capacitance. The overlap capacitance is the same in both states and cancels. A disabled unit, with its source and drain at VDD, forms no channel but still drains some depletion charge, which this figure does not subtract, so the hand step is an upper bound.

| step | value |
|---|---|
| Cox with the electrical oxide of runs/hand-step.md at commit 41fba85, toxo plus 0.7 nm | 11.7 fF/um2 |
| channel area, 0.30 um x 0.141 um | 0.0424 um2 |
| channel capacitance | 0.496 fF |
| step, 2.644 ps/fF x 0.496 fF | 1.31 ps |

With the oxide alone (15.4 fF/um2) the unit looks like 0.652 fF and the step is 1.72 ps.

## Comparison

| figure | value |
|---|---|
| trim bench at tt, first clock unit (code 0 to 1), extracted | 0.978 ps |
| trim bench at tt, least and greatest step over both banks | 0.817 ps and 0.978 ps |
| added unit on CM at tt, schematic, `unit` command (runs/unit.md) | 0.986 ps |
| hand step, electrical oxide | 1.31 ps, 1.34 times the bench |
| hand step, oxide alone | 1.72 ps, 1.76 times the bench |

The bench figures come from the tt corner of the trim bench in the sign-off run recorded in runs/trim.md. The hand figure lies above the bench, as the missing depletion charge of the disabled unit makes it should. A unit at half width would put the bench near 0.5 ps, 2.7 times below the hand step, and the trailing edge's step of 3.06 ps at tt (runs/unit.md) would lie 2.3 times above it, so a halved unit, a doubled slope or a swapped edge would each show.
