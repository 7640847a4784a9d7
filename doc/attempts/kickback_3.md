# Kickback attempt 3: a tail that stops before deep triode

## Circuit

A second tail is placed beside M10. Its clocked switch MK0 feeds a node TAIL, and two devices gated
by BP and BN in parallel take TAIL to ground, so the tail conducts only while either B node is still
high. M10 stays in the cell, since a variant can only add devices, but its size is cut to a weak
bleed. The precharge devices M12 and M13 are made narrower as well.

| Device | Type | Drain | Gate | Source | Bulk | Size | Role |
|---|---|---|---|---|---|---|---|
| MK0 | nmos | X | CLK | TAIL | VSS | 0.6 um / 0.13 um, 2 fingers | clocked switch of the new tail |
| MK1, MK2 | nmos | TAIL | BP, BN | VSS | VSS | 1.2 um / 0.13 um, 2 fingers | keep the tail on while either B is high |
| M10 | nmos | X | CLK | VSS | VSS | 0.15 um / 2 um, 1 finger | weak bleed that pulls B on down after the tail stops |
| M12, M13 | pmos | BP, BN | CLK | VDD | VDD | 0.2 um / 0.13 um | slower precharge of B, so the pair returns its charge more slowly |

The added devices are in blocks/te_comparator/variants/kickback_3.spice. The new sizes of M10, M12
and M13 are in blocks/te_comparator/variants/kickback_3.sizes.tcl, which is read after sizes.tcl
when the variant's base netlist is written. Every other device keeps its size from sizes.tcl.

## Reasoning

In the cell the tail keeps pulling until X and both B nodes sit at ground, so the pair ends each
evaluation in deep triode with its full channel charge under a gate at Vcm. The latch only needs B
to fall below the threshold of M6-7. MK1 and MK2 have the same length as M6-7 and about the same
threshold, so the new tail switches itself off close to the point where M6-7 let go of D, and X and
B come to rest there instead of at ground. The pair then holds a channel for Vcm - Vth - V(X) rather
than Vcm - Vth. The charge the pin supplies in evaluation and gets back in reset is smaller, and so
is the swing that M12-13 restore from VDD.

A few points were tried first in scratch ngspice decks that repeat the kickback testbench at a
single Vcm, with the energy integrated over four cycles as in the transient bench. They ran on
sizes.tcl d4ba2886aa (commit fb4cf9b) and are not part of the record. The kick below is at ff,
1.32 V, -40 C and Vcm = 1.22 V, where the cell gives 60.3 mV. The energy is at tt, 1.2 V, 27 C and
Vcm = 1.1 V, where the cell gives 145 fJ.

| Point | Kick (mV) | Energy (fJ) | Note |
|---|---|---|---|
| tail devices 0.6 um / 0.25 um, bleed 0.15 um / 5 um | 40.1 | 157 | B stops near 0.35 V, and the winning M6-7 conducts for the rest of evaluation |
| same with MK1 and MK2 in series, 0.9 um / 0.25 um | 33.7 | 190 | stops as the first B falls, and both B rest near 0.45 V |
| tail devices as in the circuit table, bleed 0.15 um / 2 um | 41.5 | 138 | the circuit with the cell's precharge |
| cell with M12-13 at 0.2 um only | 44.5 | 143 | the dip in evaluation now limits |
| the circuit as recorded | 32.6 | 136 | dip in evaluation and rise in reset about equal |

Note that a B node resting near the M6-7 threshold is not free. The winning D node is held at VDD
through M2 (or M3), and its M6-7 device still conducts in weak inversion, which draws current from
VDD until B drops further. This is why the tail devices are short (a lower threshold than at 0.25
um), why they are in parallel, and why M10 is kept as a 2 um bleed that pulls B on down over the
rest of the evaluation.

With the cell's precharge the larger peak is the pin rising in reset (41.5 mV, against a 29.5 mV dip
in evaluation, in the third point above), because M12-13 give the charge back within about 200 ps
(see the return times in kickback_analysis.md). Halving their width spreads the return and brings
the two peaks together. How far this can go is set by the reset itself. With M12-13 at 0.3 um /
0.3 um a `signoff sim` run of the four benches, set up as in run_attempt.sh, reached 29.6 mV but
missed the sign row (0.169 at ss, 1.08 V, 125 C). In the scratch deck at that corner and Vcm = 0.98
V, B was still 40 to 55 mV below VDD at the end of reset, with 15 mV between the two sides that
depended on the previous decision. At 0.2 um the difference was about 2 mV, and the same kind of
`signoff sim` run met every row besides kickback. Further changes to the tail (a weaker switch,
narrower B devices, or M12-13 at 0.25 um) moved the kick only between 32.5 and 34.7 mV in the
scratch decks.

