# Stage characterisation of tdc16

The sizing tool's stage bench was run on the schematic netlists of tdc_stage and tdc_latch at the starting sizes of sizing/tdc16.tcl (unit 0.30 x 0.26 um, 16 units a bank). It gives the element delay against load, the step of every candidate unit and the code width of the stage at its latch decisions, at the 9 corners of spec/tdc16.spec over 30 mismatch samples each (seeds 1 to 30).

## Run

| item | value |
|---|---|
| commit | cbf0be4, a clean clone |
| command | `CUSVERN_WORKERS=7 make size`, which runs `tclsh cusvern/cusvern.tcl size spec/tdc16.spec` |
| machine | 8 cores, 7 workers, no other simulation running |
| corners | tt (1.2 V, 27 C), ss at 1.08 V, ff at 1.32 V, sf and fs at 1.2 V, each at -40 C (cold) and 125 C (hot) |
| runs | 18 corner runs (fit and direct), 270 sample runs, none failed |
| stage-bench transients | 4599 in the sample runs, 72 in the corner runs |
| wall time | 471.5 s as printed by the tool, 7 min 52 s for the whole `make size` |

Every sample run took 17 transients (the crossing transient and 8 decisions for each of the two latches), except ss_hot sample 16. Its latch threshold lay 17.4 ps before the crossing prediction, outside the first 16 ps bracket, and it took 26 transients. The same seed ended the run of commit b91f3d9 with an error, before the bracket could move.

## Delay fits

Each element's rising delay was fitted against a load of 0, 4, 8, 12 and 16 enabled units of its own bank, without mismatch. The load is counted in fF as the charge of one drawn unit up to mid-supply over half the supply (the unit column).

| corner | clock ps/fF | clock ps | clock resid ps | data ps/fF | data ps | data resid ps | unit fF clock/data | skew ps | widen ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.144 | 111.05 | 0.006 | 3.811 | 102.24 | 0.019 | 0.261 / 0.263 | 8.82 | 4.02 |
| ss_cold | 6.298 | 181.89 | 0.011 | 5.949 | 171.07 | 0.011 | 0.121 / 0.121 | 10.82 | 12.48 |
| ss_hot | 6.470 | 176.12 | 0.012 | 6.066 | 163.27 | 0.017 | 0.200 / 0.200 | 12.85 | 13.84 |
| ff_cold | 2.586 | 71.29 | 0.014 | 2.398 | 65.09 | 0.040 | 0.357 / 0.349 | 6.24 | 3.77 |
| ff_hot | 2.885 | 76.91 | 0.022 | 2.486 | 69.15 | 0.050 | 0.416 / 0.414 | 7.79 | 6.56 |
| sf_cold | 3.603 | 104.05 | 0.019 | 3.343 | 97.84 | 0.017 | 0.195 / 0.199 | 6.19 | 14.37 |
| sf_hot | 3.770 | 107.17 | 0.010 | 3.469 | 99.60 | 0.013 | 0.271 / 0.272 | 7.58 | 15.79 |
| fs_cold | 4.329 | 113.46 | 0.008 | 3.961 | 103.52 | 0.024 | 0.277 / 0.278 | 9.95 | -3.58 |
| fs_hot | 4.739 | 116.94 | 0.025 | 4.117 | 104.50 | 0.040 | 0.347 / 0.347 | 12.45 | -0.09 |

Skew is the clock element's rising delay minus the data element's at code 0. Widen is the data element's falling delay minus the clock element's rising delay, which the plan needs at or above zero at every corner. It is negative at both fs corners, so case DR-11 stands at the starting sizes (signoff/pending, case:DR-11-widen). Every residual lies below the tool's 0.1 ps limit.

A first form of the fit loaded the nodes with ideal capacitors of 0 to 4 fF. On the data element its prediction for one unit fell 19 % short of the direct simulation at tt (0.836 against 0.997 ps), while the clock element's prediction passed. The likely cause is that a unit draws its charge between its threshold and mid-supply, late in the edge, where the data element's drive differs most from its average over the edge. That cause was not simulated apart. Loading the fit with units removed the error, as the next table shows.

