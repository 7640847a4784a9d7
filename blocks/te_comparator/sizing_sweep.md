# TE comparator sizing

This report was written by blocks/te_comparator/size.tcl from the start point blocks/te_comparator/sizes.tcl. Of 8 candidates, build/sizing/c003 was chosen, and it does not meet every target.

## Margins

Each row gives the worst figure over its corners and every Vcm the bench sweeps, and the crossing that gave it.

| Row | Figure | Worst | Crossing | Limit | Target | Margin to limit | Margin to target | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| delay | transient.delay_ps (ps) | 317.6 | ss_1v08_125, Vcm 0.98 V | 350 | 315 | 32.38 | -2.62 | misses target | build/sizing/c003/transient/ss_1v08_125 |
| energy | transient.energy_fj (fJ) | 141 | tt_1v20_27, Vcm 1.1 V | 150 | 140 | 8.984 | -1.016 | misses target | build/sizing/c003/transient/tt_1v20_27 |
| sign | transient.sign_ratio | 0.756 | ss_1v08_125, Vcm 0.7 V | 0.5 | 0.6 | 0.256 | 0.156 | meets target | build/sizing/c003/transient/ss_1v08_125 |
| t_window | transient.t_window_ps (ps) | 77.04 | fs_1v08_m40, Vcm 0.84 V, value 6 | 0 | 20 | 77.04 | 57.04 | meets target | build/sizing/c003/transient/fs_1v08_m40 |
| b_diff | transient.b_diff_mv (mV) | 0.17 | sf_1v08_m40, Vcm 0.7 V | none | none | none | none | reported | build/sizing/c003/transient/sf_1v08_m40 |
| offset_sigma | offset.offset_mv (mV) | 8.966 | fs_1v08_m40, 200 samples | 8 | 7 | -0.9657 | -1.966 | misses limit | build/sizing/c003/final/offset/fs_1v08_m40 |
| offset_3sigma | offset.offset_mv (mV) | 27.17 | fs_1v08_m40, 200 samples, mean 0.2761, sigma 8.966 | 24 | 24 | -3.173 | -3.173 | misses limit | build/sizing/c003/final/offset/fs_1v08_m40 |
| leakage | leakage.idd_ua (uA) | 0.1267 | ff_1v32_125, Vcm 0.96 V | 1 | 0.5 | 0.8733 | 0.3733 | meets target | build/sizing/c003/leakage/ff_1v32_125 |
| kickback | kickback.kickback_mv (mV) | 60.3 | ff_1v32_m40, Vcm 1.22 V | 10 | 10 | -50.3 | -50.3 | misses limit (reported only) | build/sizing/c003/kickback/ff_1v32_m40 |

## Crossings

