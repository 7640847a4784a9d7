# Double-tail comparator sizing

This report was written by blocks/te_comparator/size.tcl --cell dt_comparator from the start point blocks/dt_comparator/sizes.tcl. Of 2 candidates, build/sizing-dt/c002 was chosen, and it meets the target of every row that was run.

## Reference

The targets of the offset_sigma and energy rows come from the TE comparator at its sizes in blocks/te_comparator/sizes.tcl, run in the same study at tt_1v20_27.

| Row | TE comparator | Crossing | Run | Double-tail target |
|---|---|---|---|---|
| energy | 141 | tt_1v20_27, Vcm 1.1 V | build/sizing-dt/reference/transient/tt_1v20_27 | 141 |
| offset_sigma | 6.628 | tt_1v20_27, 30 samples | build/sizing-dt/reference/offset/tt_1v20_27 | 5.965 to 7.291 |

Among the candidates that meet every binding target, the one with the lowest worst delay was chosen.

## Margins

Each row gives the worst figure over its corners and every Vcm the bench sweeps, and the crossing that gave it.

| Row | Figure | Worst | Crossing | Limit | Target | Margin to limit | Margin to target | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| delay | transient.delay_ps (ps) | 339 | ss_1v08_125, Vcm 0.98 V | 350 | none | 11 | none | meets target (reported only) | build/sizing-dt/c002/transient/ss_1v08_125 |
| energy | transient.energy_fj (fJ) | 128.9 | tt_1v20_27, Vcm 1.1 V | 150 | 141 | 21.12 | 12.13 | meets target | build/sizing-dt/c002/transient/tt_1v20_27 |
| sign | transient.sign_ratio | 0.8043 | ss_1v08_m40, Vcm 0.98 V | 0.5 | 0.6 | 0.3043 | 0.2043 | meets target | build/sizing-dt/c002/transient/ss_1v08_m40 |
| offset_sigma | offset.offset_mv (mV) | 6.472 | tt_1v20_27, 30 samples | 8 | 5.965 to 7.291 | 1.528 | 0.5071 | meets target | build/sizing-dt/c002/offset/tt_1v20_27 |
| offset_3sigma | offset.offset_mv (mV) | -21.11 | tt_1v20_27, 30 samples, mean -1.697, sigma 6.472 | 24 | 24 | 2.886 | 2.886 | meets target | build/sizing-dt/c002/offset/tt_1v20_27 |
| leakage | leakage.idd_ua (uA) | 0.08095 | ff_1v32_125, Vcm 1.22 V | 1 | none | 0.9191 | none | meets target (reported only) | build/sizing-dt/c002/leakage/ff_1v32_125 |
| kickback | kickback.kickback_mv (mV) | 62.19 | ff_1v32_m40, Vcm 1.22 V | 10 | none | -52.19 | none | misses limit (reported only) | build/sizing-dt/c002/kickback/ff_1v32_m40 |

## Crossings

