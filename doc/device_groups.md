# TE comparator device groups

The TE comparator is drawn from ten primitive cells, one for each device group of the floor plan
and one for the tail at a quarter of its fingers, which the planted fault tail_quarter_width keeps.
`make groups` writes them as cases into tests/cases/primitives/ from blocks/te_comparator/sizes.tcl
with blocks/te_comparator/groups.tcl, which holds the choice of generator, pattern, dummies and block
nets for every group. size.tcl calls the same script on every candidate, so a size that the
generators cannot draw as its group never reaches a netlist. Every cell is signed off with the rest
of the library in `signoff run signoff/primitives.toml`.

| Cell | Devices | Generator | Pattern | Ports and block nets |
|---|---|---|---|---|
| diffpair_te_input | M8-9, 8 + 8 fingers of 0.75 / 0.2 um | diffpair, rows facing | ABBA/BAAB | DA BP, DB BN, GA INP, GB INN, S X |
| crosspair_te_latch_p | M0-1, 1.2 / 0.13 um | crosspair, gates brought out | AB | DA OUTP, DB OUTN, GA DN, GB DP, S VDD |
| crosspair_te_latch_n | M4-5, 0.6 / 0.18 um | crosspair, gates brought out | AB | DA DP, DB DN, GA OUTN, GB OUTP, S VSS |
| mosarray_te_reset | M7 (A) and M6 (B), 1.7 / 0.13 um | mosarray | AB | DP BP DN BN VSS |
| mosarray_te_switch | M2 (A) and M3 (B), 1.5 / 0.13 um | mosarray | AB | OUTP CLK1 DP OUTN DN VSS |
| mosarray_te_precharge | M12 (A) and M13 (B), PMOS 0.4 / 0.13 um | mosarray | AB | BP CLK BN VDD |
| mosarray_te_tail | M10-11, 4 fingers of 0.15 / 0.5 um | mosarray, narrow form | A | X CLK VSS |
| mosarray_te_tail_quarter | one finger of M10-11 | mosarray, narrow form | A | X CLK VSS |
| mosarray_te_clk1_n | MD0 (A, 2 fingers) and MD2 (B), 0.5 / 0.13 um | mosarray | AB | CLKB CLK CLK1 VSS |
| mosarray_te_clk1_p | MD1 (A) and MD3 (B, 3 fingers), PMOS 0.5 / 0.13 um | mosarray | AB | CLKB CLK CLK1 VDD |

A matched pair of one finger a side is drawn side by side (AB), and one of an even finger count in
common centroid (ABBA). An array holds one width, length and device type, so the two inverters of
the CLK1 generator share one NMOS and one PMOS array only because their fingers are of one width.

## What changed to make them drawable

- The tail's fingers are 0.15 um wide, below the 0.30 um that a contact needs. The MOS array now
  draws such fingers in the kit's narrow form (README.md, Layout), with mosarray_te_tail as its case.
- M6-7 and M2-3 have one finger a device, so they are drawn AB. The switches share no net, and the
  array now turns the second of two such devices the other way, so that M2 and M3 are mirror images
  (OUTP and OUTN both inside, DP and DN both at the row ends).
- The CLK1 generator had MD0 of 1.0 um against MD2 of 0.5 um and MD1 of 0.5 um against MD3 of
  2 x 0.7 um. MD0 is now two fingers of 0.5 um (the same width) and MD3 three fingers of 0.5 um
  (7 % wider), chosen by a size.tcl run of that one point (blocks/te_comparator/sizing.md).
- The n-well tap rails of PMOS arrays were drawn with Magic's ntap type, which writes nBuLay under
  the whole n-well. Read back by Magic, a well that small (mosarray_te_precharge,
  mosarray_te_clk1_p) became a PNP with no transistor in it, so LVS failed. The taps are now drawn as
  n-substrate diffusion (nsd), and no cell carries nBuLay.

## Dummies