The worst figure of each row at each of its corners, and at each common mode the bench sweeps, from the sweep's runs of the chosen point.

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| delay | ss_1v08_m40 | 0.7 V: 239.8, 0.84 V: 241.6, 0.98 V: 255 | 255 | build/sizing/c003/transient/ss_1v08_m40 |
| delay | ss_1v08_125 | 0.7 V: 312.5, 0.84 V: 305.2, 0.98 V: 317.6 | 317.6 | build/sizing/c003/transient/ss_1v08_125 |
| delay | fs_1v08_m40 | 0.7 V: 190.9, 0.84 V: 205.7, 0.98 V: 222.6 | 222.6 | build/sizing/c003/transient/fs_1v08_m40 |
| delay | tt_1v08_m40 | 0.7 V: 198.8, 0.84 V: 207.6, 0.98 V: 220.1 | 220.1 | build/sizing/c003/transient/tt_1v08_m40 |
| delay | sf_1v08_m40 | 0.7 V: 210.1, 0.84 V: 211.9, 0.98 V: 221.5 | 221.5 | build/sizing/c003/transient/sf_1v08_m40 |
| delay | fs_1v32_m40 | 0.7 V: 163.5, 0.96 V: 145.4, 1.22 V: 161.7 | 163.5 | build/sizing/c003/transient/fs_1v32_m40 |
| delay | ff_1v32_m40 | 0.7 V: 143.6, 0.96 V: 128.1, 1.22 V: 143.2 | 143.6 | build/sizing/c003/transient/ff_1v32_m40 |
| energy | tt_1v20_27 | 0.7 V: 140.9, 0.9 V: 136.4, 1.1 V: 141 | 141 | build/sizing/c003/transient/tt_1v20_27 |
| sign | ss_1v08_125 | 0.7 V: 0.756, 0.84 V: 0.7778, 0.98 V: 0.7755 | 0.756 | build/sizing/c003/transient/ss_1v08_125 |
| sign | ss_1v08_m40 | 0.7 V: 0.9522, 0.84 V: 0.9813, 0.98 V: 0.9815 | 0.9522 | build/sizing/c003/transient/ss_1v08_m40 |
| sign | tt_1v20_27 | 0.7 V: 0.9945, 0.9 V: 0.9946, 1.1 V: 0.9945 | 0.9945 | build/sizing/c003/transient/tt_1v20_27 |
| sign | fs_1v08_m40 | 0.7 V: 0.9957, 0.84 V: 0.9968, 0.98 V: 0.9964 | 0.9957 | build/sizing/c003/transient/fs_1v08_m40 |
| sign | tt_1v08_m40 | 0.7 V: 0.9939, 0.84 V: 0.9943, 0.98 V: 0.9941 | 0.9939 | build/sizing/c003/transient/tt_1v08_m40 |
| sign | sf_1v08_m40 | 0.7 V: 0.985, 0.84 V: 0.9848, 0.98 V: 0.9844 | 0.9844 | build/sizing/c003/transient/sf_1v08_m40 |
| sign | fs_1v32_m40 | 0.7 V: 0.9996, 0.96 V: 0.9997, 1.22 V: 0.9996 | 0.9996 | build/sizing/c003/transient/fs_1v32_m40 |
| sign | ff_1v32_m40 | 0.7 V: 0.9959, 0.96 V: 0.9959, 1.22 V: 0.9958 | 0.9958 | build/sizing/c003/transient/ff_1v32_m40 |
| t_window | fs_1v08_m40 | 0.7 V: 99.86, 0.84 V: 77.04, 0.98 V: 84.19 | 77.04 | build/sizing/c003/transient/fs_1v08_m40 |
| t_window | tt_1v08_m40 | 0.7 V: 117.1, 0.84 V: 89.49, 0.98 V: 91.07 | 89.49 | build/sizing/c003/transient/tt_1v08_m40 |
| t_window | sf_1v08_m40 | 0.7 V: 138.7, 0.84 V: 105.3, 0.98 V: 102.6 | 102.6 | build/sizing/c003/transient/sf_1v08_m40 |
| t_window | fs_1v32_m40 | 0.7 V: 125.1, 0.96 V: 88.55, 1.22 V: 120.8 | 88.55 | build/sizing/c003/transient/fs_1v32_m40 |
| t_window | ss_1v08_m40 | 0.7 V: 153.1, 0.84 V: 112.2, 0.98 V: 105.6 | 105.6 | build/sizing/c003/transient/ss_1v08_m40 |
| t_window | ff_1v32_m40 | 0.7 V: 117.3, 0.96 V: 89.38, 1.22 V: 117.6 | 89.38 | build/sizing/c003/transient/ff_1v32_m40 |
| b_diff | fs_1v08_m40 | 0.7 V: 9.885, 0.84 V: 16.56, 0.98 V: 21.53 | 9.885 | build/sizing/c003/transient/fs_1v08_m40 |
| b_diff | tt_1v08_m40 | 0.7 V: 1.484, 0.84 V: 2.915, 0.98 V: 4.25 | 1.484 | build/sizing/c003/transient/tt_1v08_m40 |
| b_diff | sf_1v08_m40 | 0.7 V: 0.17, 0.84 V: 0.213, 0.98 V: 0.26 | 0.17 | build/sizing/c003/transient/sf_1v08_m40 |
| b_diff | fs_1v32_m40 | 0.7 V: 1.722, 0.96 V: 5.114, 1.22 V: 7.755 | 1.722 | build/sizing/c003/transient/fs_1v32_m40 |
| b_diff | ss_1v08_m40 | 0.7 V: 0.203, 0.84 V: 0.36, 0.98 V: 0.583 | 0.203 | build/sizing/c003/transient/ss_1v08_m40 |
| b_diff | ff_1v32_m40 | 0.7 V: 1.359, 0.96 V: 3.991, 1.22 V: 5.943 | 1.359 | build/sizing/c003/transient/ff_1v32_m40 |
| offset_sigma | tt_1v20_27 |  | 6.628 | build/sizing/c003/offset/tt_1v20_27 |
| offset_sigma | fs_1v08_m40 |  | 7.657 | build/sizing/c003/offset/fs_1v08_m40 |
| offset_sigma | ff_1v32_m40 |  | 6.615 | build/sizing/c003/offset/ff_1v32_m40 |
| offset_sigma | ss_1v08_125 |  | 7.31 | build/sizing/c003/offset/ss_1v08_125 |
| offset_3sigma | tt_1v20_27 |  | 20.68 | build/sizing/c003/offset/tt_1v20_27 |
| offset_3sigma | fs_1v08_m40 |  | -22.99 | build/sizing/c003/offset/fs_1v08_m40 |
| offset_3sigma | ff_1v32_m40 |  | 20.83 | build/sizing/c003/offset/ff_1v32_m40 |
| offset_3sigma | ss_1v08_125 |  | 22.61 | build/sizing/c003/offset/ss_1v08_125 |
| leakage | ff_1v32_125 | 0.7 V: 0.123, 0.96 V: 0.1267, 1.22 V: 0.1267 | 0.1267 | build/sizing/c003/leakage/ff_1v32_125 |
| leakage | ff_1v08_125 | 0.7 V: 0.1116, 0.84 V: 0.1138, 0.98 V: 0.1138 | 0.1138 | build/sizing/c003/leakage/ff_1v08_125 |
| kickback | ff_1v32_m40 | 0.7 V: 37.41, 0.96 V: 50.67, 1.22 V: 60.3 | 60.3 | build/sizing/c003/kickback/ff_1v32_m40 |
| kickback | ff_1v32_125 | 0.7 V: 38.1, 0.96 V: 49.01, 1.22 V: 55.26 | 55.26 | build/sizing/c003/kickback/ff_1v32_125 |

