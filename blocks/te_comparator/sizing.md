# TE comparator sizing

This report was written by blocks/te_comparator/size.tcl from the start point blocks/te_comparator/sizes.tcl. Of 1 candidate, build/sizing/c001 was chosen, and it does not meet every target.

## Margins

Each row gives the worst figure over its corners and every Vcm the bench sweeps, and the crossing that gave it.

| Row | Figure | Worst | Crossing | Limit | Target | Margin to limit | Margin to target | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| delay | transient.delay_ps (ps) | 317.2 | ss_1v08_125, Vcm 0.98 V | 350 | 315 | 32.83 | -2.17 | misses target | build/sizing/c001/transient/ss_1v08_125 |
| energy | transient.energy_fj (fJ) | 141.5 | tt_1v20_27, Vcm 0.7 V | 150 | 140 | 8.545 | -1.455 | misses target | build/sizing/c001/transient/tt_1v20_27 |
| sign | transient.sign_ratio | 0.7556 | ss_1v08_125, Vcm 0.7 V | 0.5 | 0.6 | 0.2556 | 0.1556 | meets target | build/sizing/c001/transient/ss_1v08_125 |
| t_window | transient.t_window_ps (ps) | 77.78 | fs_1v08_m40, Vcm 0.84 V | 0 | 20 | 77.78 | 57.78 | meets target | build/sizing/c001/transient/fs_1v08_m40 |
| b_diff | transient.b_diff_mv (mV) | 0.168 | sf_1v08_m40, Vcm 0.7 V | none | none | none | none | reported | build/sizing/c001/transient/sf_1v08_m40 |
| offset_sigma | offset.offset_mv (mV) | 8.84 | fs_1v08_m40, 200 samples | 8 | 7 | -0.8405 | -1.84 | misses limit | build/sizing/c001/final/offset/fs_1v08_m40 |
| offset_3sigma | offset.offset_mv (mV) | 26.81 | fs_1v08_m40, 200 samples, mean 0.292, sigma 8.84 | 24 | 24 | -2.813 | -2.813 | misses limit | build/sizing/c001/final/offset/fs_1v08_m40 |
| leakage | leakage.idd_ua (uA) | 0.1292 | ff_1v32_125, Vcm 1.22 V | 1 | 0.5 | 0.8708 | 0.3708 | meets target | build/sizing/c001/leakage/ff_1v32_125 |
| kickback | kickback.kickback_mv (mV) | 60.3 | ff_1v32_m40, Vcm 1.22 V | 10 | 10 | -50.3 | -50.3 | misses limit (reported only) | build/sizing/c001/kickback/ff_1v32_m40 |

## Crossings

