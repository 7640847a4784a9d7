# TE comparator datasheet

This datasheet gives the transconductance-enhanced comparator (blocks/te_comparator) on its schematic netlist, although the comparator assembled from its extracted group cells, before any wiring between them, already misses delay at ss 1.08 V 125 C and energy at tt 1.2 V 27 C. No bench here runs that assembly yet. The schematic was characterised by CACE over cornerMOSlv tt, ss, ff, sf and fs, VDD of 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, with 20 fF on each output and a 500 MHz clock. CLK is driven through two sg13g2_inv_4 in series, on a supply of their own at VDD, from a source with 20 ps edges, and a slower clock edge lengthens the delay. The testbenches are CACE's forms of benches/*.sch, the same files that sign-off netlists, made by cace/derive.tcl.

Every figure below comes from one CACE run, RUN_2026-12-26_03-53-31, of the sources at commit c6e3a4c, made by `taskset -c 2-7 .venv/bin/cace cace/te_comparator.yaml -j 6 --run-path build/cace/runs/full --max-runs 1 --no-progress-bar --no-plot --nofail` with CACE 2.13.0. This file and its plots were written from that run by cace/datasheet.py.

## Worst case over the range

| figure | limit | worst | at | verdict |
| :-- | :-- | --: | :-- | :-- |
| delay | at most 350 ps | 317.6 ps | ss 1.08 V 125 C, Vcm 0.98 V | met |
| sign at 2 mV | at least 0.5 | 0.756 | ss 1.08 V 125 C, Vcm 0.7 V | met |
| energy | at most 150 fJ | 141 fJ | tt 1.20 V 27 C, Vcm 1.1 V | met |
| CLK pin energy |  | 11.47 fJ | tt 1.20 V 27 C, Vcm 1.1 V | printed |
| CLK1 window |  | 75.07 ps | fs 1.08 V -40 C, Vcm 0.91 V | printed |
| kickback | at most 10 mV | 60.3 mV | ff 1.32 V -40 C, Vcm 1.22 V | missed |
| IDD, CLK low | at most 1 uA | 0.1267 uA | ff 1.32 V 125 C, Vcm 1.22 V | met |
| IDD, CLK high |  | 1.044 uA | ff 1.32 V 125 C, Vcm 1.22 V | printed |
| lowest Vcm | at most 0.7 V | 0.6467 V | ss 1.08 V -40 C | met |
| VDD - highest Vcm | at most 0.1 V | 0 V | tt 1.08 V -40 C | met |
| offset sigma | at most 8 mV | 12.3 mV | ff 1.08 V 125 C | missed |
| offset mean - 3 sigma | at least -24 mV | -36.28 mV | ff 1.08 V 125 C | missed |
| offset mean + 3 sigma | at most 24 mV | 37.52 mV | ff 1.08 V 125 C | missed |

Energy is held at tt, 1.2 V and 27 C and printed elsewhere, and the supply current limit is held at ff and 125 C. The common-mode range is searched at 19 points from 0.3 V to VDD, so its ends are known to one step (50 mV at 1.2 V).

Missed at this run: kickback 60.3 mV at ff 1.32 V -40 C, Vcm 1.22 V (at most 10 mV); offset sigma 12.3 mV at ff 1.08 V 125 C (at most 8 mV); offset mean - 3 sigma -36.28 mV at ff 1.08 V 125 C (at least -24 mV); offset mean + 3 sigma 37.52 mV at ff 1.08 V 125 C (at most 24 mV).