The offset rows of the chosen point over 200 samples:

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| offset_sigma | tt_1v20_27 |  | 7.009 | build/sizing/c003/final/offset/tt_1v20_27 |
| offset_sigma | fs_1v08_m40 |  | 8.966 | build/sizing/c003/final/offset/fs_1v08_m40 |
| offset_sigma | ff_1v32_m40 |  | 6.814 | build/sizing/c003/final/offset/ff_1v32_m40 |
| offset_sigma | ss_1v08_125 |  | 7.951 | build/sizing/c003/final/offset/ss_1v08_125 |
| offset_3sigma | tt_1v20_27 |  | 21.32 | build/sizing/c003/final/offset/tt_1v20_27 |
| offset_3sigma | fs_1v08_m40 |  | 27.17 | build/sizing/c003/final/offset/fs_1v08_m40 |
| offset_3sigma | ff_1v32_m40 |  | 20.75 | build/sizing/c003/final/offset/ff_1v32_m40 |
| offset_3sigma | ss_1v08_125 |  | 24.17 | build/sizing/c003/final/offset/ss_1v08_125 |

## Offset by device group

Each group keeps its own mismatch and every other device has it switched off with the kit's mm_ok=0, over the seeds of the offset_sigma row. Switching mismatch off changes the draws that the remaining devices get, so a group is compared with the full run only as a sigma. The groups add as variances, and the root sum of squares of the groups is set beside the full figure of the sweep.