The worst figure of each row at each of its corners, and at each common mode the bench sweeps, from the sweep's runs of the chosen point.

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| delay | ss_1v08_m40 | 0.7 V: 239.4, 0.84 V: 240.9, 0.98 V: 254.4 | 254.4 | build/sizing/c001/transient/ss_1v08_m40 |
| delay | ss_1v08_125 | 0.7 V: 312.4, 0.84 V: 304.9, 0.98 V: 317.2 | 317.2 | build/sizing/c001/transient/ss_1v08_125 |
| delay | fs_1v08_m40 | 0.7 V: 190.3, 0.84 V: 204.6, 0.98 V: 220.7 | 220.7 | build/sizing/c001/transient/fs_1v08_m40 |
| delay | tt_1v08_m40 | 0.7 V: 198.3, 0.84 V: 206.7, 0.98 V: 219.1 | 219.1 | build/sizing/c001/transient/tt_1v08_m40 |
| delay | sf_1v08_m40 | 0.7 V: 209.7, 0.84 V: 211.3, 0.98 V: 220.8 | 220.8 | build/sizing/c001/transient/sf_1v08_m40 |
| delay | fs_1v32_m40 | 0.7 V: 164, 0.96 V: 145.3, 1.22 V: 161.2 | 164 | build/sizing/c001/transient/fs_1v32_m40 |
| delay | ff_1v32_m40 | 0.7 V: 143.7, 0.96 V: 128, 1.22 V: 142.7 | 143.7 | build/sizing/c001/transient/ff_1v32_m40 |
| energy | tt_1v20_27 | 0.7 V: 141.5, 0.9 V: 136.8, 1.1 V: 141.3 | 141.5 | build/sizing/c001/transient/tt_1v20_27 |
| sign | ss_1v08_125 | 0.7 V: 0.7556, 0.84 V: 0.7753, 0.98 V: 0.7728 | 0.7556 | build/sizing/c001/transient/ss_1v08_125 |
| sign | ss_1v08_m40 | 0.7 V: 0.9498, 0.84 V: 0.9813, 0.98 V: 0.9816 | 0.9498 | build/sizing/c001/transient/ss_1v08_m40 |
| sign | tt_1v20_27 | 0.7 V: 0.9945, 0.9 V: 0.9946, 1.1 V: 0.9944 | 0.9944 | build/sizing/c001/transient/tt_1v20_27 |
| sign | fs_1v08_m40 | 0.7 V: 0.9955, 0.84 V: 0.9968, 0.98 V: 0.9964 | 0.9955 | build/sizing/c001/transient/fs_1v08_m40 |
| sign | tt_1v08_m40 | 0.7 V: 0.9938, 0.84 V: 0.9943, 0.98 V: 0.9941 | 0.9938 | build/sizing/c001/transient/tt_1v08_m40 |
| sign | sf_1v08_m40 | 0.7 V: 0.985, 0.84 V: 0.9849, 0.98 V: 0.9845 | 0.9845 | build/sizing/c001/transient/sf_1v08_m40 |
| sign | fs_1v32_m40 | 0.7 V: 0.9996, 0.96 V: 0.9997, 1.22 V: 0.9996 | 0.9996 | build/sizing/c001/transient/fs_1v32_m40 |
| sign | ff_1v32_m40 | 0.7 V: 0.9958, 0.96 V: 0.9959, 1.22 V: 0.9958 | 0.9958 | build/sizing/c001/transient/ff_1v32_m40 |
| t_window | fs_1v08_m40 | 0.7 V: 100.6, 0.84 V: 77.78, 0.98 V: 84.88 | 77.78 | build/sizing/c001/transient/fs_1v08_m40 |
| t_window | tt_1v08_m40 | 0.7 V: 117.7, 0.84 V: 90.02, 0.98 V: 91.61 | 90.02 | build/sizing/c001/transient/tt_1v08_m40 |
| t_window | sf_1v08_m40 | 0.7 V: 138.9, 0.84 V: 105.5, 0.98 V: 102.8 | 102.8 | build/sizing/c001/transient/sf_1v08_m40 |
| t_window | fs_1v32_m40 | 0.7 V: 125.8, 0.96 V: 89.25, 1.22 V: 121.5 | 89.25 | build/sizing/c001/transient/fs_1v32_m40 |
| t_window | ss_1v08_m40 | 0.7 V: 153.2, 0.84 V: 112.3, 0.98 V: 105.6 | 105.6 | build/sizing/c001/transient/ss_1v08_m40 |
| t_window | ff_1v32_m40 | 0.7 V: 118, 0.96 V: 90.01, 1.22 V: 118.2 | 90.01 | build/sizing/c001/transient/ff_1v32_m40 |
| b_diff | fs_1v08_m40 | 0.7 V: 8.458, 0.84 V: 14.54, 0.98 V: 19.15 | 8.458 | build/sizing/c001/transient/fs_1v08_m40 |
| b_diff | tt_1v08_m40 | 0.7 V: 1.084, 0.84 V: 2.142, 0.98 V: 3.277 | 1.084 | build/sizing/c001/transient/tt_1v08_m40 |
| b_diff | sf_1v08_m40 | 0.7 V: 0.168, 0.84 V: 0.22, 0.98 V: 0.27 | 0.168 | build/sizing/c001/transient/sf_1v08_m40 |
| b_diff | fs_1v32_m40 | 0.7 V: 1.27, 0.96 V: 3.375, 1.22 V: 5.578 | 1.27 | build/sizing/c001/transient/fs_1v32_m40 |
| b_diff | ss_1v08_m40 | 0.7 V: 0.189, 0.84 V: 0.319, 0.98 V: 0.486 | 0.189 | build/sizing/c001/transient/ss_1v08_m40 |
| b_diff | ff_1v32_m40 | 0.7 V: 1.069, 0.96 V: 3.123, 1.22 V: 4.113 | 1.069 | build/sizing/c001/transient/ff_1v32_m40 |
| offset_sigma | tt_1v20_27 |  | 6.638 | build/sizing/c001/offset/tt_1v20_27 |
| offset_sigma | fs_1v08_m40 |  | 7.54 | build/sizing/c001/offset/fs_1v08_m40 |
| offset_sigma | ff_1v32_m40 |  | 6.634 | build/sizing/c001/offset/ff_1v32_m40 |
| offset_sigma | ss_1v08_125 |  | 7.314 | build/sizing/c001/offset/ss_1v08_125 |
| offset_3sigma | tt_1v20_27 |  | 20.7 | build/sizing/c001/offset/tt_1v20_27 |
| offset_3sigma | fs_1v08_m40 |  | 22.62 | build/sizing/c001/offset/fs_1v08_m40 |
| offset_3sigma | ff_1v32_m40 |  | 20.89 | build/sizing/c001/offset/ff_1v32_m40 |
| offset_3sigma | ss_1v08_125 |  | 22.62 | build/sizing/c001/offset/ss_1v08_125 |
| leakage | ff_1v32_125 | 0.7 V: 0.1212, 0.96 V: 0.1255, 1.22 V: 0.1292 | 0.1292 | build/sizing/c001/leakage/ff_1v32_125 |
| leakage | ff_1v08_125 | 0.7 V: 0.1116, 0.84 V: 0.1139, 0.98 V: 0.116 | 0.116 | build/sizing/c001/leakage/ff_1v08_125 |
| kickback | ff_1v32_m40 | 0.7 V: 37.41, 0.96 V: 50.67, 1.22 V: 60.3 | 60.3 | build/sizing/c001/kickback/ff_1v32_m40 |
| kickback | ff_1v32_125 | 0.7 V: 38.1, 0.96 V: 49.02, 1.22 V: 55.26 | 55.26 | build/sizing/c001/kickback/ff_1v32_125 |