## CACE summary

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Delay                | ngspice              | delay                |                |           |             |           |       350 ps | 317.620 ps |   Pass    |
| Sign at 2 mV         | ngspice              | sign                 |             0.5 |   0.755994 |             |           |             |           |   Pass    |
| Energy (fJ)          | ngspice              | energy               |                |           |             |           |          any |    234.829 |   Pass    |
| CLK1 window          | ngspice              | t_window             |             any |  75.070 ps |             |           |             |           |   Pass    |
| Energy (fJ)          | ngspice              | energy               |                |           |             |           |          150 |    141.016 |   Pass    |
| CLK pin energy (fJ)  | ngspice              | energy_clk           |                |           |             |           |          any |    11.4693 |   Pass    |
| Offset sigma         | ngspice              | offset_sigma         |                |           |             |           |         8 mV |  12.299 mV |   Fail    |
| Offset mean          | ngspice              | offset_mean          |                |           |          any |   0.791 mV |             |           |   Pass    |
| Mean - 3 sigma       | ngspice              | offset_low           |          -24 mV | -36.278 mV |             |           |             |           |   Fail    |
| Mean + 3 sigma       | ngspice              | offset_high          |                |           |             |           |        24 mV |  37.517 mV |   Fail    |
| Kickback             | ngspice              | kickback             |                |           |             |           |        10 mV |  60.300 mV |   Fail    |
| Differential kickback | ngspice              | kickback_diff        |                |           |             |           |          any |   7.545 mV |   Pass    |
| Lowest Vcm           | ngspice              | cmr_low              |                |           |             |           |        0.7 V |    0.647 V |   Pass    |
| VDD - highest Vcm    | ngspice              | cmr_headroom         |                |           |             |           |        0.1 V |    0.000 V |   Pass    |
| Highest Vcm          | ngspice              | cmr_high             |                |           |          any |    1.200 V |             |           |   Pass    |
| IDD, CLK low         | ngspice              | idd                  |                |           |             |           |         1 µA |   0.127 µA |   Pass    |
| IDD, CLK low         | ngspice              | idd                  |                |           |             |           |          any |   0.127 µA |   Pass    |
| IDD, CLK high        | ngspice              | idd_clk_high         |                |           |             |           |          any |   1.044 µA |   Pass    |

## Delay

Delay runs from CLK rising through VDD/2 to |V(OUTP) - V(OUTN)| = VDD/2, the worst of the +50 mV and -50 mV decisions at each Vcm, with Vcm from 0.7 V to VDD - 0.1 V in five steps.

![delay against Vcm](te_comparator/delay_vs_vcm.png)

Worst delay over Vcm (ps):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 220.1 | 232.3 | 279.6 | 180.4 | 199.8 | 254.8 | 168.8 | 194.1 | 243.0 |
| ss | 255.0 | 273.0 | 317.6 | 212.1 | 239.1 | 288.3 | 203.3 | 231.2 | 278.2 |
| ff | 185.7 | 199.6 | 253.8 | 157.8 | 178.2 | 237.7 | 143.6 | 167.7 | 230.8 |
| sf | 221.5 | 232.9 | 277.4 | 185.2 | 207.4 | 250.8 | 175.8 | 199.2 | 241.2 |
| fs | 222.6 | 236.4 | 288.7 | 182.4 | 204.3 | 264.7 | 163.5 | 190.7 | 254.3 |

Worst sign figure at +/-2 mV over Vcm:

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 0.994 | 0.988 | 0.963 | 0.996 | 0.994 | 0.986 | 0.997 | 0.996 | 0.991 |
| ss | 0.952 | 0.797 | 0.756 | 0.992 | 0.989 | 0.966 | 0.997 | 0.996 | 0.989 |
| ff | 0.995 | 0.993 | 0.981 | 0.996 | 0.994 | 0.987 | 0.996 | 0.995 | 0.989 |
| sf | 0.984 | 0.980 | 0.942 | 0.989 | 0.986 | 0.973 | 0.990 | 0.989 | 0.981 |
| fs | 0.996 | 0.991 | 0.968 | 0.999 | 0.998 | 0.993 | 1.000 | 0.999 | 0.996 |

## Energy

![energy against VDD](te_comparator/energy_vs_vdd.png)