| Group | Devices | tt_1v20_27 (mV) | fs_1v08_m40 (mV) | ff_1v32_m40 (mV) | ss_1v08_125 (mV) |
|---|---|---|---|---|---|
| input pair | M8, M9 | 4.52 | 4.55 | 4.57 | 4.5 |
| M6-7 | M6, M7 | 3.02 | 3.06 | 2.7 | 4.12 |
| M4-5 | M4, M5 | 2.76 | 5.84 | 2.39 | 3.25 |
| M0-1 | M0, M1 | 1.95 | 1.94 | 2.16 | 2.29 |
| M2-3 | M2, M3 | 0.714 | 1.11 | 0.697 | 0.636 |
| rest | M12, M13, M10, MD1, MD0, MD3, MD2 | 0.138 | 0.115 | 0.151 | 0.137 |
| root sum of squares | | 6.44 | 8.32 | 6.25 | 7.31 |
| every device | | 6.63 | 7.66 | 6.62 | 7.31 |

Samples per group and corner: 30. Runs: build/sizing/c003/split/GROUP/offset/CORNER.

## Energy by VDD branch

The VDD terminals of each group of devices are moved behind their own ammeter in a copy of the netlist, and the transient bench's stimulus is run with its control block replaced by one that integrates each ammeter over the evaluation half period (CLK high) and the reset half period, averaged over the same cycles as energy_fj, at tt_1v20_27. The run is build/sizing/c003/branches/transient/tt_1v20_27.

| Branch | Devices | Vcm 0.7 V (fJ) | Vcm 0.9 V (fJ) | Vcm 1.1 V (fJ) |
|---|---|---|---|---|
| latch PMOS in evaluation | M0, M1 | 49.9 | 39.1 | 37.3 |
| latch PMOS in reset | M0, M1 | 39.1 | 39.2 | 39.2 |
| B precharge | M12, M13 | 34.2 | 40.5 | 46.8 |
| CLK1 generator | MD1, MD3 | 17.6 | 17.6 | 17.6 |
| compensation | none in the cell |  |  |  |
| rest (bulks, leakage) |  | -0.00231 | -0.002 | -0.00211 |
| total from VDD |  | 141 | 136 | 141 |

As a hand check, the losing output's recharge is C_OUT VDD^2 = 24.2 fF x (1.2 V)^2 = 34.9 fJ, with C_OUT from the probe (the 20 fF load and the device capacitance on OUT). The latch PMOS draw 39.1 fJ in reset at Vcm 0.7 V, 1.12 times the hand figure.

## Faults on the chosen point

Each patch is applied to the chosen sizes, and the row it must fail is run at that row's corners. The fault is caught when the row misses its limit at one corner or more, and each corner's figure is listed.

