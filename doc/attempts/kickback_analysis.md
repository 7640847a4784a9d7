# Kickback analysis

The input pair M8-9 is the only device group of the TE comparator with a gate on the pins, and its
gate charge is what the source sees. In reset the pair is nearly off, with B at VDD and X a little
below Vcm - Vth. When CLK rises the tail pulls X down, the pair turns on and ends the evaluation in
deep triode with B and X close to ground, so the pin has to supply the pair's channel charge plus
the overlap charge of the falling B and X. In the following reset M12-13 pull B back to VDD, X
follows, and the same charge flows back into the pin. Behind 1 kOhm with 100 fF this gives a dip of
the pin in evaluation and a rise in reset. Both count in the kickback row.

## Charge and timing

The deck doc/attempts/charge.spice repeats the kickback testbench at Vcm = VDD - 0.1 V with an
ammeter between each RC network and its pin. It integrates the pin current on a 1 pF bench
capacitor, so 1 mV is 1 fC. It reads the charge each pin draws in each of the eight cycles and keeps
the largest for INP and for INN, then the timing of the first cycle against the CLK edges at INP and
the peak kick of each sign at either pin. The run script feeds the pair's terminal voltages at the
end of reset and at the end of evaluation to a second, quasi-static simulation of one pair device
alone: the drain and source are moved over 1 us with the gate held at the pin voltage, and the gate
charge is integrated. The two methods agree within a few percent in the table, so the kick is the
pair's gate charge and little else.

<!-- begin figures -->
Made by `doc/attempts/run_attempt.sh` on sizes.tcl f025a7c2bc (as in commit 74af682): `signoff sim build/variants/base/base.toml charge --schematic --corner CORNER` runs doc/attempts/charge.spice on the cell as built, and the static charge is a plain ngspice run in build/variants/base/static/CORNER.

| Figure | tt_1v20_27 | ff_1v32_m40 |
|---|---|---|
| VDD, Vcm (V) | 1.20, 1.10 | 1.32, 1.22 |
| charge drawn by INP per comparison, largest cycle (fC) | 11.66 (cycle 1) | 14.34 (cycle 1) |
| charge drawn by INN per comparison, largest cycle (fC) | 11.20 (cycle 1) | 13.84 (cycle 1) |
| quasi-static gate charge of M8 from the same terminal voltages (fC) | 11.62 | 14.53 |
| charge returned by INP in the following reset (fC) | 11.38 | 14.10 |
| draw 10 %, 50 %, 90 % after CLK rises (ps) | 46, 207, 445 | 30, 141, 317 |
| CLK1 and decision after CLK rises (ps) | 38, 206 | 26, 146 |
| share of the draw done at the decision | 0.49 | 0.53 |
| return 10 %, 50 %, 90 % after CLK falls (ps) | 41, 126, 271 | 28, 87, 184 |
| pin low, peak (mV) and its time after CLK rises (ps) | 28.1 at 253 | 44.2 at 181 |
| pin high, peak (mV) and its time after CLK falls (ps) | 39.6 at 171 | 60.3 at 128 |
| share f to cancel for 10 mV at the larger peak | 0.75 | 0.83 |
| least energy from VDD, f (Q_INP + Q_INN) VDD (fJ) | 20.5 | 31.0 |
<!-- end figures -->

As a hand check at tt, the channel charge of one device at the end of evaluation is about Cox W L
(Vcm - Vth) = 15.4 fF/um2 x 1.2 um2 x (1.1 V - 0.38 V) = 13 fC. Cox comes from the kit's toxo of
2.24 nm, and Vth from a one-off operating point of one pair device at tt with Vgs = 1.1 V and Vds =
Vsb = 0. That is within 15 % of the 11.7 fC that INP drew at sizes.tcl b06c7b7463, close enough to
rule out a factor of 2 or a swapped sign in the deck. INN draws a little less in the same cycle,
because the bench holds it 50 mV below INP there.

The draw follows the tail, which is slow, and only about half of it has happened when the decision
is made. Freezing the pair at the decision could therefore stop at most half of the evaluation draw.
The return follows the precharge devices and is about twice as fast, so the larger excursion is the
pin rising in reset, not the dip before the decision. The first cycle after the 20 ns of clock low
draws the most, because X has settled higher during the long reset.

## Bounds

### Timing alone

If a pin's charge Q were drawn and returned at a constant current over the whole 1 ns of each half
period, the pin would still sit R Q / (T/2) away from its reference, which is Q in fC read as mV for
1 kOhm and 1 ns. Wherever a pin draws more than 10 fC, slowing the tail or the precharge alone
cannot meet the row, and charge has to be cancelled or the pair made smaller.

### Energy of a compensation

A compensation device on each pin has to give the pin a charge f Q while the pair draws and take it
back while the pair returns its charge. Whatever node moves that charge is restored every cycle, and
if it is fed from VDD it takes at least f Q_INP from VDD for INP and f Q_INN for INN, so the energy
is at least f (Q_INP + Q_INN) VDD, or 2 f Q VDD when both pins draw Q. If the remaining kick scales
with the charge left uncancelled, f = 1 - limit / kick, where the kick is the larger peak of either
sign and records.py reads the limit from the kickback row of signoff/te_comparator.limits.toml. The
last rows of the table give f and the resulting bound. Overlap capacitance on the compensation node
and crowbar current in its driver come on top. The energy row holds the schematic to 140 fJ at tt so
that 150 fJ holds after layout, and the cell alone leaves little or nothing of that (each record
lists the cell's own energy from the same run). A compensation fed from CLK does not show in
energy_fj but does in energy_clk_fj, and the records report that figure beside the energy row.

### Pair area

The charge scales with the pair's gate area. Reaching 10 mV at ff, 1.32 V and -40 C without
compensation needs roughly 10/66 of the 1.2 um2 per device of sizes.tcl b06c7b7463, about 0.2 um2,
while kickback_2.md already misses the offset rows at 0.72 um2. Every lever therefore trades
kickback against offset or energy.

## Attempts

| Record | Circuit |
|---|---|
| kickback_1.md | replica of the pair on each pin, its source and drain on a clocked node KC |
| kickback_2.md | smaller pair at a shorter length, with the same compensation scaled to it |
| kickback_3.md | a tail that turns itself off once both B nodes have fallen, with M10 cut to a bleed and a narrower precharge |

The first two cancel charge with a compensation fed from VDD and pay for it in energy. The third
removes part of the charge instead, but B still has to fall below the M6-7 threshold, so the pair
keeps a good part of its channel at the top of the Vcm range.

## Rerunning

`doc/attempts/run_attempt.sh` rebuilds the cell netlist and the bench decks if needed, runs the cell
and every variant through the transient, kickback, leakage and offset benches with `signoff sim`,
runs the charge deck at the two corners above, and rewrites the figure blocks of this file and of
each record. It uses three cores by default (JOBS sets another count). With the three records it
took about 9 minutes on two cores (`JOBS=2`). The variant files are described in
blocks/te_comparator/variants/README.md.