The groups take island dummies, whose four terminals sit on the bulk net, so netgen leaves them out
on both sides and the block schematic needs none. The pair generators' default, edge dummies, was
measured first. Drawn into te_comparator.sch at 123fc05 (four on X, one each on OUTP, OUTN, DP and
DN), they gave a worst delay of 373.2 ps at ss, 1.08 V, 125 C and 154.1 fJ at tt
(`signoff run signoff/te_comparator.toml` on 123fc05), so both rows failed on the schematic. In
`signoff sim signoff/te_comparator.toml transient --schematic` runs on the same schematic (not
kept), leaving them all out gave 317.6 ps and 141.0 fJ, and keeping one group at a time showed
that the four on X cost 42 ps and 8.8 fJ, the two on OUT 17 ps and 3.0 fJ and the two on D 8 ps and
1.4 fJ. The schematic gives each dummy the model's own junctions of a lone device, and the
extraction will too: Magic gives the inner diffusion of an edge dummy to its neighbour and reports
as=0 for the dummy (diffpair_n_w2_nf4 in `signoff extract`), and the kit's model computes both
junctions whenever as is 0. Both patterns already give A and B the same row ends, so edge dummies
would not improve their matching. groups.tcl --dummies lists any edge dummy a group draws, and a test holds the
schematic to that list, which is empty today.

## Input pair balance

The differential pair is drawn with its rows facing and its source track apart (README.md,
Layout), so its two rows are images of each other under a half turn with A and B exchanged. The
diffpair bench prints each drain's capacitance at 1 GHz after extraction and their mismatch, which
the locked row diffpair_drain_balance holds within 1 %.

| Case | C(DA) at tt (fF) | C(DB) at tt (fF) | drain_cap_mismatch_pct, worst of the three corners |
|---|---|---|---|
| diffpair_te_input | 7.107 | 7.109 | -0.021 % at ff_1v32_125 |
| diffpair_n_w2_nf4 | 14.441 | 14.424 | +0.147 % at ff_1v32_125 |
| diffpair_p_w1_nf4 | 6.948 | 6.947 | +0.023 % at ss_1v08_m40 |

The figures are from `signoff run signoff/primitives.toml` on 9296ded, which ended in SIGNOFF PASS.
The library's release run on the same commit (`signoff run signoff/primitives-full.toml --release`,
SIGNOFF PASS) holds the row at every crossing, the worst being +0.147 % for diffpair_n_w2_nf4 at
ff_1v32_125.
Before this change the bench gave -4.90 %, -2.76 % and -4.66 % for the same three pairs (the first
drawn as diffpair_n_w0p75_nf8 with edge dummies, `signoff sim signoff/primitives.toml diffpair` at
tt on 5e32730 with the bench of 3a2772a, not kept), and C(DA) of 9.79 against C(DB) of 10.30 fF for
the input pair, as the review found.

## Wiring capacitance

Each group's wiring capacitance by block net, summed from the capacitors of its `signoff extract`
netlist by `python doc/group_wiring.py measure` and set side by side by `python doc/group_wiring.py
table`. Before (doc/group_wiring_before.json) is the generators of 5e32730, those of main cb60b8a,
drawing the cases of 9296ded, and after (doc/group_wiring_after.json) is 9296ded itself. The tail
could not be drawn before, and the two small PMOS arrays were drawn but failed LVS, so none of
them could be extracted ("none" below). The input pair's
drain to source wiring fell from 5.0 and 5.2 fF to 1.1 fF a drain, and its source net from 12.2 to
3.9 fF. The switches were not mirror images before (OUTP 0.51 against OUTN 0.47 fF) and are now.

