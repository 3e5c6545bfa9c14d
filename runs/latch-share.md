# Latch share of the code-width sigma

The code width of a stage is read at the decisions of its own latch and of the latch before, so its spread holds the difference of two latch offsets beside the element mismatch. The share of the latches is the code-width sigma of the stage bench when only the latches draw mismatch, with `unit --samples --mismatch latch` (README, Sizing tool). The share of the elements is the same with `--mismatch stage`. The stage is that of sizing/tdc16.tcl (k2_l020 of runs/unit.md, 16 units a bank on the inner node, no skew units), at code 0, on the schematic netlists.

## Runs

The spec is spec/latch_share.spec: tdc16's ranges at tt, ss_cold and ff_cold, 30 samples, seeds 1 to 30. Every run took about 30 minutes on 2 workers, with other runs on the other cores.

| latch | sizes (um, L 0.13) | command | transients |
|---|---|---|---|
| present, commit 95b9114 | inverter 1.20 / 1.20, input pair 1.00, tail 2 x 0.60, cross-coupled 0.60 p / 0.80 n, buffers and hold stage of that commit | `tclsh cusvern/cusvern.tcl unit spec/latch_share.spec --samples --mismatch latch --workers 2 --out FOLDER` in an unpacked copy of 95b9114 with this record's cusvern/ | 2034 |
| lean A, committed | input pair 0.50, tail 2 x 0.30, cross-coupled nmos 0.30, every other device 0.15 | the same in this commit with `--sizing` of sizing/tdc16.tcl | 2034 |
| lean B | input pair 0.30, tail 2 x 0.20, the rest as A | the same with latch_in_w 0.30 and latch_tail_w 0.20 | 2062 |
| elements of A | as A | the same with `--mismatch stage` | 2034 |

| corner | present | lean A | lean B | elements | A with elements, root sum of squares |
|---|---|---|---|---|---|
| tt | 2.48 | 4.02 | 4.60 | 1.83 | 4.42 |
| ss_cold | 4.52 | 7.78 | 9.10 | 3.63 | 8.59 |
| ff_cold | 1.53 | 2.41 | 2.75 | 1.13 | 2.66 |

All figures are code-width sigmas in ps over the 30 samples. With every device drawing mismatch, the present latch and the same stage gave 2.73 ps at tt, 5.05 ps at ss_cold and 1.69 ps at ff_cold (runs/unit.md), so the latches were already most of the spread. The root sum of squares of the present latch's share and the elements' share (3.08, 5.80 and 1.90 ps) lies up to 15 % above those totals, so the sums below overstate the spread somewhat. The elements' share was run with the lean latch A as the load, and 30 samples leave each sigma uncertain by about 13 %, so the need figures below compare the latches and are no counts.

## Energy of the two sizes

| latch | greatest draw of a decision, tt | fast | fast_hot | memory at these corners |
|---|---|---|---|---|
| present | 54.87 fJ | | | 2.228 ps at tt |
| lean A | 14.82 fJ | 17.84 fJ | 18.77 fJ | at most 0.001 ps |
| lean B | 12.49 fJ | 15.16 fJ | 15.99 fJ | at most 0.002 ps |

The figures of A and of the present latch are those of runs/latch-memory.md. B ran in the same bench at tt, fast and fast_hot (`tclsh benches/latch_memory.tcl spec/tdc16.spec signoff/tdc16.limits.toml build/netlist/tdc_stage.spice B/tdc_latch.spice FOLDER fast fast_hot tt`).

## Choice

The need for units a bank at ss_cold is estimated as 4 sigma of the code width over the mean step of the drawn unit there (1.20 ps in the runs above), with sigma the root sum of squares of the elements' share and the latch's.

| latch | sigma at ss_cold, ps | 4 sigma / 1.20 ps | greatest draw of a decision |
|---|---|---|---|
| present | 5.80 | 19.3 | 54.87 fJ at tt |
| lean A | 8.59 | 28.6 | 18.77 fJ at fast_hot |
| lean B | 9.80 | 32.7 | 15.99 fJ at fast_hot |

Both lean sizes draw less than 20 fJ at every corner where they ran, and A, with the wider input pair and tail, asks for about 4 units fewer than B, so A is kept and is the latch of sizing/tdc16.tcl. Against the present latch it asks for about 9 units more a bank: the latch's share of the spread rises from 2.48 to 4.02 ps at tt, 4.52 to 7.78 ps at ss_cold and 1.53 to 2.41 ps at ff_cold. Every device of the lean latch but the input pair, the tail and the cross-coupled nmos is of minimum width, and the input pair is half as wide as the present latch's. The share of each device was not measured. A lean latch with a wider inverter or input pair would lower the need, but A leaves only 1.23 fJ under the limit at fast_hot, so a larger size was not tried. The small spec, which the tool sized on A, needed 15 units against 8 (runs/sizing.md).

## Not run

The share was not measured at the other corners of the spec, nor on the extracted cells. The elements-only run was made for A only, and each total is the root sum of squares of the two shares, not a run with every device drawing mismatch.