| Fault | Patch | Row | Corner | Figure | Crossing | Limit | Caught | Run |
|---|---|---|---|---|---|---|---|---|
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | tt_1v20_27 | 64.61 | tt_1v20_27, 30 samples, mean 42.46, sigma 7.383 | 24 | yes | build/sizing/c003/faults/input_half_width/offset/tt_1v20_27 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | fs_1v08_m40 | 64.29 | fs_1v08_m40, 30 samples, mean 36.97, sigma 9.107 | 24 | yes | build/sizing/c003/faults/input_half_width/offset/fs_1v08_m40 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | ff_1v32_m40 | 68.02 | ff_1v32_m40, 30 samples, mean 45.9, sigma 7.372 | 24 | yes | build/sizing/c003/faults/input_half_width/offset/ff_1v32_m40 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | ss_1v08_125 | 64.27 | ss_1v08_125, 30 samples, mean 40.42, sigma 7.952 | 24 | yes | build/sizing/c003/faults/input_half_width/offset/ss_1v08_125 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ss_1v08_m40 | 554 | ss_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/ss_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ss_1v08_125 | 728 | ss_1v08_125, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/ss_1v08_125 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | fs_1v08_m40 | 408.8 | fs_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/fs_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | tt_1v08_m40 | 423.8 | tt_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/tt_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | sf_1v08_m40 | 445.8 | sf_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/sf_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | fs_1v32_m40 | 369.8 | fs_1v32_m40, Vcm 0.7 V | 350 | yes | build/sizing/c003/faults/tail_quarter_width/transient/fs_1v32_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ff_1v32_m40 | 316.5 | ff_1v32_m40, Vcm 0.7 V | 350 | no | build/sizing/c003/faults/tail_quarter_width/transient/ff_1v32_m40 |

## Sizes

| Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|
| M0 | 1.2 | 0.13 | 1 |
| M1 | 1.2 | 0.13 | 1 |
| M2 | 1.5 | 0.13 | 1 |
| M3 | 1.5 | 0.13 | 1 |
| M4 | 0.6 | 0.18 | 1 |
| M5 | 0.6 | 0.18 | 1 |
| M6 | 1.7 | 0.13 | 1 |
| M7 | 1.7 | 0.13 | 1 |
| M8 | 0.75 | 0.2 | 8 |
| M9 | 0.75 | 0.2 | 8 |
| M10 | 0.15 | 0.5 | 4 |
| M12 | 0.4 | 0.13 | 1 |
| M13 | 0.4 | 0.13 | 1 |
| MD0 | 1.0 | 0.13 | 1 |
| MD1 | 0.5 | 0.13 | 1 |
| MD2 | 0.5 | 0.13 | 1 |
| MD3 | 0.7 | 0.13 | 2 |

## Candidates

Each candidate's changes from the start point and the worst figure of each row over the sweep's samples.

| Candidate | Changes | delay | energy | sign | t_window | b_diff | offset_sigma | offset_3sigma | leakage | kickback | Smallest margin to target, relative | Meets every target | Failed runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| build/sizing/c001 | M4_w 0.6, M5_w 0.6, MD3_w 0.7 | 320.2 | 140.1 | 0.6166 | 77.33 | 0.17 | 7.962 | 23.9 | 0.1261 | 60.3 | -0.137 | no | 0 |
| build/sizing/c002 | M4_w 0.6, M5_w 0.6 | 320.7 | 144.1 | 0.6061 | 79.7 | 0.157 | 7.594 | 22.99 | 0.1338 | 60.26 | -0.0848 | no | 0 |
| build/sizing/c003 | M4_w 0.6, M4_l 0.18, M5_w 0.6, M5_l 0.18, MD3_w 0.7 | 317.6 | 141 | 0.756 | 77.04 | 0.17 | 7.657 | -22.99 | 0.1267 | 60.3 | -0.281 | no | 0 |
| build/sizing/c004 | M4_w 0.6, M4_l 0.18, M5_w 0.6, M5_l 0.18 | 317.3 | 144.9 | 0.7523 | 79.46 | 0.158 | 7.358 | 22.71 | 0.1344 | 60.26 | -0.0511 | no | 0 |
| build/sizing/c005 | MD3_w 0.7 | 315.2 | 141.9 | 0.859 | 77.11 | 0.17 | 8.208 | -24.76 | 0.1263 | 60.32 | -0.173 | no | 0 |
| build/sizing/c006 |  | 316.6 | 145.9 | 0.8479 | 79.55 | 0.157 | 7.804 | 23.49 | 0.134 | 60.27 | -0.115 | no | 0 |
| build/sizing/c007 | M4_l 0.18, M5_l 0.18, MD3_w 0.7 | 313.9 | 143.5 | 0.9149 | 76.75 | 0.17 | 8.011 | -24.24 | 0.127 | 60.32 | -0.144 | no | 0 |
| build/sizing/c008 | M4_l 0.18, M5_l 0.18 | 315.1 | 146.9 | 0.9113 | 79.25 | 0.157 | 7.662 | 23.19 | 0.1347 | 60.28 | -0.0945 | no | 0 |

