# Double-tail comparator sizing

This report was written by blocks/te_comparator/size.tcl --cell dt_comparator from the start point blocks/dt_comparator/sizes.tcl. Of 32 candidates, build/sizing-dt/c018 was chosen, and it meets the target of every row that was run.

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
| delay | transient.delay_ps (ps) | 333.4 | ss_1v08_125, Vcm 0.7 V | 350 | none | 16.6 | none | meets target (reported only) | build/sizing-dt/c018/transient/ss_1v08_125 |
| energy | transient.energy_fj (fJ) | 129.4 | tt_1v20_27, Vcm 1.1 V | 150 | 141 | 20.57 | 11.59 | meets target | build/sizing-dt/c018/transient/tt_1v20_27 |
| sign | transient.sign_ratio | 0.6185 | ss_1v08_m40, Vcm 0.98 V | 0.5 | 0.6 | 0.1185 | 0.01851 | meets target | build/sizing-dt/c018/transient/ss_1v08_m40 |
| offset_sigma | offset.offset_mv (mV) | 6.7 | tt_1v20_27, 30 samples | 8 | 5.965 to 7.291 | 1.3 | 0.5911 | meets target | build/sizing-dt/c018/offset/tt_1v20_27 |
| offset_3sigma | offset.offset_mv (mV) | -20.61 | tt_1v20_27, 30 samples, mean -0.5117, sigma 6.7 | 24 | 24 | 3.389 | 3.389 | meets target | build/sizing-dt/c018/offset/tt_1v20_27 |
| leakage | leakage.idd_ua (uA) | 0.08109 | ff_1v32_125, Vcm 1.22 V | 1 | none | 0.9189 | none | meets target (reported only) | build/sizing-dt/c018/leakage/ff_1v32_125 |
| kickback | kickback.kickback_mv (mV) | 61.59 | ff_1v32_m40, Vcm 1.22 V | 10 | none | -51.59 | none | misses limit (reported only) | build/sizing-dt/c018/kickback/ff_1v32_m40 |

## Crossings

The worst figure of each row at each of its corners, and at each common mode the bench sweeps, from the sweep's runs of the chosen point.

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| delay | tt_1v20_27 | 0.7 V: 214.5, 0.9 V: 204.7, 1.1 V: 212 | 214.5 | build/sizing-dt/c018/transient/tt_1v20_27 |
| delay | ss_1v08_m40 | 0.7 V: 269.4, 0.84 V: 270.6, 0.98 V: 279.9 | 279.9 | build/sizing-dt/c018/transient/ss_1v08_m40 |
| delay | ss_1v08_125 | 0.7 V: 333.4, 0.84 V: 324.9, 0.98 V: 330.1 | 333.4 | build/sizing-dt/c018/transient/ss_1v08_125 |
| delay | ff_1v32_m40 | 0.7 V: 149.4, 0.96 V: 137.3, 1.22 V: 145.9 | 149.4 | build/sizing-dt/c018/transient/ff_1v32_m40 |
| delay | ff_1v32_125 | 0.7 V: 203.6, 0.96 V: 187.2, 1.22 V: 203.5 | 203.6 | build/sizing-dt/c018/transient/ff_1v32_125 |
| delay | ff_1v08_125 | 0.7 V: 232.3, 0.84 V: 228.5, 0.98 V: 238.9 | 238.9 | build/sizing-dt/c018/transient/ff_1v08_125 |
| energy | tt_1v20_27 | 0.7 V: 126.3, 0.9 V: 124.6, 1.1 V: 129.4 | 129.4 | build/sizing-dt/c018/transient/tt_1v20_27 |
| sign | tt_1v20_27 | 0.7 V: 0.9988, 0.9 V: 0.9988, 1.1 V: 0.9988 | 0.9988 | build/sizing-dt/c018/transient/tt_1v20_27 |
| sign | ss_1v08_m40 | 0.7 V: 0.9741, 0.84 V: 0.8091, 0.98 V: 0.6185 | 0.6185 | build/sizing-dt/c018/transient/ss_1v08_m40 |
| sign | ss_1v08_125 | 0.7 V: 0.9686, 0.84 V: 0.9554, 0.98 V: 0.9404 | 0.9404 | build/sizing-dt/c018/transient/ss_1v08_125 |
| sign | ff_1v32_m40 | 0.7 V: 0.9988, 0.96 V: 0.9988, 1.22 V: 0.9988 | 0.9988 | build/sizing-dt/c018/transient/ff_1v32_m40 |
| sign | ff_1v32_125 | 0.7 V: 0.9989, 0.96 V: 0.9989, 1.22 V: 0.9989 | 0.9989 | build/sizing-dt/c018/transient/ff_1v32_125 |
| sign | ff_1v08_125 | 0.7 V: 0.9987, 0.84 V: 0.9987, 0.98 V: 0.9986 | 0.9986 | build/sizing-dt/c018/transient/ff_1v08_125 |
| offset_sigma | tt_1v20_27 |  | 6.7 | build/sizing-dt/c018/offset/tt_1v20_27 |
| offset_3sigma | tt_1v20_27 |  | -20.61 | build/sizing-dt/c018/offset/tt_1v20_27 |
| leakage | ff_1v32_125 | 0.7 V: 0.07478, 0.96 V: 0.07813, 1.22 V: 0.08109 | 0.08109 | build/sizing-dt/c018/leakage/ff_1v32_125 |
| leakage | ff_1v08_125 | 0.7 V: 0.06766, 0.84 V: 0.06948, 0.98 V: 0.07117 | 0.07117 | build/sizing-dt/c018/leakage/ff_1v08_125 |
| kickback | ff_1v32_m40 | 0.7 V: 38.64, 0.96 V: 51.74, 1.22 V: 61.59 | 61.59 | build/sizing-dt/c018/kickback/ff_1v32_m40 |

