# Review table

The first plan of Cusvern was reviewed before work started, and "Design review of the first plan" lists nine faults with their fixes. This table names, for each, the test or run that shows the fix in this repository, or says that the part carrying the fix is not built yet.

| id | fault | shown by | state |
|---|---|---|---|
| DR-1 | latch fault calibrated out | the latch bench and the latch_missized fault, with the reach from the committed sizing in the patch's first lines | not built yet: needs the sizing, the calibration and the tdc16 layout |
| DR-2 | trim coverage sized on too few draws | the stage bench with the latches of its own and the previous stage, the 4-sigma scaling and the proving runs | not built yet: the sizing tool starts in the next issue |
| DR-3 | signoff run does not fit two cores | the CI wall time of `bash .ci/run`, counted calibrations and the separate energy bench | not built yet: the whole run today holds only the central cells and the trim bench |
| DR-4 | calibration cannot be done in 40 decisions | the conversion count that the calibration prints | not built yet |
| DR-5 | pulse speed-up narrows pulses | the pulse bench on tdc16 | partly built: every data element of tdc_stage speeds up its rising output edge with a feed-forward nmos from VDD (XMDS, checked by tests/netlist.test and by signoff's lvs). The pulse bench is not built yet |
| DR-6 | column cannot give 17 codes | the column bench | not built yet |
| DR-7 | sizing cost and the illegal half-width unit | tests/sizing.test fails a sizing whose unit is under 0.30 um or whose half-width copy is under 0.15 um or off the grid. The stage generator draws a unit narrower than its contacts as a dogbone island. With the unit_half_width patch applied to a clean clone of commit c1881eb, `signoff run --only drc,lvs` passes both cells, and signoff's faults check catches the fault by spec:trim_step_min in every CI run (0.357 ps at sf in the verbose run on commit 42bd591) | built for the unit width. The sizing budget and the proving runs are not built yet |
| DR-8 | line nodes cannot be probed on a patched layout | CI, CO, DI and DO are ports of tdc_stage, labelled on metal2 in its top cell. signoff's lvs matches all 38 ports and tests/netlist.test checks the port list | built for the stage cell. Labels of the 32 nodes in the tdc16 top cell are not built yet |
| DR-9 | stage out of reach or latch at balance ends the run | the calibration's clamped codes and balance reads | not built yet |
