# TE comparator sizing

This report was written by blocks/te_comparator/size.tcl from the start point blocks/te_comparator/sizes.tcl. Of 4 candidates, build/sizing/c002 was chosen, and it does not meet every target.

## Margins

Each row gives the worst figure over its corners and every Vcm the bench sweeps, and the crossing that gave it.

| Row | Figure | Worst | Crossing | Limit | Target | Margin to limit | Margin to target | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| delay | transient.delay_ps (ps) | 316.6 | ss_1v08_125, Vcm 0.98 V | 350 | 315 | 33.43 | -1.57 | misses target | build/sizing/c002/transient/ss_1v08_125 |
| energy | transient.energy_fj (fJ) | 145.9 | tt_1v20_27, Vcm 0.7 V | 150 | 140 | 4.132 | -5.868 | misses target | build/sizing/c002/transient/tt_1v20_27 |
| sign | transient.sign_ratio | 0.8479 | ss_1v08_125, Vcm 0.7 V | 0.5 | 0.6 | 0.3479 | 0.2479 | meets target | build/sizing/c002/transient/ss_1v08_125 |
| t_window | transient.t_window_ps (ps) | 79.55 | fs_1v08_m40, Vcm 0.84 V, value 6 | 0 | 20 | 79.55 | 59.55 | meets target | build/sizing/c002/transient/fs_1v08_m40 |
| b_diff | transient.b_diff_mv (mV) | 0.157 | ss_1v08_m40, Vcm 0.7 V | none | 10 | none | -9.843 | misses target | build/sizing/c002/transient/ss_1v08_m40 |
| offset_sigma | offset.offset_mv (mV) | 9.042 | fs_1v08_m40, 200 samples | 8 | 7 | -1.042 | -2.042 | misses limit | build/sizing/c002/final/offset/fs_1v08_m40 |
| offset_3sigma | offset.offset_mv (mV) | 27.42 | fs_1v08_m40, 200 samples, mean 0.2909, sigma 9.042 | 24 | 24 | -3.416 | -3.416 | misses limit | build/sizing/c002/final/offset/fs_1v08_m40 |
| leakage | leakage.idd_ua (uA) | 0.134 | ff_1v32_125, Vcm 0.96 V | 1 | 0.5 | 0.866 | 0.366 | meets target | build/sizing/c002/leakage/ff_1v32_125 |
| kickback | kickback.kickback_mv (mV) | 60.27 | ff_1v32_m40, Vcm 1.22 V | 10 | 10 | -50.27 | -50.27 | misses limit (reported only) | build/sizing/c002/kickback/ff_1v32_m40 |

## Sizes

| Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|
| M0 | 1.2 | 0.13 | 1 |
| M1 | 1.2 | 0.13 | 1 |
| M2 | 1.5 | 0.13 | 1 |
| M3 | 1.5 | 0.13 | 1 |
| M4 | 0.8 | 0.13 | 1 |
| M5 | 0.8 | 0.13 | 1 |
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
| MD3 | 1.0 | 0.13 | 2 |

## Candidates

| Candidate | Smallest margin to target, relative | Meets every target | Failed runs |
|---|---|---|---|
| build/sizing/c001 | -0.987 | no | 0 |
| build/sizing/c002 | -0.984 | no | 0 |
| build/sizing/c003 | -0.987 | no | 0 |
| build/sizing/c004 | -0.984 | no | 0 |

## Latch expressions

The probe is one comparison at Vid = +50 mV and Vcm = 0.9 V at tt_1v20_27 after 20 ns of clock low, with the bench's clock driver and loads. Each latch device is then simulated alone, as a kit device of its size held at the probe's node voltages by ideal sources. The runs are under build/sizing/c002/probe.

mu Cox of each device comes from a second operating point at the same gate voltage and Vds = 10 mV, as gds / ((W/L) (|Vgs| - |Vth| - |Vds|)) with the total width and the drawn length. The same W/L goes into the expressions, so the gap between drawn and effective length cancels.

Without the boost, the output common mode of the TE latch settles roughly V_THN below VDD, near the trip point, and approaches it slowly. We therefore measure t0 from CLK1 reaching 0.9 VDD (switches fully on) until the common mode has fallen by V_THN/2, and evaluate (1) with that swing. V_THN is the threshold of M4 in reset. I_p is the net current pulling an output down (the switch current less the PMOS latch current), and C_OUT is the 20 fF load with the drain capacitance of the PMOS latch device and the switch and the gate capacitance of the opposite NMOS latch device. Both are taken for each side when the common mode has fallen by V_THN/4, and the sides are averaged. Left out are the charge lost while CLK1 rises, the fall of I_p near the trip point (so (1) reads low where the common mode stalls not far below VDD - V_THN/2), the differential current of the regeneration that begins during t0, and the CLK1 feedthrough.

Expression (7) is taken at the same instant, because at the CLK1 edge both drain-source voltages are still near zero. Expression (8) uses M0 with the gate voltage it sees when CLK1 crosses VDD/2 and its drain V_THN/2 above ground, as in a conventional latch halfway through its t0. At L = 0.13 um the square law of (8) reads above the kit's gm.

| Quantity | Expression | Value | Counterpart | Value | Ratio |
|---|---|---|---|---|---|
| t0 | (1) (V_THN/2) C_OUT / I_p | 18.6 ps | transient, CLK1 at 0.9 VDD to output common mode at VDD - V_THN/2 | 13.3 ps | 1.39 |
| g_m,eff, TE latch | (7) | 248 uS | gm of M0 and M4 at the same bias | 248 uS | 1 |
| g_m,eff, conventional latch | (8) | 636 uS | gm of M0 in saturation | 502 uS | 1.27 |

| Quantity | Value |
|---|---|
| CLK at VDD/2 to CLK1 at 0.9 VDD | 52.87 ps |
| V_THN, M4 in reset | 458.6 mV |
| I_p | 299.5 uA |
| C_OUT | 24.26 fF |
| mu_n Cox | 244.8 uA/V2 |
| mu_p Cox | 91.28 uA/V2 |
| gds of M0 and M4 at the (7) bias | 1125 uS |

| Node | Reset (V) | CLK1 at VDD/2 (V) | t0 halfway (V) |
|---|---|---|---|
| OUTP | 1.2 | 1.218 | 1.085 |
| OUTN | 1.2 | 1.218 | 1.085 |
| DP | 2.752e-08 | 0.01962 | 0.1007 |
| DN | 2.752e-08 | 0.01966 | 0.09985 |
| BP | 1.2 | 1.247 | 1.206 |
| BN | 1.2 | 1.248 | 1.24 |
| X | 0.8354 | 0.5315 | 0.4128 |
| CLK1 | 1.505e-07 | 0.6 | 1.117 |