## Direct unit step against the fit

The direct run drives TC[0], then TD[0], to VSS and reads the delay that the element gains. The prediction is the fit's slope times the drawn unit's charge.

| corner | clock direct ps | clock fit ps | ratio | data direct ps | data fit ps | ratio |
|---|---|---|---|---|---|---|
| tt | 1.101 | 1.080 | 1.019 | 0.997 | 1.000 | 0.997 |
| ss_cold | 0.769 | 0.760 | 1.012 | 0.720 | 0.719 | 1.002 |
| ss_hot | 1.313 | 1.294 | 1.015 | 1.236 | 1.213 | 1.019 |
| ff_cold | 0.945 | 0.924 | 1.023 | 0.877 | 0.836 | 1.049 |
| ff_hot | 1.191 | 1.201 | 0.991 | 1.010 | 1.028 | 0.982 |
| sf_cold | 0.696 | 0.701 | 0.993 | 0.671 | 0.666 | 1.008 |
| sf_hot | 1.034 | 1.021 | 1.012 | 0.949 | 0.944 | 1.005 |
| fs_cold | 1.253 | 1.198 | 1.046 | 1.101 | 1.103 | 0.999 |
| fs_hot | 1.709 | 1.645 | 1.039 | 1.426 | 1.429 | 0.998 |

Every ratio lies within 5 %. tests/stage.test holds the tt pair to 15 % in every CI run. A line at VSS adds delay at every corner, as the active-low enables need.

The drawn unit's charge at tt, 0.261 fF, lies between the two hand figures of runs/hand-step.md (0.236 fF with the electrical oxide, 0.310 fF with the oxide alone). The clock slope at tt, 4.144 ps/fF, is 3 % above the 4.02 ps/fF that `make hand-step` found with ideal capacitors on the extracted cell.

## Candidate steps

Steps of one unit through the fit, without mismatch, clock bank and data bank, at tt and at the slowest (ss_cold) and fastest (ff_cold) corners. The last two columns give the least step over both banks and all 9 corners, which every candidate takes at sf_cold, and the greatest, which every candidate takes at fs_hot.

| candidate (um) | tt clk/data | ss_cold clk/data | ff_cold clk/data | least, sf_cold | greatest, fs_hot |
|---|---|---|---|---|---|
| 0.30 x 0.13 | 0.324 / 0.298 | 0.279 / 0.264 | 0.300 / 0.279 | 0.219 | 0.459 |
| 0.30 x 0.16 | 0.467 / 0.427 | 0.341 / 0.322 | 0.428 / 0.394 | 0.293 | 0.693 |
| 0.30 x 0.20 | 0.699 / 0.641 | 0.484 / 0.457 | 0.622 / 0.565 | 0.425 | 1.056 |
| 0.30 x 0.26 | 1.080 / 1.000 | 0.760 / 0.719 | 0.924 / 0.836 | 0.666 | 1.645 |
| 0.30 x 0.32 | 1.483 / 1.376 | 1.079 / 1.022 | 1.231 / 1.117 | 0.930 | 2.258 |
| 0.30 x 0.40 | 2.041 / 1.892 | 1.546 / 1.462 | 1.646 / 1.505 | 1.295 | 3.097 |
| 0.40 x 0.13 | 0.425 / 0.392 | 0.372 / 0.351 | 0.391 / 0.365 | 0.289 | 0.599 |
| 0.40 x 0.16 | 0.610 / 0.557 | 0.454 / 0.429 | 0.555 / 0.512 | 0.385 | 0.899 |
| 0.40 x 0.20 | 0.909 / 0.832 | 0.642 / 0.607 | 0.804 / 0.732 | 0.557 | 1.367 |
| 0.40 x 0.26 | 1.402 / 1.297 | 1.007 / 0.952 | 1.195 / 1.081 | 0.870 | 2.124 |
| 0.40 x 0.32 | 1.923 / 1.785 | 1.428 / 1.351 | 1.593 / 1.442 | 1.214 | 2.915 |
| 0.40 x 0.40 | 2.646 / 2.453 | 2.042 / 1.932 | 2.130 / 1.937 | 1.691 | 3.997 |

