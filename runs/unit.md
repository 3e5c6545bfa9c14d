# Unit and element sizes on the inner node

The trim banks sit on the inner node of each element since design review DR-19. This record characterises the element and unit sizes that the starting point of sizing/tdc16.tcl was chosen from, with the `unit` command of the sizing tool at every corner of spec/tdc16.spec, without mismatch, on the schematic netlists. It also holds the need per drawn unit over 30 samples for the chosen sizes and the crossing of DR-24. The chosen sizes are k2_l020: converted-edge devices twice the earlier starting sizes (first inverter's nmos 1.00 um, second inverter's pmos 1.60 um), restoring devices of 0.50 um (first inverter's pmos) and 0.20 um (second inverter's nmos), and a unit of 0.30 x 0.20 um.

## Sizes and runs

runs/unit/sizings.tcl writes the nine sizing files k1_l020 to k3_l040. The converted-edge devices of both elements are the starting sizes of commit 41fba85 (first inverter's nmos 0.50 um, second inverter's pmos 0.80 um) times 1, 2 and 3, the restoring devices are 0.50 and 0.20 um at every factor, and the unit is 0.30 um wide and 0.20, 0.26 or 0.40 um long. Every bank holds 16 units with no skew units, and the latch and the speed-up (0.30 um) are those of the starting sizes. It also writes runs/unit/symmetric.tcl, the symmetric starting elements of commit 41fba85 with the chosen unit, and runs/unit/symmetric2.tcl, the same elements twice as wide, whose converted-edge devices equal those of k2_l020.

| run | commit | command | workers | wall time |
|---|---|---|---|---|
| the nine sizes | 309c31f | `tclsh cusvern/cusvern.tcl unit spec/tdc16.spec --sizing runs/unit/NAME.tcl --workers 2`, three at a time | 2 each | 14 min each |
| k2_l020 with samples | 13c1348 | the same with `--samples --resume --workers 6` | 6 | 20 min 25 s, 6102 transients |
| symmetric, symmetric2 | 13c1348 | the same without `--samples` | 2 each | 16 min 32 s and 16 min 2 s |
| crossing of DR-24 | 13c1348 | `tclsh cusvern/cusvern.tcl unit spec/crossing_low.spec` and `spec/crossing_high.spec`, sizing/tdc16.tcl | 2 | 2 min 50 s and 2 min 34 s |

Each run gives, at every corner: d_off, the delay of one unit added disabled to the inner node against none; s, the delay that enabling it adds on the converted (rising output) edge and on the trailing edge; the same for its half-width copy; the least and greatest step over every code of both banks of 16 units from the bank sweeps; the energy that the stage under test draws over one rising and one falling edge at codes 0, +16 and -16, both elements without the latch; and the clock element's trailing edge at code +16. The fits and the added units run at a 1 ps time step, the bank sweeps and the samples at 2 ps.

## Results

The table gives the worst or named figure over the nine corners. The ratio d_off / s is taken on both banks. s is the lesser bank's step at ff_cold, the weakest corner of every size, and the half-width copy's least step lies at ff_cold as well. The energies are of one stage, both lines, at tt and at ff_cold.

