# Kickback attempt 2: smaller pair with the replica compensation

## Circuit

The input pair is made smaller and shorter: M8 and M9 keep their finger count from sizes.tcl, with a
finger width of 0.6 um and a length of 0.15 um (4.8 um in eight fingers, 0.72 um2 per device at
sizes.tcl b06c7b7463, against 1.2 um2 in the cell). The variant's sizes file
blocks/te_comparator/variants/kickback_2.sizes.tcl sets them, and it is read after sizes.tcl when
the variant's base netlist is written. The compensation is the circuit of attempt 1 with its drivers
scaled to the smaller charge:

| Device | Type | Drain | Gate | Source | Bulk | Size | Role |
|---|---|---|---|---|---|---|---|
| MK0, MK1 | nmos | KC | INP, INN | KC | VSS | as M8, M9 | replica of the pair |
| MK2 | pmos | KC | CLKB | VDD | VDD | 0.2 um / 0.13 um | slow rise of KC in evaluation |
| MK3 | pmos | KC | CLK | VSS | VDD | 3 um / 0.13 um | fall of KC from the CLK edge |
| MK4 | nmos | KC | CLKB | VSS | VSS | 0.8 um / 0.13 um | fall of KC to ground |

The lines are in blocks/te_comparator/variants/kickback_2.spice.

## Reasoning

The charge and the least energy of any compensation both scale with the pair's area, so a smaller
pair lowers both. A shorter length keeps more transconductance for the area. More preamplifier gain
when the switches close makes the latch's own mismatch count for less, which is how a pair of the
same area at a shorter length lowered the offset in the feasibility probes. The area was cut to 60 %
so that the replicas' cost could fit in what the energy row leaves, and the drivers of KC were
reswept over a few points at tt and at ff, 1.32 V, -40 C on the sizes of commit f428072 (not part of
the record).

## Run and figures

<!-- begin figures -->
Made by `doc/attempts/run_attempt.sh` on sizes.tcl f025a7c2bc (as in commit 74af682) with kickback_2.sizes.tcl read after it for kickback_2. Each bench ran as `signoff sim build/variants/NAME/NAME.toml BENCH --schematic` for NAME = base and kickback_2, at the six corners of the short run, offset at tt_1v20_27 with `--samples 30`. Logs are in build/variants/NAME/BENCH.log.

| Row | Limit | Cell without compensation | kickback_2 |
|---|---|---|---|
| delay | at most 350 ps | 317.6 ps at ss_1v08_125, met | 310.8 ps at ss_1v08_125, met |
| energy | at most 150 fJ | 141 fJ at tt_1v20_27, met | 161.5 fJ at tt_1v20_27, missed |
| sign | at least 0.5 | 0.756 at ss_1v08_125, met | 0.7739 at ss_1v08_125, met |
| offset_sigma | at most 8 mV | 6.628 mV at tt_1v20_27, met | 8.332 mV at tt_1v20_27, missed |
| offset_3sigma | at least -24, at most 24 mV | 20.68 mV at tt_1v20_27, met | 26.42 mV at tt_1v20_27, missed |
| kickback | at most 10 mV | 60.3 mV at ff_1v32_m40, missed | 13.84 mV at ff_1v32_m40, missed |
| leakage | at most 1 uA | 0.1267 uA at ff_1v32_125, met | 0.1307 uA at ff_1v32_125, met |
| energy_clk_fj (printed) | none | 11.47 fJ | 14.48 fJ |

Energy is 161.5 fJ against the 140 fJ held on the schematic, so the attempt does not fit the energy rule. Rows missed besides kickback: energy, offset_sigma, offset_3sigma. The CLK pin draws 14.48 fJ a cycle at tt (printed beside the energy row, not judged).
<!-- end figures -->

## Outcome

In the run above the smaller charge brings the kick further down than attempt 1 does, but not to 10
mV, and the offset rows, which the larger pair was chosen for, are lost. The replicas still take
their charge from VDD, so the energy row is missed as well. A smaller pair would need another source
of gain before the latch to hold the offset rows. A longer integration by a weaker tail would give
it, but costs delay, which is close to its limit at ss, 1.08 V, 125 C. The compensation would still
have to fit in whatever the cell leaves of the energy row.