## Latch expressions

The probe is one comparison at Vid = +50 mV and Vcm = 0.9 V at tt_1v20_27 after 20 ns of clock low, with the bench's clock driver and loads. Each latch device is then simulated alone, as a kit device of its size held at the probe's node voltages by ideal sources. The runs are under build/sizing/c003/probe.

mu Cox of each device comes from a second operating point at the same gate voltage and Vds = 10 mV, as gds / ((W/L) (|Vgs| - |Vth| - |Vds|)) with the total width and the drawn length. The same W/L goes into the expressions, so the gap between drawn and effective length cancels.

Without the boost, the output common mode of the TE latch settles roughly V_THN below VDD, near the trip point, and approaches it slowly. We therefore measure t0 from CLK1 reaching 0.9 VDD (switches fully on) until the common mode has fallen by V_THN/2, and evaluate (1) with that swing. V_THN is the threshold of M4 in reset. I_p is the net current pulling an output down (the switch current less the PMOS latch current), and C_OUT is the 20 fF load with the drain capacitance of the PMOS latch device and the switch and the gate capacitance of the opposite NMOS latch device. Both are taken for each side when the common mode has fallen by V_THN/4, and the sides are averaged. Left out are the charge lost while CLK1 rises, the fall of I_p near the trip point (so (1) reads low where the common mode stalls not far below VDD - V_THN/2), the differential current of the regeneration that begins during t0, and the CLK1 feedthrough.

Expression (7) is taken at the same instant, because at the CLK1 edge both drain-source voltages are still near zero. Expression (8) uses M0 with the gate voltage it sees when CLK1 crosses VDD/2 and its drain V_THN/2 above ground, as in a conventional latch halfway through its t0. At L = 0.13 um the square law of (8) reads above the kit's gm.

| Quantity | Expression | Value | Counterpart | Value | Ratio |
|---|---|---|---|---|---|
| t0 | (1) (V_THN/2) C_OUT / I_p | 18.1 ps | transient, CLK1 at 0.9 VDD to output common mode at VDD - V_THN/2 | 9.35 ps | 1.93 |
| g_m,eff, TE latch | (7) | 173 uS | gm of M0 and M4 at the same bias | 158 uS | 1.09 |
| g_m,eff, conventional latch | (8) | 637 uS | gm of M0 in saturation | 507 uS | 1.26 |

| Quantity | Value |
|---|---|
| CLK at VDD/2 to CLK1 at 0.9 VDD | 58.35 ps |
| V_THN, M4 in reset | 398.7 mV |
| I_p | 267.7 uA |
| C_OUT | 24.25 fF |
| mu_n Cox | 273.8 uA/V2 |
| mu_p Cox | 91.2 uA/V2 |
| gds of M0 and M4 at the (7) bias | 959.4 uS |

| Node | Reset (V) | CLK1 at VDD/2 (V) | t0 halfway (V) |
|---|---|---|---|
| OUTP | 1.2 | 1.217 | 1.1 |
| OUTN | 1.2 | 1.217 | 1.1 |
| DP | 3.346e-08 | 0.019 | 0.09783 |
| DN | 3.346e-08 | 0.01908 | 0.09663 |
| BP | 1.2 | 1.247 | 1.193 |
| BN | 1.2 | 1.248 | 1.233 |
| X | 0.8354 | 0.5183 | 0.4086 |
| CLK1 | 1.163e-07 | 0.6 | 1.079 |