Two candidates have a least step between 0.6 and 0.9 ps at the weakest corner, 0.30 x 0.26 um (the drawn unit) and 0.40 x 0.26 um.

## Code width over mismatch

The code width of a sample is the STOP delay at which this stage's latch changes its decision minus the delay at which the latch of the stage before changes, at code 0, so it holds the element mismatch and the difference of the two latch offsets.

| corner | width mean ps | width sigma ps | width least ps | width greatest ps | least widen ps | drawn step clk/data ps |
|---|---|---|---|---|---|---|
| tt | 6.19 | 4.25 | -2.01 | 15.84 | -4.57 | 1.087 / 0.991 |
| ss_cold | 6.58 | 8.15 | -7.50 | 23.00 | -9.39 | 0.773 / 0.712 |
| ss_hot | 8.72 | 7.48 | -5.13 | 25.11 | -3.50 | 1.306 / 1.206 |
| ff_cold | 4.61 | 2.43 | -0.30 | 10.10 | -0.78 | 0.918 / 0.833 |
| ff_hot | 6.29 | 2.42 | 1.35 | 11.64 | 2.14 | 1.204 / 1.025 |
| sf_cold | 3.85 | 4.11 | -3.23 | 12.68 | 4.61 | 0.721 / 0.661 |
| sf_hot | 5.23 | 3.92 | -1.98 | 14.05 | 7.25 | 1.029 / 0.937 |
| fs_cold | 7.26 | 4.38 | -1.35 | 16.99 | -12.28 | 1.202 / 1.090 |
| fs_hot | 9.75 | 4.15 | 0.96 | 19.13 | -7.90 | 1.654 / 1.423 |

These widths come from the bench of commit cbf0be4. The bench of commit b616cfd onwards draws the mismatch of each seed in another netlist order, and its width sigmas lie 30 to 33 % higher at every corner (runs/sizing.md).

The least widen over mismatch is negative at six corners, so DR-11 needs margin against mismatch, not only at the nominal point. The drawn step columns are the means over the samples.

The latch offsets dominate the spread. The offset of a latch is taken here as its threshold minus the crossing prediction, the arrival difference of its two inputs at mid-supply with STOP and START together. Over the 30 samples its sigma is 3.6 to 3.8 ps at tt, sf and fs, 2.0 to 2.1 ps at ff and 6.3 to 6.7 ps at ss, and the difference of the two offsets in a sample has a sigma of 4.5 ps at tt and 8.4 ps at ss_cold. The crossing skew of the elements alone has a sigma of 3.0 ps at tt and 5.4 ps at ss_cold. The first plan assumed 1.8 ps for the difference of the two offsets (DR-2). The present NAND arbiter is to be replaced for DR-12 and DR-14, and the selection of N must be made on the latch that replaces it.

## Checks of the method

At tt without mismatch, the stage bench's code width at the latch decisions is 8.07 ps against a crossing skew of 8.82 ps, because the two latches see edges of different slope (deck of the test stage-width-nominal, run on commit cbf0be4 with its own script). tests/stage.test holds the two within 2 ps in every CI run, so a swapped latch or edge would show.

The print step of 5 ps was compared with 1 ps on the fit and direct runs at tt and on the tt sample of seed 1, with the same pulse widths and read times (commit cbf0be4 with `cusvern::bench::step_ps` set from a script outside the repository). The delays and skews moved by 0.09 ps or less and the steps by 0.016 ps or less. Each latch threshold moved by one bisection cell of 0.125 ps, in opposite directions, so the code width moved by 0.24 ps. Both sample runs took 17 transients, and the 1 ps runs took about 4 times as long.

## Not run

The extracted stage cell was not used, so the wiring load of both nodes is missing from every figure. The 4-sigma scaling, the selection of the unit and of N, and the proving runs do not exist yet. Codes other than 0 were not simulated over mismatch.
