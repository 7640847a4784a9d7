# Double-tail comparator datasheet

This datasheet gives the double-tail comparator (blocks/dt_comparator) on its schematic netlist. The schematic was characterised by CACE over cornerMOSlv tt, ss, ff, sf and fs, VDD of 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, with 20 fF on each output and a 500 MHz clock. CLK is driven through two sg13g2_inv_4 in series, on a supply of their own at VDD, from a source with 20 ps edges, and a slower clock edge lengthens the delay. The testbenches are CACE's forms of benches/*.sch, the same files that sign-off netlists, made by cace/derive.tcl, with the double-tail symbol in place of the TE one.

Every figure below comes from one CACE run, RUN_2026-12-26_06-28-24, of the sources at commit d8f0ba1, made by `make datasheet-dt CACE_JOBS=6` with CACE 2.13.0. This file and its plots were written from that run by cace/datasheet.py.

## Worst case over the range

| figure | limit | worst | at | verdict |
| :-- | :-- | --: | :-- | :-- |
| delay | at most 350 ps | 339 ps | ss 1.08 V 125 C, Vcm 0.98 V | met |
| sign at 2 mV | at least 0.5 | 0.8043 | ss 1.08 V -40 C, Vcm 0.98 V | met |
| energy | at most 150 fJ | 128.9 fJ | tt 1.20 V 27 C, Vcm 1.1 V | met |
| CLK pin energy |  | 11.4 fJ | tt 1.20 V 27 C, Vcm 1.1 V | printed |
| CLK1 window |  | 88.01 ps | ff 1.08 V -40 C, Vcm 0.84 V | printed |
| kickback | at most 10 mV | 62.19 mV | ff 1.32 V -40 C, Vcm 1.22 V | missed |
| IDD, CLK low | at most 1 uA | 0.08095 uA | ff 1.32 V 125 C, Vcm 1.22 V | met |
| IDD, CLK high |  | 0.09641 uA | ff 1.32 V 125 C, Vcm 0.96 V | printed |
| lowest Vcm | at most 0.7 V | 0.6467 V | ss 1.08 V 125 C | met |
| VDD - highest Vcm | at most 0.1 V | 0 V | tt 1.08 V -40 C | met |
| offset sigma | at most 8 mV | 12.9 mV | ff 1.08 V 125 C | missed |
| offset mean - 3 sigma | at least -24 mV | -42.18 mV | ff 1.08 V 125 C | missed |
| offset mean + 3 sigma | at most 24 mV | 35.2 mV | ff 1.08 V 125 C | missed |

Energy is held at tt, 1.2 V and 27 C and printed elsewhere, and the supply current limit is held at ff and 125 C. The common-mode range is searched at 19 points from 0.3 V to VDD, so its ends are known to one step (50 mV at 1.2 V).

Missed at this run: kickback 62.19 mV at ff 1.32 V -40 C, Vcm 1.22 V (at most 10 mV); offset sigma 12.9 mV at ff 1.08 V 125 C (at most 8 mV); offset mean - 3 sigma -42.18 mV at ff 1.08 V 125 C (at least -24 mV); offset mean + 3 sigma 35.2 mV at ff 1.08 V 125 C (at most 24 mV).

## CACE summary

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Delay                | ngspice              | delay                |                |           |             |           |       350 ps | 339.000 ps |   Pass    |
| Sign at 2 mV         | ngspice              | sign                 |             0.5 |   0.804252 |             |           |             |           |   Pass    |
| Energy (fJ)          | ngspice              | energy               |                |           |             |           |          any |    203.317 |   Pass    |
| CLK1 window          | ngspice              | t_window             |             any |  88.010 ps |             |           |             |           |   Pass    |
| Energy (fJ)          | ngspice              | energy               |                |           |             |           |          150 |    128.881 |   Pass    |
| CLK pin energy (fJ)  | ngspice              | energy_clk           |                |           |             |           |          any |    11.4018 |   Pass    |
| Offset sigma         | ngspice              | offset_sigma         |                |           |             |           |         8 mV |  12.896 mV |   Fail    |
| Offset mean          | ngspice              | offset_mean          |                |           |          any |  -1.697 mV |             |           |   Pass    |
| Mean - 3 sigma       | ngspice              | offset_low           |          -24 mV | -42.180 mV |             |           |             |           |   Fail    |
| Mean + 3 sigma       | ngspice              | offset_high          |                |           |             |           |        24 mV |  35.197 mV |   Fail    |
| Kickback             | ngspice              | kickback             |                |           |             |           |        10 mV |  62.191 mV |   Fail    |
| Differential kickback | ngspice              | kickback_diff        |                |           |             |           |          any |   7.635 mV |   Pass    |
| Lowest Vcm           | ngspice              | cmr_low              |                |           |             |           |        0.7 V |    0.647 V |   Pass    |
| VDD - highest Vcm    | ngspice              | cmr_headroom         |                |           |             |           |        0.1 V |    0.000 V |   Pass    |
| Highest Vcm          | ngspice              | cmr_high             |                |           |          any |    1.200 V |             |           |   Pass    |
| IDD, CLK low         | ngspice              | idd                  |                |           |             |           |         1 µA |   0.081 µA |   Pass    |
| IDD, CLK low         | ngspice              | idd                  |                |           |             |           |          any |   0.081 µA |   Pass    |
| IDD, CLK high        | ngspice              | idd_clk_high         |                |           |             |           |          any |   0.096 µA |   Pass    |