## Offset by device group

Each group keeps its own mismatch and every other device has it switched off with the kit's mm_ok=0, over the seeds of the offset_sigma row. Switching mismatch off changes the draws that the remaining devices get, so a group is compared with the full run only as a sigma. The groups add as variances, and the root sum of squares of the groups is set beside the full figure of the sweep.

| Group | Devices | tt_1v20_27 (mV) |
|---|---|---|
| input pair | M6, M7 | 4.51 |
| M8-9 | M8, M9 | 3.41 |
| M0-1 | M0, M1 | 6.07 |
| M2-3 | M2, M3 | 0.28 |
| M4-5 | M4, M5 | 0.163 |
| rest | M11, M10, MD1, MD0 | 0 |
| root sum of squares | | 8.3 |
| every device | | 6.7 |

Samples per group and corner: 30. Runs: build/sizing-dt/c018/split/GROUP/offset/CORNER.

## Sizes

| Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|
| M0 | 3.6 | 0.13 | 1 |
| M1 | 3.6 | 0.13 | 1 |
| M2 | 0.6 | 0.13 | 1 |
| M3 | 0.6 | 0.13 | 1 |
| M4 | 0.4 | 0.13 | 1 |
| M5 | 0.4 | 0.13 | 1 |
| M6 | 0.75 | 0.2 | 8 |
| M7 | 0.75 | 0.2 | 8 |
| M8 | 1.5 | 0.13 | 1 |
| M9 | 1.5 | 0.13 | 1 |
| M10 | 0.3 | 0.5 | 2 |
| M11 | 1.5 | 0.13 | 2 |
| MD0 | 0.6 | 0.13 | 1 |
| MD1 | 1.0 | 0.13 | 1 |

## Candidates

Each candidate's changes from the start point and the worst figure of each row over the sweep's samples.