| sizes | d_off / s | s at ff_cold ps | half-width copy ps | bank steps ps | stage fJ at 0, tt / ff_cold | at +16, tt / ff_cold | trailing edge at +16 ps, ss_cold / ss_hot |
|---|---|---|---|---|---|---|---|
| k1_l020 | 0.89 to 1.41 | 1.327 | 0.706 | 1.293 to 3.133 | 52.8 / 66.1 | 59.9 / 76.4 | 394 / 391 |
| k1_l026 | 0.65 to 0.99 | 1.918 | 1.019 | 1.862 to 4.724 | 54.0 / 67.5 | 64.6 / 82.6 | 432 / 429 |
| k1_l040 | 0.41 to 0.61 | 3.245 | 1.718 | 2.512 to 8.509 | 56.6 / 70.8 | 75.5 / 97.2 | 516 / 515 |
| k2_l020 | 0.90 to 1.45 | 0.691 | 0.369 | 0.666 to 1.397 | 64.0 / 80.2 | 71.1 / 90.5 | 474 / 471 |
| k2_l026 | 0.65 to 1.02 | 1.001 | 0.533 | 0.952 to 2.108 | 65.1 / 81.5 | 75.7 / 96.7 | 512 / 510 |
| k2_l040 | 0.42 to 0.63 | 1.703 | 0.906 | 1.459 to 3.813 | 67.8 / 84.7 | 86.7 / 111.2 | 600 / 599 |
| k3_l020 | 0.91 to 1.47 | 0.470 | 0.249 | 0.444 to 0.893 | 75.5 / 94.7 | 82.7 / 105.0 | 552 / 549 |
| k3_l026 | 0.66 to 1.03 | 0.681 | 0.362 | 0.637 to 1.337 | 76.7 / 96.0 | 87.3 / 111.2 | 591 / 589 |
| k3_l040 | 0.42 to 0.64 | 1.161 | 0.618 | 1.002 to 2.397 | 79.3 / 99.2 | 98.2 / 125.8 | 681 / 681 |
| symmetric | 0.89 to 1.41 | 1.357 | 0.723 | 1.336 to 3.162 | 59.9 / 75.0 | 67.1 / 85.4 | 231 / 229 |
| symmetric2 | 0.91 to 1.46 | 0.716 | 0.383 | 0.698 to 1.430 | 84.7 / 105.9 | 92.0 / 116.3 | 155 / 155 |

On the output node, in the grid runs of runs/sizing.md (section "Why the count runs away"), the starting unit of 0.30 x 0.26 um had d_off / s of 2.0 at tt, 4.9 at ss_cold and 1.5 at ff_cold (d_off 2.07, 3.64 and 1.28 ps, s 1.04, 0.74 and 0.88 ps), and a need per unit of 0.27 to 1.21.

Three rules pick the sizes. The half-width copy must step at most 0.45 ps, the least step of a bank at least 0.5 ps, the greatest at most 3 ps, and the energy is the least of those that pass. Only k2_l020 and k3_l026 pass all three: k1 steps far too coarsely, k3_l020 steps 0.470 ps at ff_cold, and every longer unit leaves its half-width copy above 0.45 ps. k2_l020 draws 80.2 fJ a stage at code 0 at ff_cold against 96.0 fJ for k3_l026, so it is the chosen starting point, although its ratio d_off / s is higher (up to 1.45 at ss_cold against 1.03), because a short unit carries more overlap capacitance against its channel. Its half-width copy lies 0.081 ps under 0.45 ps and its least step 0.166 ps over 0.5 ps.

The step of a unit falls along the bank on the inner node, by up to about a seventh over 16 units for k2_l020 (0.781 to 0.666 ps at ff_cold), and by a third for the long units of k1. A disabled unit of the chosen size adds 0.90 to 1.45 times the delay that enabling it adds, against 1.5 to 4.9 on the output node. The trailing edge at code +16 takes 474 ps at ss_cold, well inside the 5 ns between conversions.

## Chosen sizes at every corner

k2_l020, with sigma_rel and the need per drawn unit from 30 samples (seeds 1 to 30) at every corner. sigma_rel is the code-width sigma of the corner's samples over its mean nominal element delay, and the need is the larger of the two banks. It lies between 0.142 and 0.278, highest at ss_cold, and below 0.5 at every corner.