## Delay

Delay runs from CLK rising through VDD/2 to |V(OUTP) - V(OUTN)| = VDD/2, the worst of the +50 mV and -50 mV decisions at each Vcm, with Vcm from 0.7 V to VDD - 0.1 V in five steps. In the double-tail cell CLK1 is the latch clock, CLK inverted, so the CLK1 window runs from its falling edge to the fall of the faster B node to 0.4 V.

![delay against Vcm](dt_comparator/delay_vs_vcm.png)

Worst delay over Vcm (ps):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 249.3 | 258.7 | 284.5 | 200.8 | 216.9 | 250.5 | 175.5 | 197.7 | 233.7 |
| ss | 299.8 | 314.8 | 339.0 | 233.9 | 255.1 | 295.1 | 206.8 | 232.0 | 272.0 |
| ff | 200.5 | 210.9 | 239.7 | 167.4 | 182.9 | 216.0 | 148.8 | 168.3 | 200.5 |
| sf | 228.8 | 240.3 | 271.2 | 189.5 | 210.6 | 245.4 | 174.4 | 195.5 | 229.9 |
| fs | 270.8 | 280.0 | 308.0 | 214.4 | 232.5 | 270.7 | 183.0 | 205.1 | 247.6 |

Worst sign figure at +/-2 mV over Vcm:

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 0.998 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 |
| ss | 0.804 | 0.972 | 0.992 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 |
| ff | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 |
| sf | 0.998 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 |
| fs | 0.998 | 0.998 | 0.998 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 | 0.999 |

## Energy

![energy against VDD](dt_comparator/energy_vs_vdd.png)

Energy per comparison, worst over Vcm (fJ):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 94.6 | 98.9 | 109.7 | 122.7 | 128.9 | 143.8 | 155.8 | 164.2 | 183.9 |
| ss | 89.3 | 92.7 | 100.8 | 116.3 | 121.0 | 132.2 | 148.1 | 154.0 | 169.0 |
| ff | 100.7 | 106.6 | 121.0 | 130.9 | 139.2 | 158.8 | 166.7 | 177.8 | 203.3 |
| sf | 94.5 | 99.1 | 110.0 | 123.0 | 129.3 | 144.0 | 156.7 | 166.2 | 184.5 |
| fs | 94.8 | 99.0 | 109.8 | 122.9 | 129.0 | 144.3 | 156.5 | 164.8 | 185.1 |

## Offset

Offset at Vcm = 1.1 V, one bisection of Vid in each of 30 mismatch samples with seeds 1 to 30 at each condition.

![offset histogram](dt_comparator/offset_histogram.png)

