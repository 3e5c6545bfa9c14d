# Hand check of the trim step at tt

The trim bench measures the delay that one more enabled unit adds to its element. This record compares that figure at tt with a step worked out from the unit's capacitance and the element's delay slope, close enough to catch a factor of 2 or a swapped edge.

## Inputs

| quantity | value | source |
|---|---|---|
| unit size | W = 0.30 um, L = 0.26 um | extracted tdc_stage netlist (signoff's lvs matches it to sizing/tdc16.tcl) |
| gate overlap | lov = 29.4 nm per side | kit model card of sg13_lv_nmos at pre_layout = 0, as the extracted netlist sets it |
| oxide thickness | toxo = 2.24 nm | kit model card of sg13_lv_nmos |
| unit threshold | 0.400 V | `make hand-step`, linear extrapolation at the greatest gm, Vds = 50 mV |
| clock element slope | 4.02 ps/fF, intercept 109.3 ps | `make hand-step`, rising CI to CO delay of the extracted stage against 0 to 4 fF of added load, least squares over five points |

`make hand-step` runs benches/hand_step.sp at tt, 1.2 V and 27 C on the netlist that `signoff extract` writes for tdc_stage. Its ideal load capacitor exists only in that deck.

## Calculation

An enabled unit has its source and drain at VSS, so on a rising node a channel forms once the node passes the threshold. Up to the 50 % point the channel holds

    Q = Cox * W * (L - 2 lov) * (VDD/2 - Vth)

and the unit looks like a capacitance Q / (VDD/2). A disabled unit, with its source and drain at VDD, forms no channel. The overlap capacitance is the same in both states and cancels.

| step | value |
|---|---|
| Cox from the oxide alone, 3.9 e0 / toxo | 15.4 fF/um2 |
| channel area, 0.30 um x 0.201 um | 0.0604 um2 |
| fraction of the half swing above threshold, (0.6 - 0.4) / 0.6 | 0.333 |
| effective capacitance of one unit | 0.310 fF |
| step, 4.02 ps/fF x 0.310 fF | 1.25 ps |

Poly depletion and the depth of the inversion layer add roughly 0.7 nm to the electrical oxide thickness in a process of this generation. With that correction Cox is 11.7 fF/um2, the unit looks like 0.236 fF and the step is 0.95 ps.

## Comparison

| figure | value |
|---|---|
| trim bench at tt, first clock unit (code 0 to 1) | 0.951 ps |
| trim bench at tt, least and greatest step over both banks | 0.853 ps and 0.959 ps |
| hand step, oxide alone | 1.25 ps, 1.31 times the bench |
| hand step, electrical oxide | 0.95 ps, 1.00 times the bench |

The bench figures come from the tt corner of the trim bench in the run recorded in runs/trim.md (commit c1881eb). `make hand-step` gave the same slope and threshold on that commit. Both hand figures lie within a factor of 1.4 of the bench, and they carry the same sign, so a halved unit or a doubled slope would show as a ratio near 2 or 0.5. An enable of the wrong polarity would leave only the depletion charge of the unit, and the bench step would fall far below the hand step.
