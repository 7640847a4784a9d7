# TE and double-tail comparators side by side

The transconductance-enhanced (TE) comparator (blocks/te_comparator) is compared here with the conventional double-tail (DT) comparator (blocks/dt_comparator), which serves as its reference. Both have the same pins and run the same testbenches, with 20 fF on each output, a 500 MHz clock and sg13_lv devices at a nominal 1.2 V. We compare them the way the paper on the TE latch [1] does in its simulated comparison (section IV.A and Table 2). The DT is sized to the TE's offset sigma at tt, 1.2 V and 27 C within 10 %, and then for the lowest delay at no more energy than the TE draws. Every figure below is from the schematic netlists, because neither comparator is laid out yet.

This file and the plots study_vcm.png and study_vdd.png were written by doc/comparator_study.py at commit 5b4259d. Each figure names the run that made it, a sign-off report under build/signoff or a transient run under build/study.

## Offset sigma

The offset testbench bisects Vid at Vcm = 1.1 V in each fixed-seed mismatch sample, the common mode at which the paper equalises its offsets.

| comparator | offset sigma (mV) | samples | corner | run |
| :-- | --: | --: | :-- | :-- |
| TE | 6.628 | 30 | tt_1v20_27 | build/signoff/te_comparator/report.json |
| DT | 6.474 | 30 | tt_1v20_27 | build/signoff/dt_comparator/report.json |

The DT's sigma is 0.977 times the TE's.

## Delay and energy at tt

Each comparator's transient testbench (benches/transient.sch) is run at tt and 27 C at VDD = 1.08, 1.14, 1.20, 1.26 and 1.32 V, with 7 Vcm points from 0.7 V to VDD - 0.1 V. A run is one ngspice deck in build/study/CELL/vdd_1v08 and so on, made the way size.tcl makes its sizing decks: the kit's cornerMOSlv.lib section, the kit's standard-cell netlist for the clock inverters and build/blocks/CELL/CELL.spice.

The delay at a Vcm is the worst of its +50 mV and -50 mV decisions, from CLK rising through VDD/2 to |V(OUTP) - V(OUTN)| = VDD/2. The energy is drawn from VDD per comparison, averaged over four alternating 50 mV decisions. The CLK pin's energy is the charge into the CLK pin from 0.5 ns before to 0.5 ns after a rising CLK edge, times VDD, and is not part of the energy.

Note that sign-off takes Magic-extracted standard cells for the clock inverters, so the figures here at 1.20 V can differ a little from the sign-off ones at tt_1v20_27.

### Against Vcm at 1.20 V

![delay and energy against Vcm](plots/study_vcm.png)

| Vcm (V) | TE delay (ps) | DT delay (ps) | TE energy (fJ) | DT energy (fJ) | TE CLK pin energy (fJ) | DT CLK pin energy (fJ) |
| --: | --: | --: | --: | --: | --: | --: |
| 0.7 | 199.5 | 214.8 | 140.9 | 124.7 | 11.38 | 11.31 |
| 0.767 | 191.2 | 210.1 | 137.8 | 123.4 | 11.4 | 11.33 |
| 0.833 | 187.6 | 208.7 | 136.5 | 123.3 | 11.42 | 11.35 |
| 0.9 | 187.1 | 209.3 | 136.4 | 123.9 | 11.44 | 11.37 |
| 0.967 | 189 | 210.9 | 137.2 | 125.1 | 11.45 | 11.38 |
| 1.03 | 193.1 | 213.4 | 138.8 | 126.8 | 11.46 | 11.39 |
| 1.1 | 199.8 | 216.9 | 141 | 128.9 | 11.47 | 11.4 |

Runs: build/study/te_comparator/vdd_1v20 and build/study/dt_comparator/vdd_1v20.

### Against VDD

![worst delay and energy against VDD](plots/study_vdd.png)

Each figure is the worst over the 7 Vcm points of its run, with the Vcm that gave it.