The worst figure of each row at each of its corners, and at each common mode the bench sweeps, from the sweep's runs of the chosen point.

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| delay | tt_1v20_27 | 0.7 V: 214.8, 0.9 V: 209.3, 1.1 V: 216.9 | 216.9 | build/sizing-dt/c002/transient/tt_1v20_27 |
| delay | ss_1v08_m40 | 0.7 V: 274.4, 0.84 V: 285.3, 0.98 V: 299.8 | 299.8 | build/sizing-dt/c002/transient/ss_1v08_m40 |
| delay | ss_1v08_125 | 0.7 V: 335.3, 0.84 V: 332.1, 0.98 V: 339 | 339 | build/sizing-dt/c002/transient/ss_1v08_125 |
| delay | ff_1v32_m40 | 0.7 V: 148.8, 0.96 V: 139.7, 1.22 V: 147.7 | 148.8 | build/sizing-dt/c002/transient/ff_1v32_m40 |
| delay | ff_1v32_125 | 0.7 V: 200.5, 0.96 V: 185.8, 1.22 V: 200.5 | 200.5 | build/sizing-dt/c002/transient/ff_1v32_125 |
| delay | ff_1v08_125 | 0.7 V: 232.2, 0.84 V: 229.9, 0.98 V: 239.7 | 239.7 | build/sizing-dt/c002/transient/ff_1v08_125 |
| energy | tt_1v20_27 | 0.7 V: 124.7, 0.9 V: 123.9, 1.1 V: 128.9 | 128.9 | build/sizing-dt/c002/transient/tt_1v20_27 |
| sign | tt_1v20_27 | 0.7 V: 0.9987, 0.9 V: 0.9987, 1.1 V: 0.9987 | 0.9987 | build/sizing-dt/c002/transient/tt_1v20_27 |
| sign | ss_1v08_m40 | 0.7 V: 0.992, 0.84 V: 0.9373, 0.98 V: 0.8043 | 0.8043 | build/sizing-dt/c002/transient/ss_1v08_m40 |
| sign | ss_1v08_125 | 0.7 V: 0.9948, 0.84 V: 0.9938, 0.98 V: 0.9925 | 0.9925 | build/sizing-dt/c002/transient/ss_1v08_125 |
| sign | ff_1v32_m40 | 0.7 V: 0.9988, 0.96 V: 0.9988, 1.22 V: 0.9988 | 0.9988 | build/sizing-dt/c002/transient/ff_1v32_m40 |
| sign | ff_1v32_125 | 0.7 V: 0.9989, 0.96 V: 0.9989, 1.22 V: 0.9989 | 0.9989 | build/sizing-dt/c002/transient/ff_1v32_125 |
| sign | ff_1v08_125 | 0.7 V: 0.9987, 0.84 V: 0.9987, 0.98 V: 0.9987 | 0.9987 | build/sizing-dt/c002/transient/ff_1v08_125 |
| offset_sigma | tt_1v20_27 |  | 6.472 | build/sizing-dt/c002/offset/tt_1v20_27 |
| offset_3sigma | tt_1v20_27 |  | -21.11 | build/sizing-dt/c002/offset/tt_1v20_27 |
| leakage | ff_1v32_125 | 0.7 V: 0.07465, 0.96 V: 0.078, 1.22 V: 0.08095 | 0.08095 | build/sizing-dt/c002/leakage/ff_1v32_125 |
| leakage | ff_1v08_125 | 0.7 V: 0.06762, 0.84 V: 0.06944, 0.98 V: 0.07113 | 0.07113 | build/sizing-dt/c002/leakage/ff_1v08_125 |
| kickback | ff_1v32_m40 | 0.7 V: 39.17, 0.96 V: 52.23, 1.22 V: 62.19 | 62.19 | build/sizing-dt/c002/kickback/ff_1v32_m40 |

## Offset by device group

Each group keeps its own mismatch and every other device has it switched off with the kit's mm_ok=0, over the seeds of the offset_sigma row. Switching mismatch off changes the draws that the remaining devices get, so a group is compared with the full run only as a sigma. The groups add as variances, and the root sum of squares of the groups is set beside the full figure of the sweep.

| Group | Devices | tt_1v20_27 (mV) |
|---|---|---|
| input pair | M6, M7 | 4.51 |
| M8-9 | M8, M9 | 3.47 |
| M0-1 | M0, M1 | 6.55 |
| M2-3 | M2, M3 | 0.378 |
| M4-5 | M4, M5 | 0.172 |
| rest | M11, M10, MD1, MD0 | 0.00357 |
| root sum of squares | | 8.69 |
| every device | | 6.47 |

Samples per group and corner: 30. Runs: build/sizing-dt/c002/split/GROUP/offset/CORNER.

## Sizes

| Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|
| M0 | 3.6 | 0.13 | 1 |
| M1 | 3.6 | 0.13 | 1 |
| M2 | 1.2 | 0.13 | 1 |
| M3 | 1.2 | 0.13 | 1 |
| M4 | 0.4 | 0.13 | 1 |
| M5 | 0.4 | 0.13 | 1 |
| M6 | 0.75 | 0.2 | 8 |
| M7 | 0.75 | 0.2 | 8 |
| M8 | 0.75 | 0.13 | 2 |
| M9 | 0.75 | 0.13 | 2 |
| M10 | 0.3 | 0.5 | 2 |
| M11 | 1.5 | 0.13 | 2 |
| MD0 | 0.6 | 0.13 | 1 |
| MD1 | 1.0 | 0.13 | 1 |

## Candidates

Each candidate's changes from the start point and the worst figure of each row over the sweep's samples.

| Candidate | Changes | delay | energy | sign | offset_sigma | offset_3sigma | leakage | kickback | Smallest margin to target, relative | Meets every target | Failed runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| build/sizing-dt/c001 | M0_w 3.6, M1_w 3.6, M8_w 0.75, M8_nf 2, M9_w 0.75, M9_nf 2 | 328.2 | 126.2 | 0.5162 | 6.434 | -20.98 | 0.08095 | 62.17 | -0.14 | no | 0 |
| build/sizing-dt/c002 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M8_w 0.75, M8_nf 2, M9_w 0.75, M9_nf 2 | 339 | 128.9 | 0.8043 | 6.472 | -21.11 | 0.08095 | 62.19 | 0.0695 | yes | 0 |