A compensation that follows the B fall was also tried once: replicas like M8 and M9 on a node KB
that a NAND of BP and BN pulls up (pmos 0.3 um, nmos 0.6 um). It gave 56.6 mV and 194 fJ in the
scratch decks, because such small drivers move KB, which carries both replica channels, far more
slowly than B. Drivers large enough to follow B would load B and take their charge from VDD as in
attempts 1 and 2, so it was dropped.

After the recorded run below, doc/attempts/charge.spice was run once on this variant (`signoff sim
build/variants/kickback_3/kickback_3.toml charge --schematic --corner CORNER`, sizes.tcl
d4ba2886aa). B and X ended the first evaluation at 0.34 V at tt and 0.28 V at ff, 1.32 V, -40 C. INP
drew 6.7 fC and INN 6.3 fC at tt, and 9.8 fC and 9.3 fC at ff, against 11.7 fC and 14.3 fC for INP
in the cell. With the 20.7 mV peak at tt, a compensation from VDD for the rest would need at least 8
fJ by the bound in kickback_analysis.md, more than the 140 fJ held on the schematic leaves here.

## Run and figures

<!-- begin figures -->
Made by `doc/attempts/run_attempt.sh` on sizes.tcl f025a7c2bc (as in commit 74af682) with kickback_3.sizes.tcl read after it for kickback_3. Each bench ran as `signoff sim build/variants/NAME/NAME.toml BENCH --schematic` for NAME = base and kickback_3, at the six corners of the short run, offset at tt_1v20_27 with `--samples 30`. Logs are in build/variants/NAME/BENCH.log.

| Row | Limit | Cell without compensation | kickback_3 |
|---|---|---|---|
| delay | at most 350 ps | 317.6 ps at ss_1v08_125, met | 304.5 ps at ss_1v08_125, met |
| energy | at most 150 fJ | 141 fJ at tt_1v20_27, met | 132 fJ at tt_1v20_27, met |
| sign | at least 0.5 | 0.756 at ss_1v08_125, met | 0.7808 at ss_1v08_125, met |
| offset_sigma | at most 8 mV | 6.628 mV at tt_1v20_27, met | 6.799 mV at tt_1v20_27, met |
| offset_3sigma | at least -24, at most 24 mV | 20.68 mV at tt_1v20_27, met | 21.21 mV at tt_1v20_27, met |
| kickback | at most 10 mV | 60.3 mV at ff_1v32_m40, missed | 32.65 mV at ff_1v32_m40, missed |
| leakage | at most 1 uA | 0.1267 uA at ff_1v32_125, met | 0.07269 uA at ff_1v32_125, met |
| energy_clk_fj (printed) | none | 11.47 fJ | 10.9 fJ |

Energy is 132 fJ against the 140 fJ held on the schematic, so the attempt fits the energy rule. Every row besides kickback is met. The CLK pin draws 10.9 fJ a cycle at tt (printed beside the energy row, not judged).
<!-- end figures -->

## Outcome

Stopping the pair short of deep triode is the only one of the three attempts that lowers the energy
instead of raising it, and in the run above it holds every row besides kickback. It cannot reach 10
mV by itself. B has to fall below the M6-7 threshold for the latch to be released, and X follows B,
so at the top of the Vcm range the pair still sees an overdrive of roughly Vcm - 0.3 V - Vth at the
end of evaluation and keeps more than half of its channel charge. The narrower precharge then trades
the reset peak against how completely B is restored before the next decision, which the sign row at
ss, 1.08 V, 125 C bounds. The energy it saves does not pay for a compensation of the charge that is
left, so stopping short and cancelling the rest would still miss the energy rule.

The circuit is not taken into the cell in this change, although it fits the energy rule in the run
above. Its offset was run at tt only, while the sizing judges offset at four corners. The planted
fault tail_quarter_width acts on the fingers of M10, which this circuit turns into a bleed, so the
fault would have to move to the new tail. The transient bench also times B through 0.4 V, close to
where B now comes to rest, so t_window_ps no longer gives the CLK1 window. Taking it in is a change
of the cell's tail, with the sizing rerun at every crossing.