| VDD (V) | TE delay (ps) | DT delay (ps) | TE energy (fJ) | DT energy (fJ) |
| --: | --: | --: | --: | --: |
| 1.08 | 232.3 at 0.98 V | 258.7 at 0.98 V | 106.6 at 0.98 V | 98.95 at 0.98 V |
| 1.14 | 213.4 at 1.04 V | 235 at 1.04 V | 122.9 at 1.04 V | 113.2 at 1.04 V |
| 1.20 | 199.8 at 1.1 V | 216.9 at 1.1 V | 141 at 1.1 V | 128.9 at 1.1 V |
| 1.26 | 195.8 at 0.7 V | 204.9 at 0.7 V | 163 at 0.7 V | 145.9 at 1.16 V |
| 1.32 | 194.1 at 0.7 V | 197.7 at 0.7 V | 187.8 at 0.7 V | 164.2 at 1.22 V |

Runs: build/study/te_comparator/vdd_1v08 to vdd_1v32 and build/study/dt_comparator/vdd_1v08 to vdd_1v32.

## Sign-off corners

The short sign-off run holds each comparator at 6 corners, with three Vcm points from 0.7 V to VDD - 0.1 V. Each figure is the worst over the Vcm points of its corner, and a row is printed only at the corners its specification names. The offset row gives mean - 3 sigma and mean + 3 sigma. The limit column is the TE's specification.

| figure | corner | TE | DT | unit | limit |
| :-- | :-- | --: | --: | :-- | :-- |
| delay | tt_1v20_27 | 200.2 | 217.4 | ps | at most 350 |
| delay | ss_1v08_m40 | 256.1 | 300.9 | ps | at most 350 |
| delay | ss_1v08_125 | 318.7 | 340.1 | ps | at most 350 |
| delay | ff_1v32_m40 | 143.8 | 149.1 | ps | at most 350 |
| delay | ff_1v32_125 | 231.1 | 200.9 | ps | at most 350 |
| delay | ff_1v08_125 | 254.2 | 240.1 | ps | at most 350 |
| energy | tt_1v20_27 | 140.9 | 128.8 | fJ | at most 150 |
| offset sigma | tt_1v20_27 | 6.628 | 6.474 | mV | at most 8 |
| offset mean - 3 sigma, mean + 3 sigma | tt_1v20_27 | -19.1 / 20.67 | -21.12 / 17.73 | mV | at least -24, at most 24 |
| sign at 2 mV | tt_1v20_27 | 0.9944 | 0.9987 |  | at least 0.5 |
| sign at 2 mV | ss_1v08_m40 | 0.952 | 0.7991 |  | at least 0.5 |
| sign at 2 mV | ss_1v08_125 | 0.7535 | 0.9924 |  | at least 0.5 |
| sign at 2 mV | ff_1v32_m40 | 0.9958 | 0.9988 |  | at least 0.5 |
| sign at 2 mV | ff_1v32_125 | 0.9893 | 0.9989 |  | at least 0.5 |
| sign at 2 mV | ff_1v08_125 | 0.9811 | 0.9987 |  | at least 0.5 |
| kickback | tt_1v20_27 | 39.64 | 40.87 | mV | at most 10 |
| kickback | ss_1v08_m40 | 25.09 | 25.73 | mV | at most 10 |
| kickback | ss_1v08_125 | 24.15 | 24.85 | mV | at most 10 |
| kickback | ff_1v32_m40 | 60.32 | 62.18 | mV | at most 10 |
| kickback | ff_1v32_125 | 55.26 | 57.53 | mV | at most 10 |
| kickback | ff_1v08_125 | 36.98 | 38.36 | mV | at most 10 |
| leakage, CLK low | ff_1v32_125 | 0.1267 | 0.08095 | uA | at most 1 |
| leakage, CLK low | ff_1v08_125 | 0.1138 | 0.07113 | uA | at most 1 |
| input-referred noise | tt_1v20_27 | 0.5024 | 0.5322 | mV |  |

Runs: build/signoff/te_comparator/report.json and build/signoff/dt_comparator/report.json, each with its spec/values.csv.

## Beside the paper's Table 2

The paper's figures are simulated in 0.18 um CMOS at 1.2 V with 20 fF loads and a 500 MHz clock. Ours are at tt, 1.20 V and 27 C, each the worst over Vcm from 0.7 V to 1.10 V. The power is the energy per comparison times 500 MHz, drawn from VDD only, and the CLK pin's power is given on a row of its own.

