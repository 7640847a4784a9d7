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
capacitor, so 1 mV is 1 fC, and reads the charge drawn in each of the eight cycles, the timing of
the first cycle against the CLK edges, and the peak kick of each sign. The run script feeds the
pair's terminal voltages at the end of reset and at the end of evaluation to a second, quasi-static
simulation of one pair device alone: the drain and source are moved over 1 us with the gate held at
the pin voltage, and the gate charge is integrated. The two methods agree within a few percent in
the table, so the kick is the pair's gate charge and little else.

<!-- begin figures -->
Made by `doc/attempts/run_attempt.sh` on sizes.tcl d4ba2886aa (as in commit 4fb5b07): `signoff sim build/variants/base/base.toml charge --schematic --corner CORNER` runs doc/attempts/charge.spice on the cell as built, and the static charge is a plain ngspice run in build/variants/base/static/CORNER.

| Figure | tt_1v20_27 | ff_1v32_m40 |
|---|---|---|
| VDD, Vcm (V) | 1.20, 1.10 | 1.32, 1.22 |
| charge drawn per comparison, worst pin and cycle (fC) | 11.66 (cycle 1) | 14.34 (cycle 1) |
| pair gate charge, quasi-static from the same terminal voltages (fC) | 11.62 | 14.53 |
| charge returned in the following reset (fC) | 11.38 | 14.10 |
| draw 10 %, 50 %, 90 % after CLK rises (ps) | 46, 207, 445 | 31, 140, 316 |
| CLK1 and decision after CLK rises (ps) | 37, 203 | 25, 142 |
| share of the draw done at the decision | 0.49 | 0.51 |
| return 10 %, 50 %, 90 % after CLK falls (ps) | 41, 126, 271 | 27, 87, 185 |
| pin low, peak (mV) and its time after CLK rises (ps) | 28.2 at 252 | 44.3 at 180 |
| pin high, peak (mV) and its time after CLK falls (ps) | 39.6 at 172 | 60.3 at 128 |
| share f to cancel for 10 mV | 0.75 | 0.83 |
| least energy from VDD, 2 f Q VDD (fJ) | 20.9 | 31.6 |
<!-- end figures -->

As a hand check at tt, the channel charge of one device at the end of evaluation is about Cox W L
(Vcm - Vth) = 15.4 fF/um2 x 1.2 um2 x (1.1 V - 0.38 V) = 13 fC. Cox comes from the kit's toxo of
2.24 nm, and Vth from a one-off operating point of one pair device at tt with Vgs = 1.1 V and Vds =
Vsb = 0. That is within 15 % of the 11.7 fC measured at sizes.tcl b06c7b7463, close enough to rule
out a factor of 2 or a swapped sign in the deck.

The draw follows the tail, which is slow, and only about half of it has happened when the decision
is made. Freezing the pair at the decision could therefore stop at most half of the evaluation draw.
The return follows the precharge devices and is about twice as fast, so the larger excursion is the
pin rising in reset, not the dip before the decision. The first cycle after the 20 ns of clock low
draws the most, because X has settled higher during the long reset.

## Bounds

### Timing alone

If the pair's charge Q were drawn and returned at a constant current over the whole 1 ns of each
half period, the pin would still sit R Q / (T/2) away from its reference, which is Q in fC read as
mV for 1 kOhm and 1 ns. With the charge in the table that is 11.7 mV at tt and 14.3 mV at ff, both
above 10 mV. Slowing the tail or the precharge cannot meet the row, so charge has to be cancelled or
the pair made smaller.

### Energy of a compensation

A compensation device on each pin has to give the pin a charge f Q while the pair draws and take it
back while the pair returns its charge. Whatever node moves that charge is restored every cycle, and
if it is fed from VDD it takes at least f Q from VDD per pin, so the energy is at least 2 f Q VDD
for both pins. If the remaining kick scales with the charge left uncancelled, 10 mV needs f = 1 - 10
mV / kick, and the table gives the resulting bound. Overlap capacitance on the compensation node and
crowbar current in its driver come on top. The energy row holds the schematic to 140 fJ at tt so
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

A third, different circuit is still needed before the row can stand as out of reach.

## Rerunning

`doc/attempts/run_attempt.sh` rebuilds the cell netlist and the bench decks if needed, runs the cell
and every variant through the transient, kickback, leakage and offset benches with `signoff sim`,
runs the charge deck at the two corners above, and rewrites the figure blocks of this file and of
each record. It uses three cores by default (JOBS sets another count) and takes about 6 minutes. The
variant files are described in blocks/te_comparator/variants/README.md.