The offset rows of the chosen point over 200 samples:

| Row | Corner | Figure by Vcm | Worst | Run |
|---|---|---|---|---|
| offset_sigma | tt_1v20_27 |  | 7.002 | build/sizing/c001/final/offset/tt_1v20_27 |
| offset_sigma | fs_1v08_m40 |  | 8.84 | build/sizing/c001/final/offset/fs_1v08_m40 |
| offset_sigma | ff_1v32_m40 |  | 6.813 | build/sizing/c001/final/offset/ff_1v32_m40 |
| offset_sigma | ss_1v08_125 |  | 7.946 | build/sizing/c001/final/offset/ss_1v08_125 |
| offset_3sigma | tt_1v20_27 |  | 21.3 | build/sizing/c001/final/offset/tt_1v20_27 |
| offset_3sigma | fs_1v08_m40 |  | 26.81 | build/sizing/c001/final/offset/fs_1v08_m40 |
| offset_3sigma | ff_1v32_m40 |  | 20.75 | build/sizing/c001/final/offset/ff_1v32_m40 |
| offset_3sigma | ss_1v08_125 |  | 24.16 | build/sizing/c001/final/offset/ss_1v08_125 |

## Offset by device group

Each group keeps its own mismatch and every other device has it switched off with the kit's mm_ok=0, over the seeds of the offset_sigma row. Switching mismatch off changes the draws that the remaining devices get, so a group is compared with the full run only as a sigma. The groups add as variances, and the root sum of squares of the groups is set beside the full figure of the sweep.