| figure | paper, conventional | paper, proposed | DT | TE |
| :-- | --: | --: | --: | --: |
| delay (ps) | 638.91 | 268.6 | 216.9 | 199.8 |
| power at 500 MHz (uW) | 276.62 | 72.2 | 64.44 | 70.51 |
| CLK pin power at 500 MHz (uW) |  |  | 5.701 | 5.735 |
| energy per comparison (fJ) |  |  | 128.9 | 141 |
| offset sigma (mV) | 7.11 | 7.3 | 6.474 | 6.628 |
| area (um2) | 1407 | 252 | not laid out yet | not laid out yet |

Runs: delay, energy and power from build/study/dt_comparator/vdd_1v20 and build/study/te_comparator/vdd_1v20, offset sigma from build/signoff/dt_comparator/report.json and build/signoff/te_comparator/report.json.

## Delay and energy gaps

The gap is the DT's figure minus the TE's, and the ratio is the DT's over the TE's, both from the worst over Vcm at each supply. In the paper's Table 2 the conventional comparator's delay is 2.38 times the proposed one's, and its power 3.83 times.

| VDD (V) | delay gap (ps) | delay ratio | energy gap (fJ) | energy ratio |
| --: | --: | --: | --: | --: |
| 1.08 | 26.4 | 1.11 | -7.697 | 0.928 |
| 1.14 | 21.54 | 1.1 | -9.73 | 0.921 |
| 1.20 | 17.09 | 1.09 | -12.13 | 0.914 |
| 1.26 | 9.2 | 1.05 | -17.16 | 0.895 |
| 1.32 | 3.55 | 1.02 | -23.58 | 0.874 |

Runs: the same as the table against VDD, in build/study.

## g_m,eff over time

The latch's effective transconductance over one decision at Vid = 2 mV and Vcm = 1.1 V is computed by checks/gm_eff.py from the g_m,eff testbench (benches/gm_eff.sch) of each comparator: expression (7), g_mn + g_mp of the cross-coupled devices, for the TE latch, and expression (8), g_mp, for the double-tail latch, with the gm of its NMOS M2-3 added once they turn on. Time runs from the CLK edge.

![g_m,eff over time](plots/gm_eff.png)

Each curve is checked where |V(OUTP) - V(OUTN)| reaches 50 mV against the growth of the output difference: C_out / tau plus the conductance lost on the output node, with tau fitted over 40 ps and C_out from the devices' capacitances in the same run. The two must agree within 5 %. In the TE latch CLK1 swings to VDD only, so the switches M2-3 stay in saturation and the D difference follows the output difference at about 0.64 of it. The growth therefore supports g_mn + 0.64 g_mp, not the whole of (7), and (7) reads above the figure from the growth at the check instant.

| comparator | peak (uS) | peak at (ps) | check instant (ps) | (7) or (8) at the instant (uS) | from gm, as the growth weighs it (uS) | from the growth (uS) | ratio |
| :-- | --: | --: | --: | --: | --: | --: | --: |
| TE | 509.5 | 104.7 | 275.5 | 355.6 | 283.4 | 283.6 | 1.001 |
| DT | 855.1 | 78.48 | 257.6 | 552.8 | 552.8 | 551.3 | 0.9973 |

Run: build/gm_eff/te_comparator and build/gm_eff/dt_comparator, checked by checks/gm_eff.py into build/gm_eff/summary.json.

The peak of the TE curve is 0.596 times the DT's, where the paper reports about 3 times. The two latches are not of similar size here, because the DT was sized for its lowest delay within the TE's energy: one side's cross-coupled devices are 4.8 um wide in the DT and 1.8 um in the TE (blocks/*/sizes.tcl). Per um of that width the peak is 283 uS/um in the TE and 178 uS/um in the DT, 1.59 times.

## References

[1] "A Low-Power High-Speed Dynamic Comparator With a Transconductance-Enhanced Latching Stage", IEEE Access, vol. 7, 2019, doi:10.1109/ACCESS.2019.2927514.