Offset sigma (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 7.47 | 7.46 | 9.31 | 6.34 | 6.47 | 7.77 | 5.82 | 5.99 | 7.06 |
| ss | 7.18 | 6.67 | 7.24 | 5.83 | 5.72 | 6.18 | 5.25 | 5.25 | 5.65 |
| ff | 8.40 | 9.23 | 12.90 | 7.17 | 7.80 | 10.40 | 6.60 | 7.16 | 9.33 |
| sf | 6.95 | 6.98 | 8.43 | 6.18 | 6.38 | 7.61 | 5.82 | 6.09 | 7.29 |
| fs | 8.27 | 8.44 | 11.18 | 6.57 | 6.77 | 8.42 | 5.82 | 6.00 | 7.15 |

Offset mean - 3 sigma and mean + 3 sigma (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | -23.5 / 21.3 | -23.8 / 20.9 | -30.0 / 25.8 | -20.5 / 17.6 | -21.1 / 17.7 | -25.6 / 21.1 | -19.1 / 15.8 | -19.8 / 16.1 | -23.6 / 18.8 |
| ss | -21.7 / 21.3 | -20.6 / 19.5 | -22.7 / 20.7 | -18.2 / 16.7 | -18.1 / 16.2 | -19.9 / 17.2 | -16.8 / 14.7 | -17.0 / 14.5 | -18.5 / 15.4 |
| ff | -27.1 / 23.3 | -30.0 / 25.4 | -42.2 / 35.2 | -23.6 / 19.4 | -25.8 / 21.0 | -34.6 / 27.8 | -22.0 / 17.6 | -24.0 / 19.0 | -31.4 / 24.6 |
| sf | -22.2 / 19.4 | -22.6 / 19.3 | -27.6 / 23.0 | -20.2 / 16.9 | -21.0 / 17.2 | -25.3 / 20.4 | -19.3 / 15.6 | -20.3 / 16.2 | -24.5 / 19.2 |
| fs | -25.5 / 24.2 | -26.4 / 24.3 | -35.3 / 31.8 | -20.9 / 18.6 | -21.7 / 18.9 | -27.2 / 23.3 | -18.9 / 16.0 | -19.6 / 16.4 | -23.6 / 19.4 |

## Kickback

Peak |V(pin) - V(source)| behind 1 kOhm with 100 fF on each input, over every cycle from the first after 20 ns of clock low, at Vcm 0.7 V, the middle and VDD - 0.1 V. The waveform is the worst one, at ff 1.32 V -40 C, Vcm 1.22 V.

![kickback waveform](dt_comparator/kickback_waveform.png)

Worst kickback over Vcm (mV):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 32.0 | 31.3 | 30.9 | 42.2 | 40.9 | 39.5 | 52.7 | 50.6 | 48.3 |
| ss | 25.7 | 25.1 | 24.8 | 35.5 | 34.2 | 32.9 | 45.6 | 43.5 | 41.3 |
| ff | 39.7 | 39.1 | 38.4 | 50.9 | 49.5 | 47.8 | 62.2 | 60.1 | 57.5 |
| sf | 33.6 | 33.1 | 32.6 | 43.9 | 42.8 | 41.5 | 54.5 | 52.7 | 50.5 |
| fs | 30.3 | 29.5 | 29.0 | 40.6 | 39.0 | 37.6 | 51.2 | 48.8 | 46.3 |

## Common-mode range

The lowest and highest Vcm of the longest run of search points at which the delay is 350 ps or less and the sign figure at +/-2 mV is 0.5 or more.

Common-mode range, lowest / highest Vcm (V):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 0.47 / 1.08 | 0.47 / 1.08 | 0.47 / 1.08 | 0.45 / 1.20 | 0.45 / 1.20 | 0.45 / 1.20 | 0.47 / 1.32 | 0.47 / 1.32 | 0.41 / 1.32 |
| ss | 0.56 / 1.08 | 0.56 / 1.08 | 0.65 / 1.08 | 0.55 / 1.20 | 0.55 / 1.20 | 0.55 / 1.20 | 0.53 / 1.32 | 0.53 / 1.32 | 0.53 / 1.32 |
| ff | 0.39 / 1.08 | 0.39 / 1.08 | 0.34 / 1.08 | 0.40 / 1.20 | 0.35 / 1.20 | 0.35 / 1.20 | 0.41 / 1.32 | 0.36 / 1.32 | 0.36 / 1.32 |
| sf | 0.47 / 1.08 | 0.47 / 1.08 | 0.47 / 1.08 | 0.50 / 1.20 | 0.45 / 1.20 | 0.45 / 1.20 | 0.47 / 1.32 | 0.47 / 1.32 | 0.47 / 1.32 |
| fs | 0.43 / 1.08 | 0.43 / 1.08 | 0.47 / 1.08 | 0.45 / 1.20 | 0.45 / 1.20 | 0.45 / 1.20 | 0.47 / 1.32 | 0.41 / 1.32 | 0.41 / 1.32 |

## Supply current

IDD with CLK held low (the limit, at ff and 125 C) and with CLK held high after one rising edge (printed), the worst over three Vcm and Vid = +/-50 mV.

![leakage against temperature](dt_comparator/leakage_vs_temperature.png)

IDD with CLK low (uA):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 4.39e-05 | 0.000286 | 0.0154 | 7.66e-05 | 0.000354 | 0.0165 | 0.000132 | 0.000459 | 0.0177 |
| ss | 1.09e-05 | 3.39e-05 | 0.00369 | 1.97e-05 | 4.87e-05 | 0.00401 | 3.48e-05 | 7.36e-05 | 0.00435 |
| ff | 0.000207 | 0.00221 | 0.0711 | 0.000331 | 0.00254 | 0.0759 | 0.000534 | 0.00302 | 0.0809 |
| sf | 4.51e-05 | 0.000406 | 0.019 | 6.96e-05 | 0.000476 | 0.0205 | 0.000108 | 0.000571 | 0.0221 |
| fs | 6.9e-05 | 0.000483 | 0.0209 | 0.000125 | 0.000593 | 0.0222 | 0.000221 | 0.00077 | 0.0237 |

IDD with CLK high (uA):

| corner | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.20 V, -40 C | 1.20 V, 27 C | 1.20 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C |
| :-- | --: | --: | --: | --: | --: | --: | --: | --: | --: |
| tt | 7.22e-05 | 0.000367 | 0.0162 | 0.000105 | 0.000441 | 0.0177 | 0.000157 | 0.000554 | 0.0194 |
| ss | 1.86e-05 | 4.38e-05 | 0.00254 | 3.17e-05 | 6.27e-05 | 0.0028 | 4.55e-05 | 8.89e-05 | 0.00312 |
| ff | 0.000305 | 0.00269 | 0.0809 | 0.00043 | 0.00312 | 0.0881 | 0.000613 | 0.0037 | 0.0964 |
| sf | 0.000117 | 0.000801 | 0.0298 | 0.000166 | 0.000948 | 0.0324 | 0.000231 | 0.00112 | 0.0354 |
| fs | 5.91e-05 | 0.000301 | 0.0131 | 9.75e-05 | 0.000377 | 0.0142 | 0.000155 | 0.00049 | 0.0155 |
