# Kickback attempt 1: replica on a clocked node

## Circuit

Each pin gets a copy of its input device, MK0 on INP and MK1 on INN, with gate on the pin and drain
and source on one new node KC. Three small devices drive KC:

| Device | Type | Drain | Gate | Source | Bulk | Size | Role |
|---|---|---|---|---|---|---|---|
| MK0, MK1 | nmos | KC | INP, INN | KC | VSS | as M8, M9 | replica of the pair |
| MK2 | pmos | KC | CLKB | VDD | VDD | 0.3 um / 0.13 um | slow rise of KC in evaluation |
| MK3 | pmos | KC | CLK | VSS | VDD | 4 um / 0.13 um | fall of KC from the CLK edge, down to about Vtp |
| MK4 | nmos | KC | CLKB | VSS | VSS | 1 um / 0.13 um | fall of KC to ground once CLKB is high |

The lines are in blocks/te_comparator/variants/kickback_1.spice. The replicas are written with
like=XM8 and like=XM9, so they take the pair's width, length and finger count from the netlist that
sizes.tcl makes.

## Reasoning

In reset KC is at ground and each replica holds an inverted channel under a gate at Vcm, which is
the charge the pair holds at the end of evaluation with B and X near ground. When KC rises the
replica's channel empties and its gate gives charge back to the pin, while the pair takes charge
from it. In the following reset KC falls, the replica's channel forms again and takes charge from
the pin while the pair returns its own. A replica of the pair's own size therefore cancels close to
all of the charge in amount, at every Vcm and corner, since both scale with Vcm - Vth.

The timing is what the analysis asks for. The pair returns half of its charge within about 100 ps of
the falling CLK edge, while CLKB crosses mid-supply only about 65 ps after that edge at tt, too late
for a pull-down on CLKB alone. MK3 is therefore gated by CLK itself and starts pulling KC down at
once. As a PMOS it stops near its threshold, so MK4 on CLKB finishes the fall to ground. In
evaluation the pair draws over several hundred ps, so MK2 is kept weak and KC rises over most of the
half period.

The driver widths came from a short sweep at tt and at ff, 1.32 V, -40 C with Vcm = VDD - 0.1 V, on
the sizes of commit f428072, which have the same pair and a narrower latch (MK2 0.15 to 1 um, MK3
0.3 to 8 um, MK4 0.3 to 2 um, replica length 0.2 to 0.5 um at the same area). The sweep is not part
of the record. Two other drivers were tried in it and dropped. A pull-down on CLKB alone let the pin
rise before KC fell. An NMOS follower from VDD as the pull-up, meant to cut the swing of KC, left
the replicas partly on at the top of the Vcm range.

## Run and figures

<!-- begin figures -->
Made by `doc/attempts/run_attempt.sh` on sizes.tcl f025a7c2bc (as in commit 74af682). Each bench ran as `signoff sim build/variants/NAME/NAME.toml BENCH --schematic` for NAME = base and kickback_1, at the six corners of the short run, offset at tt_1v20_27 with `--samples 30`. Logs are in build/variants/NAME/BENCH.log.

| Row | Limit | Cell without compensation | kickback_1 |
|---|---|---|---|
| delay | at most 350 ps | 317.6 ps at ss_1v08_125, met | 320.9 ps at ss_1v08_125, met |
| energy | at most 150 fJ | 141 fJ at tt_1v20_27, met | 187 fJ at tt_1v20_27, missed |
| sign | at least 0.5 | 0.756 at ss_1v08_125, met | 0.7613 at ss_1v08_125, met |
| offset_sigma | at most 8 mV | 6.628 mV at tt_1v20_27, met | 6.558 mV at tt_1v20_27, met |
| offset_3sigma | at least -24, at most 24 mV | 20.68 mV at tt_1v20_27, met | 20.42 mV at tt_1v20_27, met |
| kickback | at most 10 mV | 60.3 mV at ff_1v32_m40, missed | 17.62 mV at ff_1v32_125, missed |
| leakage | at most 1 uA | 0.1267 uA at ff_1v32_125, met | 0.1336 uA at ff_1v32_125, met |
| energy_clk_fj (printed) | none | 11.47 fJ | 15.66 fJ |

Energy is 187 fJ against the 140 fJ held on the schematic, so the attempt does not fit the energy rule. Rows missed besides kickback: energy. The CLK pin draws 15.66 fJ a cycle at tt (printed beside the energy row, not judged).
<!-- end figures -->

## Energy

The compensation is fed from VDD through MK2, and it costs far more than the analysis bound. In a
one-off run on sizes.tcl b06c7b7463 (the tt transient deck of this variant at Vcm = 1.1 V, with 0 V
sources added in series with MK2, MK3 and MK4 in a scratch copy of the netlist), KC took 37.4 fC a
cycle from VDD through MK2, which is 45 fJ. The two replicas exchange about 2 x 11.7 fC with the
pins. By hand the rest is about what the replicas' overlap and the drains on KC take over a full 0
to VDD swing (roughly 11 fF x 1.2 V). MK3 also adds about 4 fJ to the CLK pin, because its gate is
on CLK. A node that swings only as far as the replicas need would save the overlap part, but the 2 f
Q VDD part stays, and that part alone is larger than the room the energy row leaves.