| Group | Devices | tt_1v20_27 (mV) | fs_1v08_m40 (mV) | ff_1v32_m40 (mV) | ss_1v08_125 (mV) |
|---|---|---|---|---|---|
| input pair | M8, M9 | 4.52 | 4.55 | 4.57 | 4.5 |
| M6-7 | M6, M7 | 3.03 | 3.07 | 2.71 | 4.13 |
| M4-5 | M4, M5 | 2.71 | 5.66 | 2.35 | 3.21 |
| M0-1 | M0, M1 | 1.96 | 1.91 | 2.18 | 2.3 |
| M2-3 | M2, M3 | 0.717 | 1.09 | 0.71 | 0.632 |
| rest | M12, M13, M10, MD1, MD0, MD3, MD2 | 0.141 | 0.117 | 0.152 | 0.138 |
| root sum of squares | | 6.43 | 8.19 | 6.25 | 7.3 |
| every device | | 6.64 | 7.54 | 6.63 | 7.31 |

Samples per group and corner: 30. Runs: build/sizing/c001/split/GROUP/offset/CORNER.

## Energy by VDD branch

The VDD terminals of each group of devices are moved behind their own ammeter in a copy of the netlist, and the transient bench's stimulus is run with its control block replaced by one that integrates each ammeter over the evaluation half period (CLK high) and the reset half period, averaged over the same cycles as energy_fj, at tt_1v20_27. The run is build/sizing/c001/branches/transient/tt_1v20_27.

| Branch | Devices | Vcm 0.7 V (fJ) | Vcm 0.9 V (fJ) | Vcm 1.1 V (fJ) |
|---|---|---|---|---|
| latch PMOS in evaluation | M0, M1 | 50.6 | 39.6 | 37.8 |
| latch PMOS in reset | M0, M1 | 39.1 | 39.2 | 39.2 |
| B precharge | M12, M13 | 34.2 | 40.5 | 46.8 |
| CLK1 generator | MD1, MD3 | 17.5 | 17.5 | 17.5 |
| compensation | none in the cell |  |  |  |
| rest (bulks, leakage) |  | -0.00269 | -0.00201 | -0.00217 |
| total from VDD |  | 141 | 137 | 141 |

As a hand check, the losing output's recharge is C_OUT VDD^2 = 24.2 fF x (1.2 V)^2 = 34.9 fJ, with C_OUT from the probe (the 20 fF load and the device capacitance on OUT). The latch PMOS draw 39.1 fJ in reset at Vcm 0.7 V, 1.12 times the hand figure.

## Faults on the chosen point

Each patch is applied to the chosen sizes, and the row it must fail is run at that row's corners. The fault is caught when the row misses its limit at one corner or more, and each corner's figure is listed.

| Fault | Patch | Row | Corner | Figure | Crossing | Limit | Caught | Run |
|---|---|---|---|---|---|---|---|---|
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | tt_1v20_27 | 64.65 | tt_1v20_27, 30 samples, mean 42.51, sigma 7.382 | 24 | yes | build/sizing/c001/faults/input_half_width/offset/tt_1v20_27 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | fs_1v08_m40 | 63.73 | fs_1v08_m40, 30 samples, mean 37.06, sigma 8.887 | 24 | yes | build/sizing/c001/faults/input_half_width/offset/fs_1v08_m40 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | ff_1v32_m40 | 68.12 | ff_1v32_m40, 30 samples, mean 45.95, sigma 7.39 | 24 | yes | build/sizing/c001/faults/input_half_width/offset/ff_1v32_m40 |
| input_half_width | tests/faults/input_half_width.patch | offset_3sigma | ss_1v08_125 | 64.28 | ss_1v08_125, 30 samples, mean 40.45, sigma 7.944 | 24 | yes | build/sizing/c001/faults/input_half_width/offset/ss_1v08_125 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ss_1v08_m40 | 553.8 | ss_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/ss_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ss_1v08_125 | 727.7 | ss_1v08_125, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/ss_1v08_125 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | fs_1v08_m40 | 408.8 | fs_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/fs_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | tt_1v08_m40 | 423.8 | tt_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/tt_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | sf_1v08_m40 | 445.7 | sf_1v08_m40, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/sf_1v08_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | fs_1v32_m40 | 369.6 | fs_1v32_m40, Vcm 0.7 V | 350 | yes | build/sizing/c001/faults/tail_quarter_width/transient/fs_1v32_m40 |
| tail_quarter_width | tests/faults/tail_quarter_width.patch | delay | ff_1v32_m40 | 316.5 | ff_1v32_m40, Vcm 0.7 V | 350 | no | build/sizing/c001/faults/tail_quarter_width/transient/ff_1v32_m40 |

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
| MD0 | 0.5 | 0.13 | 2 |
| MD1 | 0.5 | 0.13 | 1 |
| MD2 | 0.5 | 0.13 | 1 |
| MD3 | 0.5 | 0.13 | 3 |