<!-- table -->
| Group cell | Net | Before (fF) | After (fF) |
|---|---|---|---|
| diffpair_te_input | BP | 6.32 | 3.02 |
| diffpair_te_input | BN | 6.89 | 3.02 |
| diffpair_te_input | INP | 4.17 | 4.20 |
| diffpair_te_input | INN | 4.37 | 4.20 |
| diffpair_te_input | X | 12.23 | 3.85 |
| diffpair_te_input | VSS | 7.16 | 6.25 |
| crosspair_te_latch_p | OUTP | 0.43 | 0.43 |
| crosspair_te_latch_p | OUTN | 0.43 | 0.43 |
| crosspair_te_latch_p | DN | 0.24 | 0.24 |
| crosspair_te_latch_p | DP | 0.24 | 0.24 |
| crosspair_te_latch_p | VDD | 0.86 | 0.86 |
| crosspair_te_latch_n | DP | 0.37 | 0.26 |
| crosspair_te_latch_n | DN | 0.37 | 0.26 |
| crosspair_te_latch_n | OUTN | 0.23 | 0.23 |
| crosspair_te_latch_n | OUTP | 0.23 | 0.23 |
| crosspair_te_latch_n | VSS | 0.78 | 0.67 |
| mosarray_te_reset | DP | 0.55 | 0.55 |
| mosarray_te_reset | BP | 0.25 | 0.25 |
| mosarray_te_reset | DN | 0.55 | 0.55 |
| mosarray_te_reset | BN | 0.25 | 0.25 |
| mosarray_te_reset | VSS | 1.23 | 1.23 |
| mosarray_te_switch | OUTP | 0.51 | 0.51 |
| mosarray_te_switch | CLK1 | 0.44 | 0.44 |
| mosarray_te_switch | DP | 0.47 | 0.47 |
| mosarray_te_switch | OUTN | 0.47 | 0.51 |
| mosarray_te_switch | DN | 0.51 | 0.47 |
| mosarray_te_switch | VSS | 0.93 | 0.93 |
| mosarray_te_precharge | BP | none | 0.22 |
| mosarray_te_precharge | CLK | none | 0.29 |
| mosarray_te_precharge | BN | none | 0.22 |
| mosarray_te_precharge | VDD | none | 0.77 |
| mosarray_te_tail | X | none | 0.48 |
| mosarray_te_tail | CLK | none | 1.00 |
| mosarray_te_tail | VSS | none | 1.20 |
| mosarray_te_clk1_n | CLKB | 1.14 | 1.14 |
| mosarray_te_clk1_n | CLK | 0.43 | 0.43 |
| mosarray_te_clk1_n | CLK1 | 0.23 | 0.23 |
| mosarray_te_clk1_n | VSS | 1.25 | 1.25 |
| mosarray_te_clk1_p | CLKB | none | 1.23 |
| mosarray_te_clk1_p | CLK | none | 0.28 |
| mosarray_te_clk1_p | CLK1 | none | 0.45 |
| mosarray_te_clk1_p | VDD | none | 1.14 |
| mosarray_te_tail_quarter | X | none | 0.18 |
| mosarray_te_tail_quarter | CLK | none | 0.24 |
| mosarray_te_tail_quarter | VSS | none | 0.40 |
<!-- end of table -->

## Pictures

`make cell-pictures` draws each cell from its built GDS with doc/cells/render.py.

| | |
|---|---|
| ![diffpair_te_input](cells/diffpair_te_input.png) diffpair_te_input | ![mosarray_te_tail](cells/mosarray_te_tail.png) mosarray_te_tail |
| ![crosspair_te_latch_p](cells/crosspair_te_latch_p.png) crosspair_te_latch_p | ![crosspair_te_latch_n](cells/crosspair_te_latch_n.png) crosspair_te_latch_n |
| ![mosarray_te_reset](cells/mosarray_te_reset.png) mosarray_te_reset | ![mosarray_te_switch](cells/mosarray_te_switch.png) mosarray_te_switch |
| ![mosarray_te_precharge](cells/mosarray_te_precharge.png) mosarray_te_precharge | ![mosarray_te_tail_quarter](cells/mosarray_te_tail_quarter.png) mosarray_te_tail_quarter |
| ![mosarray_te_clk1_n](cells/mosarray_te_clk1_n.png) mosarray_te_clk1_n | ![mosarray_te_clk1_p](cells/mosarray_te_clk1_p.png) mosarray_te_clk1_p |