| corner | d_off ps, clock / data | s ps, clock / data | s on the trailing edge ps | d_off / s | half-width copy ps | bank steps ps | stage fJ at 0 / +16 / -16 | trailing edge at +16 ps | sigma_rel | need per unit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.078 / 0.967 | 0.986 / 0.900 | 3.06 / 3.11 | 1.09 / 1.07 | 0.522 / 0.480 | 0.881 to 0.994 | 64.0 / 71.1 / 71.5 | 295 | 0.0411 | 0.180 |
| ss_cold | 1.753 / 1.619 | 1.207 / 1.138 | 4.34 / 4.40 | 1.45 / 1.42 | 0.627 / 0.591 | 1.130 to 1.256 | 50.5 / 55.1 / 55.3 | 474 | 0.0478 | 0.278 |
| ss_hot | 1.766 / 1.590 | 1.376 / 1.265 | 4.30 / 4.36 | 1.28 / 1.26 | 0.720 / 0.663 | 1.251 to 1.397 | 50.3 / 55.2 / 55.4 | 471 | 0.0447 | 0.230 |
| ff_cold | 0.712 / 0.635 | 0.764 / 0.691 | 2.23 / 2.27 | 0.93 / 0.92 | 0.412 / 0.369 | 0.666 to 0.781 | 80.2 / 90.5 / 91.0 | 195 | 0.0384 | 0.143 |
| ff_hot | 0.803 / 0.700 | 0.895 / 0.779 | 2.60 / 2.63 | 0.90 / 0.90 | 0.477 / 0.410 | 0.708 to 0.912 | 81.7 / 92.7 / 93.2 | 222 | 0.0395 | 0.142 |
| sf_cold | 1.102 / 1.007 | 0.964 / 0.903 | 2.69 / 2.74 | 1.14 / 1.11 | 0.508 / 0.475 | 0.893 to 0.990 | 63.9 / 70.6 / 70.9 | 283 | 0.0415 | 0.190 |
| sf_hot | 1.165 / 1.042 | 1.104 / 1.009 | 2.93 / 2.98 | 1.06 / 1.03 | 0.580 / 0.532 | 0.976 to 1.115 | 64.2 / 71.3 / 71.6 | 303 | 0.0414 | 0.175 |
| fs_cold | 1.020 / 0.915 | 0.940 / 0.849 | 3.25 / 3.29 | 1.08 / 1.08 | 0.500 / 0.456 | 0.829 to 0.951 | 64.3 / 71.8 / 72.2 | 292 | 0.0408 | 0.177 |
| fs_hot | 1.117 / 0.978 | 1.101 / 0.969 | 3.51 / 3.54 | 1.02 / 1.01 | 0.589 / 0.518 | 0.926 to 1.115 | 64.5 / 72.5 / 72.9 | 314 | 0.0406 | 0.165 |

The least step of the sweeps, 0.666 ps, lies on the data bank at code 16 at ff_cold, and the greatest, 1.397 ps, on the clock bank at ss_hot. Over the 30 samples the code width at code 0 has a sigma of 1.69 ps at ff_cold, 2.73 ps at tt and 5.05 ps at ss_cold.

k3_l026, the other size that passes, for comparison:

| corner | d_off ps, clock / data | s ps, clock / data | s on the trailing edge ps | d_off / s | half-width copy ps | bank steps ps | stage fJ at 0 / +16 / -16 | trailing edge at +16 ps |
|---|---|---|---|---|---|---|---|---|
| tt | 0.738 / 0.690 | 0.940 / 0.892 | 4.58 / 4.64 | 0.79 / 0.77 | 0.500 / 0.476 | 0.861 to 0.958 | 76.7 / 87.3 / 87.6 | 370 |
| ss_cold | 1.183 / 1.131 | 1.144 / 1.115 | 6.47 / 6.56 | 1.03 / 1.02 | 0.596 / 0.582 | 1.094 to 1.166 | 60.6 / 67.4 / 67.6 | 591 |
| ss_hot | 1.211 / 1.131 | 1.330 / 1.266 | 6.55 / 6.62 | 0.91 / 0.89 | 0.697 / 0.664 | 1.236 to 1.337 | 60.3 / 67.7 / 67.9 | 589 |
| ff_cold | 0.493 / 0.453 | 0.721 / 0.681 | 3.29 / 3.33 | 0.68 / 0.67 | 0.391 / 0.362 | 0.637 to 0.743 | 96.0 / 111.2 / 111.7 | 245 |
| ff_hot | 0.556 / 0.504 | 0.846 / 0.766 | 3.93 / 3.95 | 0.66 / 0.66 | 0.444 / 0.408 | 0.677 to 0.860 | 98.4 / 114.8 / 115.2 | 283 |
| sf_cold | 0.753 / 0.712 | 0.914 / 0.886 | 3.96 / 4.03 | 0.82 / 0.80 | 0.478 / 0.468 | 0.869 to 0.927 | 76.7 / 86.4 / 86.7 | 353 |
| sf_hot | 0.800 / 0.744 | 1.056 / 1.000 | 4.43 / 4.49 | 0.76 / 0.74 | 0.559 / 0.528 | 0.939 to 1.067 | 77.2 / 87.8 / 88.1 | 381 |
| fs_cold | 0.701 / 0.653 | 0.890 / 0.841 | 4.83 / 4.89 | 0.79 / 0.78 | 0.481 / 0.450 | 0.805 to 0.905 | 77.0 / 88.0 / 88.4 | 366 |
| fs_hot | 0.772 / 0.704 | 1.050 / 0.967 | 5.33 / 5.36 | 0.73 / 0.73 | 0.565 / 0.518 | 0.897 to 1.060 | 77.4 / 89.3 / 89.7 | 397 |