## Latch expressions

The probe is one comparison at Vid = +50 mV and Vcm = 0.9 V at tt_1v20_27 after 20 ns of clock low, with the bench's clock driver and loads. Each latch device is then simulated alone, as a kit device of its size held at the probe's node voltages by ideal sources. The runs are under build/sizing/c001/probe.

mu Cox of each device comes from a second operating point at the same gate voltage and Vds = 10 mV, as gds / ((W/L) (|Vgs| - |Vth| - |Vds|)) with the total width and the drawn length. The same W/L goes into the expressions, so the gap between drawn and effective length cancels.

Without the boost, the output common mode of the TE latch settles roughly V_THN below VDD, near the trip point, and approaches it slowly. We therefore measure t0 from CLK1 reaching 0.9 VDD (switches fully on) until the common mode has fallen by V_THN/2, and evaluate (1) with that swing. V_THN is the threshold of M4 in reset. I_p is the net current pulling an output down (the switch current less the PMOS latch current), and C_OUT is the 20 fF load with the drain capacitance of the PMOS latch device and the switch and the gate capacitance of the opposite NMOS latch device. Both are taken for each side when the common mode has fallen by V_THN/4, and the sides are averaged. Left out are the charge lost while CLK1 rises, the fall of I_p near the trip point (so (1) reads low where the common mode stalls not far below VDD - V_THN/2), the differential current of the regeneration that begins during t0, and the CLK1 feedthrough.

Expression (7) is taken at the same instant, because at the CLK1 edge both drain-source voltages are still near zero. Expression (8) uses M0 with the gate voltage it sees when CLK1 crosses VDD/2 and its drain V_THN/2 above ground, as in a conventional latch halfway through its t0. At L = 0.13 um the square law of (8) reads above the kit's gm.

| Quantity | Expression | Value | Counterpart | Value | Ratio |
|---|---|---|---|---|---|
| t0 | (1) (V_THN/2) C_OUT / I_p | 17.6 ps | transient, CLK1 at 0.9 VDD to output common mode at VDD - V_THN/2 | 9.88 ps | 1.78 |
| g_m,eff, TE latch | (7) | 174 uS | gm of M0 and M4 at the same bias | 160 uS | 1.09 |
| g_m,eff, conventional latch | (8) | 637 uS | gm of M0 in saturation | 507 uS | 1.26 |

| Quantity | Value |
|---|---|
| CLK at VDD/2 to CLK1 at 0.9 VDD | 56.39 ps |
| V_THN, M4 in reset | 398.7 mV |
| I_p | 274.3 uA |
| C_OUT | 24.25 fF |
| mu_n Cox | 273.8 uA/V2 |
| mu_p Cox | 91.25 uA/V2 |
| gds of M0 and M4 at the (7) bias | 954.9 uS |

| Node | Reset (V) | CLK1 at VDD/2 (V) | t0 halfway (V) |
|---|---|---|---|
| OUTP | 1.2 | 1.217 | 1.1 |
| OUTN | 1.2 | 1.217 | 1.1 |
| DP | 3.346e-08 | 0.01949 | 0.09952 |
| DN | 3.346e-08 | 0.01955 | 0.09849 |
| BP | 1.2 | 1.247 | 1.2 |
| BN | 1.2 | 1.248 | 1.237 |
| X | 0.8354 | 0.5253 | 0.4108 |
| CLK1 | 1.29e-07 | 0.6 | 1.087 |

