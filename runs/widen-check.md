# Widening check at tt

The trim bench gives widen_min_ps as the data element's falling delay minus the clock element's rising delay, each measured from its own input edge. This record reads the same quantity at tt in another way, from a hand-written deck. One pulse drives both lines, and the deck measures the window from the clock line's rising edge to the data line's falling edge at the input of the stage under test and at its output. The widening is the output window minus the input window, which equals the difference of the two delays, so the deck checks the trim bench's edges, code setting and arithmetic.

## Run

`taskset -c 4,5 make widen-check` was run from the top of the repository on commit 995da83 with benches/widen_check.sp as committed after it (START held high 200 ps longer, because both elements are slower with the sense-amplifier latch). The target runs `signoff extract` for tdc_stage and tdc_latch into build/widen_check, copies benches/widen_check.sp and the kit's .spiceinit there, adds `set num_threads=1` and runs `ngspice -b`. benches/widen_check.tcl then compares the deck's widening with widen_min_ps in build/signoff/tdc16/spec/trim/tt/post.log, from the sign-off run of commit 995da83 in runs/trim.md, and fails when the two differ by more than 10 % of the trim bench's figure or lie at different codes. The subcircuits of both cells that it wrote were compared with the cells.spice of the trim bench's run at tt and are the same line for line.

| item | setting |
|---|---|
| corner | tt, 1.2 V, 27 C, no mismatch |
| stage under test | code 16: every TC line at VSS, every TD line at VDD |
| driver and load | tdc_stage at code 0 |
| latches | tdc_latch, the sense amplifier with its hold stage, on the input, output and load output node pairs |
| START | 20 ps ramps, rises at 20 ps, falls at 640 ps, into CI and DI of the driver |

Code 16 is the code of the least widening at tt. The deck fails when an edge does not cross VDD/2 or when an output of the stage under test has not settled at 90 % of the supply when START falls. This was tried once with a node name that does not exist and once with START falling at 290 ps, on copies of the deck, and both stopped with an error.

## Readings

| figure | value (ps) |
|---|---|
| input window, CI rising to DI falling | 629.781 |
| output window, CO rising to DO falling | 616.930 |
| widening, hand deck | -12.850 |
| widen_min_ps, trim bench at tt, code 16 | -12.752 |
| ratio, hand deck over trim bench | 1.0077 |

The two figures agree within 0.8 %. START falls in the trim bench 10 ps after the later output settled at either end of the code range, and at 640 ps in this deck. On commit c0f0c6b, with the NAND arbiter and START falling at 440 ps, the deck gave -8.026 ps against -8.029 ps.

Only tt and code 16 were run. Other corners, other codes and mismatch were not, and the figures hold for the latch of commit 995da83 only.

## On the moved bank

`taskset -c 6,7 make widen-check` on commit 13c1348, after the sign-off run of runs/trim.md, stopped with `the hand deck runs code 16, but the trim bench's least widening lies at code 15`. The deck itself ran and gave a widening of 272.118 ps at tt and code 16. The trim bench's widening at code 16 is 279.10 ps (its trim_code line: clock rise 114.6 ps, data fall 393.7 ps), so the two agree within 2.6 % at that code, and its least, 277.10 ps, lies at code 15. The check compares only at the trim bench's least code, so it stays a miss until the jump of the trim bench's data fall at code 16 (2.9 ps above codes 11 to 15) is explained or the check reads the trim bench's widening at the deck's code.