## Symmetric element

The skewed element draws less than a symmetric one of the same step. symmetric2 has the converted-edge devices of k2_l020 and restoring devices as wide (first inverter's pmos 2.00 um, second inverter's nmos 0.80 um), and steps 0.716 ps at ff_cold against 0.691 ps. At ff_cold it draws 105.9 fJ a stage at code 0 and 116.3 fJ at +16, against 80.2 and 90.5 fJ for k2_l020, so the skew saves 24 % and 22 %, and its converted edge takes 58.5 ps against 44.7 ps (fit intercepts). Its trailing edge is three times faster (155 against 474 ps at +16 at ss). The symmetric element as drawn before (symmetric) steps 1.36 to 3.16 ps with the chosen unit, too coarse for the window.

## Crossing of DR-24

sf at 1.08 V and 125 C and fs at 1.32 V and -40 C were run on sizing/tdc16.tcl (k2_l020) beside ss and ff at the same points. Over every code of both banks, sf steps 1.134 to 1.263 ps against 1.251 to 1.397 ps for ss, and fs steps 0.725 to 0.854 ps against 0.666 to 0.781 ps for ff. The half-width copy on the clock bank steps 0.450 ps at fs against 0.412 ps at ff. So ss and ff bound the step on both sides, and no corner is added to the sizing.

## Time step and read time

The bank sweep of k3_l026 at ff_hot was run at four time steps by a script outside the repository that set cusvern::bench::step_ps, on the bench of commit 309c31f. At a 5 ps time step the first steps of the clock bank read 0.913, 0.856, 0.816, 0.792 ps for the first codes, against 0.853, 0.845, 0.838, 0.834 ps at 0.5 ps. At 2 ps they lay within 0.03 ps and at 1 ps within 0.005 ps of the 0.5 ps run, so the fits and the added units run at 1 ps and the rest at 2 ps. Over the whole bank the delay fit's worst point lay up to 0.15 ps from its line on the chosen sizes (these runs, with the fit over 16 units and a flag at 0.25 ps), because the step falls along the bank. The tool now fits the first half of the bank and flags a fit above 0.1 ps again.

The first sample run of k2_l020 read each latch four element delays after its clock edge, as the stage bench did for the earlier, slower elements, and gave a code-width sigma of 28.7 ps at ss_cold and 10.0 ps at ss_hot. The latch had not decided at that read: at ss_cold, seed 1, the first threshold read 79.84 ps with four delays, 41.70 ps with eight and 40.97 ps with 12, 16 and 24 delays. The stage bench and the latch bench now read 12 delays after the clock edge, and the run above is the one made after that change. The same run of k3_l026 with the early read failed six samples at ss_cold and was not repeated.

## Code width at the nominal latch decisions

`tclsh runs/unit/nominal_width.tcl build/nominal_width` on commit 890ea76 with that script added (after `make netlist`, 2 workers, 2 min 55 s) builds the deck of the test stage-width-nominal at tt without mismatch on sizing/tdc16.tcl, once with no skew units and once with four on the clock node. The alike elements of k2_l020 cross 1.662 ps apart with no skew unit, and the code width at the latch decisions is 1.849 ps. With four skew units the crossing skew is 10.454 ps and the code width 10.517 ps, so each skew unit adds about 2.2 ps, near d_off plus s of one unit at tt. The test draws the four skew units and holds the crossing skew above 2 ps and the code width within 2 ps of it.