| Candidate | Changes | delay | energy | sign | offset_sigma | offset_3sigma | leakage | kickback | Smallest margin to target, relative | Meets every target | Failed runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| build/sizing-dt/c001 | M0_w 2.4, M1_w 2.4, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5 | 353.3 | 114.3 | 0.2902 | 7.251 | -22.33 | 0.07993 | 51.92 | -0.516 | no | 0 |
| build/sizing-dt/c002 | M0_w 2.4, M1_w 2.4, M8_w 1.5, M9_w 1.5 | 352.8 | 124.5 | 0.4014 | 6.568 | -20.13 | 0.08006 | 61.59 | -0.331 | no | 0 |
| build/sizing-dt/c003 | M0_w 2.4, M1_w 2.4, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5, M11_nf 4 | 330.5 | 123.6 | 0.2053 | 7.108 | -22.04 | 0.1155 | 51.93 | -0.658 | no | 0 |
| build/sizing-dt/c004 | M0_w 2.4, M1_w 2.4, M8_w 1.5, M9_w 1.5, M11_nf 4 | 314 | 133.1 | 0.3173 | 6.432 | -19.83 | 0.1157 | 61.6 | -0.471 | no | 0 |
| build/sizing-dt/c005 | M0_w 2.4, M1_w 2.4, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0 | 356.3 | 124.8 | 0.4702 | 6.524 | -20.18 | 0.08037 | 50.45 | -0.216 | no | 0 |
| build/sizing-dt/c006 | M0_w 2.4, M1_w 2.4, M8_w 2.0, M9_w 2.0 | 370.6 | 133 | 0.6255 | 5.926 | -18.26 | 0.08051 | 60.09 | -0.00537 | no | 0 |
| build/sizing-dt/c007 | M0_w 2.4, M1_w 2.4, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0, M11_nf 4 | 317.9 | 137.4 | 0.4019 | 6.401 | -19.89 | 0.116 | 50.46 | -0.33 | no | 0 |
| build/sizing-dt/c008 | M0_w 2.4, M1_w 2.4, M8_w 2.0, M9_w 2.0, M11_nf 4 | 332 | 145.1 | 0.6156 | 5.819 | -18.01 | 0.1161 | 60.1 | -0.0291 | no | 0 |
| build/sizing-dt/c009 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5 | 366.1 | 117 | 0.3443 | 7.329 | -22.59 | 0.07993 | 51.94 | -0.426 | no | 0 |
| build/sizing-dt/c010 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M8_w 1.5, M9_w 1.5 | 366.1 | 127.1 | 0.508 | 6.629 | -20.33 | 0.08006 | 61.61 | -0.153 | no | 0 |
| build/sizing-dt/c011 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5, M11_nf 4 | 350.8 | 126.2 | 0.2536 | 7.174 | -22.27 | 0.1155 | 51.95 | -0.577 | no | 0 |
| build/sizing-dt/c012 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M8_w 1.5, M9_w 1.5, M11_nf 4 | 322 | 135.9 | 0.4287 | 6.479 | -20 | 0.1157 | 61.62 | -0.286 | no | 0 |
| build/sizing-dt/c013 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0 | 365.9 | 127.3 | 0.6039 | 6.57 | -20.33 | 0.08037 | 50.47 | 0.00644 | yes | 0 |
| build/sizing-dt/c014 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M8_w 2.0, M9_w 2.0 | 379.4 | 135.6 | 0.8035 | 5.97 | -18.4 | 0.08051 | 60.12 | 0.000643 | yes | 0 |
| build/sizing-dt/c015 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0, M11_nf 4 | 325 | 139.9 | 0.5684 | 6.435 | -20.01 | 0.116 | 50.49 | -0.0526 | no | 0 |
| build/sizing-dt/c016 | M0_w 2.4, M1_w 2.4, M2_w 1.2, M3_w 1.2, M8_w 2.0, M9_w 2.0, M11_nf 4 | 338.6 | 147.6 | 0.867 | 5.85 | -18.12 | 0.1161 | 60.13 | -0.0468 | no | 0 |
| build/sizing-dt/c017 | M0_w 3.6, M1_w 3.6, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5 | 329.6 | 119.1 | 0.4264 | 7.354 | -22.74 | 0.08095 | 51.95 | -0.289 | no | 0 |
| build/sizing-dt/c018 | M0_w 3.6, M1_w 3.6, M8_w 1.5, M9_w 1.5 | 333.4 | 129.4 | 0.6185 | 6.7 | -20.61 | 0.08109 | 61.59 | 0.0309 | yes | 0 |
| build/sizing-dt/c019 | M0_w 3.6, M1_w 3.6, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5, M11_nf 4 | 303.5 | 130 | 0.2867 | 7.242 | -22.56 | 0.1169 | 51.95 | -0.522 | no | 0 |
| build/sizing-dt/c020 | M0_w 3.6, M1_w 3.6, M8_w 1.5, M9_w 1.5, M11_nf 4 | 294.7 | 138.6 | 0.4766 | 6.605 | -20.46 | 0.1171 | 61.59 | -0.206 | no | 0 |
| build/sizing-dt/c021 | M0_w 3.6, M1_w 3.6, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0 | 338.3 | 131.1 | 0.7385 | 6.58 | -20.41 | 0.0814 | 50.48 | 0.07 | yes | 0 |
| build/sizing-dt/c022 | M0_w 3.6, M1_w 3.6, M8_w 2.0, M9_w 2.0 | 352.6 | 138.5 | 0.8755 | 5.992 | -18.52 | 0.08153 | 60.09 | 0.00372 | yes | 0 |
| build/sizing-dt/c023 | M0_w 3.6, M1_w 3.6, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0, M11_nf 4 | 297.5 | 145.1 | 0.6536 | 6.499 | -20.26 | 0.1174 | 50.49 | -0.0288 | no | 0 |
| build/sizing-dt/c024 | M0_w 3.6, M1_w 3.6, M8_w 2.0, M9_w 2.0, M11_nf 4 | 310.8 | 153.1 | 0.8839 | 5.933 | -18.43 | 0.1175 | 60.09 | -0.0855 | no | 0 |
| build/sizing-dt/c025 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5 | 340 | 121.7 | 0.6638 | 7.412 | -22.94 | 0.08095 | 51.96 | -0.0167 | no | 0 |
| build/sizing-dt/c026 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M8_w 1.5, M9_w 1.5 | 341.9 | 132.1 | 0.8843 | 6.746 | -20.77 | 0.08109 | 61.61 | 0.0635 | yes | 0 |
| build/sizing-dt/c027 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 1.5, M9_w 1.5, M11_nf 4 | 318 | 132.6 | 0.4789 | 7.291 | -22.73 | 0.1169 | 51.97 | -0.202 | no | 0 |
| build/sizing-dt/c028 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M8_w 1.5, M9_w 1.5, M11_nf 4 | 301.1 | 141.3 | 0.8547 | 6.642 | -20.59 | 0.1171 | 61.61 | -0.00217 | no | 0 |
| build/sizing-dt/c029 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0 | 346 | 133.6 | 0.9369 | 6.619 | -20.55 | 0.0814 | 50.5 | 0.0527 | yes | 0 |
| build/sizing-dt/c030 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M8_w 2.0, M9_w 2.0 | 359.9 | 140.9 | 0.9747 | 6.027 | -18.64 | 0.08153 | 60.12 | 0.000709 | yes | 0 |
| build/sizing-dt/c031 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M6_nf 6, M7_nf 6, M8_w 2.0, M9_w 2.0, M11_nf 4 | 303.2 | 147.5 | 0.9541 | 6.526 | -20.36 | 0.1174 | 50.52 | -0.0463 | no | 0 |
| build/sizing-dt/c032 | M0_w 3.6, M1_w 3.6, M2_w 1.2, M3_w 1.2, M8_w 2.0, M9_w 2.0, M11_nf 4 | 316.2 | 155.5 | 0.9914 | 5.955 | -18.51 | 0.1175 | 60.13 | -0.103 | no | 0 |