Energy per comparison, worst over Vcm (fJ):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 102.1 | 106.6 | 120.6 | 133.9 | 141.0 | 160.7 | 176.9 | 187.8 | 209.3 |
| ss | 95.2 | 99.0 | 109.5 | 126.2 | 133.2 | 148.0 | 170.9 | 178.9 | 196.7 |
| ff | 110.0 | 116.3 | 135.1 | 144.6 | 154.3 | 180.3 | 187.9 | 201.0 | 234.8 |
| sf | 108.1 | 112.6 | 126.1 | 142.9 | 150.9 | 168.2 | 191.4 | 201.0 | 221.7 |
| fs | 99.2 | 103.6 | 117.5 | 129.6 | 137.0 | 157.0 | 168.1 | 179.5 | 205.2 |

## Offset

Offset at Vcm = 1.1 V, one bisection of Vid in each of 30 mismatch samples with seeds 1 to 30 at each condition.

![offset histogram](te_comparator/offset_histogram.png)

Offset sigma (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 7.31 | 7.24 | 8.99 | 6.51 | 6.63 | 7.84 | 6.26 | 6.44 | 7.42 |
| ss | 6.66 | 6.57 | 7.31 | 6.11 | 6.18 | 6.78 | 5.94 | 6.06 | 6.60 |
| ff | 7.92 | 8.37 | 12.30 | 6.92 | 7.35 | 9.85 | 6.62 | 7.02 | 8.94 |
| sf | 7.11 | 7.06 | 8.48 | 6.44 | 6.56 | 7.57 | 6.22 | 6.37 | 7.22 |
| fs | 7.66 | 7.62 | 10.02 | 6.60 | 6.80 | 8.36 | 6.32 | 6.55 | 7.73 |

Offset mean - 3 sigma and mean + 3 sigma (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | -21.7 / 22.2 | -21.2 / 22.2 | -26.4 / 27.6 | -18.8 / 20.2 | -19.1 / 20.7 | -22.7 / 24.3 | -17.8 / 19.7 | -18.4 / 20.3 | -21.3 / 23.2 |
| ss | -19.6 / 20.4 | -19.2 / 20.2 | -21.2 / 22.6 | -17.6 / 19.1 | -17.7 / 19.4 | -19.5 / 21.2 | -16.8 / 18.8 | -17.2 / 19.2 | -18.8 / 20.8 |
| ff | -23.4 / 24.1 | -24.6 / 25.6 | -36.3 / 37.5 | -20.0 / 21.5 | -21.2 / 22.9 | -28.7 / 30.4 | -18.9 / 20.8 | -20.1 / 22.0 | -25.9 / 27.8 |
| sf | -20.8 / 21.8 | -20.5 / 21.9 | -24.6 / 26.2 | -18.5 / 20.2 | -18.8 / 20.6 | -21.7 / 23.7 | -17.6 / 19.7 | -18.1 / 20.2 | -20.6 / 22.7 |
| fs | -23.0 / 22.9 | -22.6 / 23.1 | -29.7 / 30.4 | -19.2 / 20.4 | -19.7 / 21.0 | -24.4 / 25.7 | -18.1 / 19.8 | -18.8 / 20.5 | -22.4 / 24.0 |

## Kickback

Peak |V(pin) - V(source)| behind 1 kOhm with 100 fF on each input, over every cycle from the first after 20 ns of clock low, at Vcm 0.7 V, the middle and VDD - 0.1 V. The waveform is the worst one, at ff 1.32 V -40 C, Vcm 1.22 V.

![kickback waveform](te_comparator/kickback_waveform.png)

Worst kickback over Vcm (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 31.2 | 30.5 | 29.9 | 41.1 | 39.6 | 38.0 | 51.3 | 48.9 | 46.3 |
| ss | 25.1 | 24.5 | 24.1 | 34.7 | 33.3 | 31.9 | 44.4 | 42.2 | 39.8 |
| ff | 38.7 | 37.8 | 37.0 | 49.5 | 47.8 | 45.9 | 60.3 | 57.9 | 55.3 |
| sf | 32.8 | 32.3 | 31.7 | 42.8 | 41.6 | 40.2 | 53.1 | 51.2 | 48.9 |
| fs | 29.5 | 28.6 | 27.9 | 39.5 | 37.6 | 35.9 | 49.6 | 46.8 | 44.1 |

## Common-mode range

The lowest and highest Vcm of the longest run of search points at which the delay is 350 ps or less and the sign figure at +/-2 mV is 0.5 or more.

Common-mode range, lowest / highest Vcm (V):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 0.47 / 1.08 | 0.47 / 1.08 | 0.47 / 1.08 | 0.50 / 1.20 | 0.45 / 1.20 | 0.50 / 1.20 | 0.47 / 1.32 | 0.47 / 1.32 | 0.47 / 1.32 |
| ss | 0.65 / 1.08 | 0.56 / 1.08 | 0.60 / 1.08 | 0.55 / 1.20 | 0.55 / 1.20 | 0.60 / 1.20 | 0.58 / 1.32 | 0.58 / 1.32 | 0.58 / 1.32 |
| ff | 0.39 / 1.08 | 0.39 / 1.08 | 0.39 / 1.08 | 0.40 / 1.20 | 0.40 / 1.20 | 0.40 / 1.20 | 0.41 / 1.32 | 0.41 / 1.32 | 0.41 / 1.32 |
| sf | 0.47 / 1.08 | 0.47 / 1.08 | 0.47 / 1.08 | 0.50 / 1.20 | 0.50 / 1.20 | 0.50 / 1.20 | 0.53 / 1.32 | 0.47 / 1.32 | 0.47 / 1.32 |
| fs | 0.47 / 1.08 | 0.43 / 1.08 | 0.47 / 1.08 | 0.45 / 1.20 | 0.45 / 1.20 | 0.45 / 1.20 | 0.47 / 1.32 | 0.47 / 1.32 | 0.47 / 1.32 |

## Supply current

IDD with CLK held low (the limit, at ff and 125 C) and with CLK held high after one rising edge (printed), the worst over three Vcm and Vid = +/-50 mV.

![leakage against temperature](te_comparator/leakage_vs_temperature.png)

IDD with CLK low (uA):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 9.73e-05 | 0.000442 | 0.0189 | 0.000171 | 0.000579 | 0.0201 | 0.000295 | 0.000799 | 0.0215 |
| ss | 2.48e-05 | 5.33e-05 | 0.00238 | 4.46e-05 | 8.55e-05 | 0.00257 | 7.85e-05 | 0.000141 | 0.0028 |
| ff | 0.000443 | 0.00395 | 0.114 | 0.000718 | 0.00457 | 0.12 | 0.00117 | 0.00548 | 0.127 |
| sf | 8.64e-05 | 0.000381 | 0.0137 | 0.000139 | 0.000489 | 0.0148 | 0.000223 | 0.000648 | 0.016 |
| fs | 0.000163 | 0.00104 | 0.0394 | 0.000291 | 0.00129 | 0.0415 | 0.00051 | 0.00168 | 0.0439 |

IDD with CLK high (uA):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 0.0057 | 0.00853 | 0.133 | 0.00871 | 0.0122 | 0.183 | 0.0132 | 0.0174 | 0.249 |
| ss | 0.00319 | 0.00427 | 0.0206 | 0.00503 | 0.00616 | 0.0286 | 0.00786 | 0.00882 | 0.0395 |
| ff | 0.0122 | 0.0338 | 0.599 | 0.0182 | 0.0492 | 0.797 | 0.0271 | 0.0712 | 1.04 |
| sf | 0.0558 | 0.0504 | 0.273 | 0.0848 | 0.0709 | 0.372 | 0.127 | 0.0989 | 0.499 |
| fs | 0.000671 | 0.0019 | 0.0629 | 0.00102 | 0.00275 | 0.0847 | 0.00157 | 0.004 | 0.114 |
