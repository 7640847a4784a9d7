# noscell

noscell is a layout-primitive library for the IHP SG13G2 open PDK. Each primitive is a Magic 8.3 Tcl
generator that draws sg13_lv_nmos and sg13_lv_pmos devices from a small parameter dict and writes
its own SPICE subcircuit from the same parameters, so LVS compares two independent descriptions.
The library is proved on a two-stage dynamic comparator with a transconductance-enhanced latch at
1.2 V, with a conventional double-tail comparator as its reference.

| Primitive | Generator | Status |
|---|---|---|
| MOS array (rows such as ABBA or ABBA/BAAB, shared diffusion, end dummies, Metal2 straps, fingers from 0.15 um) | primitives/mosarray.tcl | built, ten cases |
| guard ring (p+ substrate ring, or n+ ring in its own n-well) | primitives/guardring.tcl | built, three cases |
| differential pair (two-dimensional common centroid, rows facing, DA and DB images of each other, end dummies) | primitives/diffpair.tcl | built, three cases |
| cross-coupled pair (latch wired inside, or gates brought out) | primitives/crosspair.tcl | built, three cases |
| current mirror (diode-connected reference, ratio N, interleaved) | primitives/mirror.tcl | built, three cases |

The TE comparator (blocks/te_comparator/) exists as an xschem schematic and symbol, with every size
in one generated file, sizes.tcl, written by the sizing script size.tcl. The conventional
double-tail comparator (blocks/dt_comparator/) has the same pins and is sized by the same script to
the TE comparator's offset sigma. Neither has a layout yet, so sign-off holds every row of their
specifications on the schematic netlists. doc/comparator_study.md compares the two.

## Set-up and use

The machine needs Magic, Netgen, KLayout with its Python module, ngspice, xschem, tclsh with
tcllib, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is on the open list, `signoff/pending`.

```
make          # builds every primitive case and bench deck, then runs signoff on each configuration
make test     # what CI runs: build, pytest, KLayout LVS, ring, dummy and rule checks, the g_m,eff check, signoff and a short CACE job, all from source
```

make sets up its own Python in `.venv/` (pytest and CACE at the versions of `requirements.txt`,
with the system's site packages for the klayout module) when it is missing or older than
`requirements.txt`, so both commands work on a fresh clone with an empty HOME. `.ci/run` installs
the Debian packages the machine may lack, checks the tools, calls `make test` and prints
`signoff/pending`.

Other targets: `make primitives` (one Magic process and folder per case under build/primitives/),
`make groups` (the TE comparator's group cases from sizes.tcl), `make cell-pictures` (the
pictures in doc/cells/ of the group cells, by hand after `make primitives`), `make blocks` (the comparator netlists from their schematics and sizes.tcl), `make benches` (every
testbench in benches/ netlisted for each comparator), `make sizing` and `make sizing-dt` (the sizing studies of the two comparators, by hand and
outside CI; doc/ci_timing.md gives their times),
`make datasheet` and `make datasheet-dt` (the CACE datasheets, by hand outside CI), `make gm-eff`
(the g_m,eff runs of both comparators, their check and doc/plots/gm_eff.png), `make study`
(doc/comparator_study.md, by hand after sign-off and `make gm-eff`), `make lvs-klayout` (the kit's run_lvs.py on every case), `make ring-check` (checks/ring_check.py on
every built cell), `make dummy-check` (checks/dummy_check.py on every built cell), `make rule-check` (checks/rule_check.py on every built cell), `make release` (the
release run of the library, outside CI) and `make clean`. primitives/library.tcl sources the drawing
helpers and every generator in order, and the build, the bench writers and the tests all read it.

## Cases

Every primitive is built from cases in `tests/cases/primitives/`, one Tcl dict a file, named after the
cell it makes. A MOS array case looks like this:

```
generator mosarray
type pmos
w 1.0
l 0.15
devices {
    A {nf 2 d DA g GA s S}
    B {nf 2 d DB g GB s S}
}
pattern ABBA
dummies 1
bulk B
```

`w` is the width of one finger and `l` the gate length, in um. Each letter of the pattern takes an
equal share of its device's fingers. Adjacent fingers share a diffusion column where they have a
net in common, and the diffusion is broken where they do not. With `dummies 1` the dummies are
separate islands at both ends with gate, source and drain on the bulk rail. With `dummies edge` each
row ends in a dummy gate on its outer diffusion instead, turned off with its gate on the bulk rail
and both diffusions on the row's outer net, so the end fingers see the same diffusion edge as the
inner ones. The ports are every distinct drain, gate and source net in device order, then the bulk
net. A guard ring case names the case it encloses, which may be of any generator but the ring:

```
generator guardring
kind ptap
inner mosarray_n_w1_nf2
net B
```

The other generators take a short dict each and build on the MOS array, so their cells share its
rows, straps and dummies:

```
generator diffpair          generator crosspair         generator mirror
type nmos                   type nmos                   type nmos
w 0.75                      w 1.0                       w 0.5
l 0.2                       l 0.13                      l 0.5
nfa 8                       nf 2                        nf 2
nfb 8                       pattern AB                  ratio 4
pattern ABBA/BAAB           wiring latch                pattern OROORO
```

| Generator | Parameters beyond type, w and l | Ports |
|---|---|---|
| diffpair | `nfa`, `nfb` fingers of A and B (equal but for a planted fault), `pattern` of A and B with `/` between rows | DA DB GA GB S B |
| crosspair | `nf` fingers a side, `pattern`, `wiring latch` (A's gate on DB, B's on DA) or `wiring gates` | DA DB S B, or DA DB GA GB S B |
| mirror | `nf` reference fingers, whole `ratio` N (N nf output fingers), `pattern` of R and O | DREF DOUT S B |

All of them take `dummies` and `strap_w` as the MOS array does. The two pairs default to edge
dummies and the mirror to island dummies. A latch is drawn in one row of the form A..AB..B only,
because its cross wiring is drawn for that row. The differential pair is drawn with the array's
`rows facing` and `tracks source_apart` (below), and its two rows must be images of each other
under a half turn with A and B exchanged, as ABBA/BAAB is, for DA and DB to come out alike.

The device groups of the TE comparator are cases too, named `GENERATOR_te_GROUP` (for example
`diffpair_te_input` for M8-9 and `mosarray_te_tail` for M10-11). They are written from
blocks/te_comparator/sizes.tcl by `make groups` (blocks/te_comparator/groups.tcl), which holds the
mapping from each group to its generator, pattern and block nets in one place, and a test holds the
committed files to it.

## Layout

| Layer | Carries |
|---|---|
| Metal1 | one strip per diffusion column, gate straps above the row, bulk rail below, and risers joining the rails of several rows at both ends |
| Metal2 | one horizontal track per drain or source net over the row, `strap_w` wide, and a riser beyond one end for a gate net that is also a drain (the mirror's reference) or that runs in several rows |
| Metal3 | risers joining the tracks of a drain or source net over several rows, and the crossing of the latch wiring |

Straps and tracks whose nets lie side by side share one height, so the two halves of a pair such
as AB are mirror images. Two devices that share no net (the switches M2-3) are drawn as mirror
images too: an island that can share a column with neither neighbour is turned the other way from
the one before it. Each Metal1 strip runs down only as far as its own track. Rows of a multi-row
pattern are stacked the same way up (`rows stacked`, the default), each with its own dummies and tap
rail, and the second row lists its devices in reverse so that A and B swap heights.

The array takes two more parameters for a differential pair:

| Parameter | Values | Draws |
|---|---|---|
| `rows` | `stacked` (default), `facing` | with `facing` every other row, from the first, is turned upside down, so that pairs of rows face each other across their tracks and tap rails, and the Metal3 risers keep a free pitch between them |
| `tracks` | `devices` (default), `source_apart` | with `source_apart` the source tracks lie nearest the diffusion and the drain tracks one empty slot further on, and each track runs only over its own columns and on to its riser |

With both, the pair's two rows are images of each other under a half turn, so DA and DB see the
same wiring. In the TE comparator's input pair (diffpair_te_input) each drain carries 3.0 fF of
wiring, 1.1 fF of it to the source track X, against 6.3 and 6.9 fF (5.0 and 5.2 fF to X) in the same
case drawn stacked, and the drain capacitances agree within 0.03 % (doc/device_groups.md gives the
runs).

The latch wiring crosses twice, DA in Metal2 under DB in Metal3 and then the other way round.
With one crossing, the Metal3 side had 0.08 fF more to the bulk and the latch 680 uV of offset, in
an extraction by `signoff extract` run through the crosspair deck at tt that was not kept.

A finger narrower than a contact (w below 0.30 um, down to 0.15 um by Act.a) is drawn as the
kit's own nmos PCell draws it. Each source and drain column is a square pad of diffusion, 0.30 um
on a side, around its contact, and the channel is a strip of height w centred on the pads. The gate
is placed 0.14 um (Cnt.c plus Gat.d) from the contact instead of Cnt.f, so that each pad edge keeps
Gat.d from the gate. Everything above and below the row is laid out from the pad as it would be for
a finger 0.30 um wide, and island and edge dummies take the same form. A Metal1 strip over so short
a pad is run on downwards until its area meets M1.d. Magic extracts each narrow finger at w, and the
kit's KLayout LVS reads the tail of the TE comparator (mosarray_te_tail, four fingers of 0.15 um)
as one merged device of 0.6 um and its one-finger fault (mosarray_te_tail_quarter) as 0.15 um.

Every port is labelled on metal in the cell, with a point label at the middle of its pin or, where
a cut lies there, at the middle of the nearest stretch of plain metal. A label drawn over the whole
pin is cut down by Magic to one tile where vias break the metal, and moved onto a cut's own layer,
so the same pin came out labelled differently in the cell and in a guard ring around it. The n-well
tap rails and rings are drawn with Magic's n-substrate diffusion (nsd). Its ntap type, used before,
made Magic write nBuLay under every n-well, and in a small PMOS array (mosarray_te_precharge)
Magic then read the well back as a PNP and extracted no transistor. Rules the generators use are
kept in `primitives/rules.tcl`, each with its section of the SG13G2 Layout Rules.

## Sign-off

`signoff/primitives.toml` (three corners) and `signoff/primitives-full.toml` (every crossing of the
ranges, the Release 1 gate with `--release`) include their locked limits and
`signoff/primitives-library.toml`, which holds every case as a cell with R and C extraction, the four
primitive benches and the faults ring_gap (one side of every guard ring left out, which the ring
check must catch) and dummy_short (the left island dummy of each row drawn 0.02 um short, which
the dummy check must catch). Each bench deck is written from the cases by a Tcl script and prints
its figures once for each case:

| Deck | Written by | Figure |
|---|---|---|
| build/benches/mosarray.sp | benches/mosarray.tcl | id_loss_pct, the array against one kit device of the same W, L and fingers at Vgs = Vds = VDD |
| build/benches/diffpair.sp | benches/primitives.tcl | offset_uv, V(GA) - V(GB) where the drains cross in a DC sweep, with equal resistive loads; drain_cap_da_ff and drain_cap_db_ff, each drain's capacitance at 1 GHz in a copy of the pair with every terminal held at the first copy's bias, and drain_cap_mismatch_pct = 100 (C(DA) / C(DB) - 1) |
| build/benches/crosspair.sp | benches/primitives.tcl | offset_uv, the drain difference at release that leaves the decision at even odds (24 bisection steps over +-10 mV, 20 fF a drain) |
| build/benches/mirror.sp | benches/primitives.tcl | ratio_err_pct, with DOUT held at V(DREF) by an ideal follower |

The pair and mirror benches bias each case from a kit device of its own size at Vgs = Vth + 0.2 V,
with Vth read from the model at the corner, and the tails are ideal sources of twice that current.
tests/test_primitive_benches.py plants a 1 mV gate source or an extra finger into each and checks
the figure against the hand result (exactly -1 mV for the pair, Vx gm / (gm - gds) for the
cross-coupled pair, 12.5 % for one output finger more of the 1:4 mirror). A 1 fF capacitor planted
on one drain must read as 1 fF more on that drain, with the sign of the mismatch following it, and on
the extracted diffpair_te_input what the extraction adds to each drain must equal the sum of the
extracted capacitors on it (`checks/wiring_cap.py`) within 1 %.

`signoff/te_comparator.toml` holds the TE comparator on its schematic at the six
corners of the short run, with 30 mismatch samples of the offset at tt and again at ff, 1.08 V,
125 C for the rows offset_sigma_hot and offset_3sigma_hot, and the faults
input_half_width (M8 at half the fingers of M9, which must fail offset_3sigma) and
tail_quarter_width (one of the four tail fingers, which must fail delay). The specification is
locked: each configuration includes exactly its locked `NAME.limits.toml`, copied from the project's
lock with `rsync -rl --exclude pending`. What is not built or not met yet stands in
`signoff/pending`, which CI prints.

## TE comparator

The schematic follows the device table of the plan. The tail M10-11 is one device of M10_nf
fingers of 0.15 um in the schematic, which the layout draws as one array of narrow fingers on the
axis, so the planted fault tail_quarter_width can leave three of four fingers out. CLK1 comes from
two minimum-length inverters skewed for a fast rising edge (MD0-MD3), whose fingers are all 0.5 um
so that each device type is one array. There is no kickback compensation in the cell: the kickback
row is unmet and its attempts are recorded in doc/attempts/.

Each device group is a primitive cell at the sizes of sizes.tcl (doc/device_groups.md). size.tcl
passes every candidate through blocks/te_comparator/groups.tcl and drops those that a generator
cannot draw, with the first reason in its output. The groups take island dummies, which LVS leaves
out, so the schematic carries none.

| Testbench | Figures |
|---|---|
| benches/transient.sch | vcm_v, delay_ps, sign_ratio, energy_fj, energy_clk_fj, t_window_ps, b_diff_mv |
| benches/offset.sch | offset_mv, one bisection of 14 steps a mismatch sample |
| benches/kickback.sch | vcm_v, kickback_mv, kickback_diff_mv, and the kick waveform of each Vcm in kickback_N.txt |
| benches/leakage.sch | vcm_v, idd_ua (CLK held low), idd_clk_high_ua |
| benches/noise.sch | noise_mv, from an S-curve of 320 small decisions |

Each testbench runs standalone in xschem or ngspice with the models of its MODELS block, and sign-off
replaces those with the corner's. A testbench prints one line of figures for each Vcm, the worst
of the cycles at that Vcm, so sign-off and the datasheet read the same line. A 50 mV cycle that
brings no decision within its evaluation half period counts the half period as its delay, and a
2 mV cycle without one gives a sign figure near 0, so a dead latch fails the rows and never stops
the run. sizes.tcl is read by xschem through the project's xschemrc, so
the schematic and the netlists always carry the sizes of the file. blocks/te_comparator/sizing.md
is the margin report of the last sizing run, of the one point that gave the CLK1 generator fingers of
one width, and sizing_sweep.md that of the sweep of eight candidates before it (size.tcl at
74af682), which chose the other sizes. Besides the margins it lists every row at each corner
and common mode it was run at, the offset sigma of each device group with the other groups'
mismatch off, the energy of each VDD branch, and the faults that change sizes.tcl planted on the
chosen point. `tclsh blocks/te_comparator/size.tcl energy` prints the branch energies of the
committed sizes alone, and `size.tcl probe` the latch expressions.

## Double-tail comparator

blocks/dt_comparator/ holds the conventional double-tail comparator, its device table and the
primitive each group will be drawn with (README.md there). Its inner nets follow the TE comparator,
so the same testbenches probe both: BP and BN are the preamplifier outputs and CLK1 is the clock that
starts the latch, CLK inverted for the PMOS latch tail. The transient and noise benches take the
first CLK1 edge after CLK in either direction. make netlists every bench for it from a copy with its
own symbol, and the noise bench's replica pair takes its input pair M6-7.

`make sizing-dt` runs size.tcl with `--cell dt_comparator`. It first runs the TE comparator's
offset (30 seeds) and transient benches at tt_1v20_27 on blocks/te_comparator/sizes.tcl, sets the
double-tail offset_sigma target to within 10 % of that sigma and its energy target to the TE's
energy, and then chooses, among the candidates of blocks/dt_comparator/sweep.tcl that meet every
binding row, the one with the lowest worst delay over the six corners of the short run.
blocks/dt_comparator/sizing.md is its report, with both sigmas and their runs, and sizing_sweep.md
the report of the wider first sweep (sweep_broad.tcl).

`signoff/dt_comparator.toml` holds it on its schematic with the locked limits, which gate its
offset and sign rows and print the others. `make gm-eff` runs benches/gm_eff.sch on both
comparators and checks/gm_eff.py holds each g_m,eff curve, where the output difference reaches
50 mV, within 5 % of C_out / tau of its growth (plus the conductance lost on the output node), and
draws doc/plots/gm_eff.png. `make study` writes doc/comparator_study.md from both sign-off
reports, the g_m,eff summary and its own transient runs at tt against VDD and Vcm.

## Datasheet

`make datasheet` runs CACE 2.13.0 on `cace/te_comparator.yaml` over cornerMOSlv tt, ss, ff, sf and
fs, VDD of 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, and `cace/datasheet.py` writes
[doc/datasheets/te_comparator.md](doc/datasheets/te_comparator.md) with its plots from that run.
CACE runs the IHP kit on this machine, so no runner of our own is needed. Its templates are not
kept in the repository. make writes them from `benches/*.sch` with `cace/derive.tcl`, which turns
the MODELS block into CACE conditions (corner, vdd, temperature, and the mismatch seed as
`iterations`), frees the Vcm parameters that a datasheet entry sets, and adds a row to CACE's data
file beside the bench's own print line. CACE netlists the block from a copy of its schematic with
the sizes of sizes.tcl written in. Every simulation runs in its own folder with the kit's
`.spiceinit`, PDK set to ihp-sg13g2 by the datasheet, ngspice on one thread and fixed seeds, and
`CACE_JOBS` (the number of cores by default) simulations at a time.

| Parameter | Bench | Limit |
|---|---|---|
| delay | transient, five Vcm from 0.7 V to VDD - 0.1 V | 350 ps, and sign at 2 mV at least 0.5 |
| energy | transient at tt, 1.2 V, 27 C | 150 fJ (printed at every condition under delay) |
| offset | offset, seeds 1 to 30 at each condition, Vcm 1.1 V | sigma 8 mV, mean +/- 3 sigma within 24 mV (cace/scripts/offset_stats.py) |
| kickback | kickback, three Vcm | 10 mV |
| common_mode_range | transient, 19 Vcm from 0.3 V to VDD | lowest at most 0.7 V, highest at least VDD - 0.1 V (cace/scripts/common_mode_range.py) |
| leakage | leakage at ff, 125 C | 1 uA with CLK low |
| supply_current | leakage at every condition | printed, CLK low and CLK high |

`make datasheet-dt` runs the double-tail datasheet, which make writes into
build/cace/dt_comparator/ from `cace/te_comparator.yaml` with the name, pins and folders of
`cace/dt_comparator.changes.yaml` (`cace/variant.py`), so both comparators keep one set of
parameters and conditions. Its forms are made there too, with the double-tail symbol in place of
the TE's (`cace/derive.tcl bench --cell dt_comparator`), and it writes
[doc/datasheets/dt_comparator.md](doc/datasheets/dt_comparator.md). `cace/narrow.py` cuts either
datasheet down to one parameter at the conditions given, with several values a condition if asked,
and `--without-script` leaves out a parameter's script for a run of fewer samples than it needs.

CI runs the delay parameter alone at tt, 1.2 V and 27 C (`make cace-short`), and
`checks/cace_delay.py` holds its delay at Vcm = 1.1 V within 2 % of the transient bench's in the
sign-off run at tt_1v20_27, after checking that CACE netlisted the same devices as make.

## Checks of our own

| Target | What it judges |
|---|---|
| `make lvs-klayout` | the kit's `run_lvs.py` on every case against the merged netlist. The kit reads devices only from M cards and purges all-bulk dummies from the layout side, so the script hands it a copy with kit MOS calls as M cards and exactly those devices left out whose four terminals share one net. |
| `make ring-check` | every ring's diffusion and its Metal1 each form one closed loop, every gate of the ring's type lies inside it, and each cell holds the number of rings its case asks for (one for a guard ring case, none for a MOS array). |
| `make dummy-check` | every dummy of every cell, judged by geometry: checks/dummy_check.py takes each dummy (gate on the bulk net) and its W and L from the cell's netlist, and the rows from the generator's case, and requires the outer gate at each end of every row to have exactly that W and L, to sit one contact column (the wider column of the narrow form where w is below 0.30 um) from the diffusion end and from the next gate on its diffusion (edge form) or on its own diffusion at Act.b from the next (island form), level with the row, and to have its gate, both diffusions and its well or substrate on the nets the netlist gives. A missing, extra, resized, moved, rewired or floating dummy fails, naming the cell, the dummy and what differs. |
| `make rule-check` | LU.b (every part of an N+ area in the substrate lies within 20 um of a p+ tie) and the wide-line spaces M1.e, M1.f, M2.e to M5.f and TM2.bR, with values and layers read from the kit. It flags any part of N+ that is too far and measures true distance, where the kit's deck grows ties as octagons and flags only N+ areas that miss them entirely. |

## Known limits

- A MOS array refuses a gate on the bulk net, and at most one gate net a side may need a riser.
- The latch wiring is not exactly mirror-symmetric, because DB drops to its landing in Metal3 where
  DA drops in Metal2. It leaves DB with 0.02 fF more to the bulk (0.447 against 0.427 fF in
  `signoff extract signoff/primitives.toml crosspair_n_latch_w1_nf2` on b856a2d), and the latch case
  with 136 to 197 uV of offset after extraction over the release run (doc/release-1.md), against a
  limit of 500 uV.
- Magic assigns the outer diffusion of an edge dummy, whose drain and source are one net, to one
  terminal or to none depending on the side, so the extracted junction areas of DA and DB differ in
  a mirror-symmetric pair. The gates-out cross-coupled pairs, whose wiring capacitances extract
  equal, read up to 21 uV from this alone over the release run.
- An edge dummy is extracted with as=0 for the diffusion it shares, and the kit's model then
  computes both of its junctions as for a lone device, so in simulation it loads its net more than
  its drawn diffusion does. This is one reason the TE comparator's groups take island dummies
  (doc/device_groups.md).
- The differential pair balances DA and DB only for patterns whose two rows are images of each
  other under a half turn with A and B exchanged. Another pattern is drawn as asked and left to
  the row diffpair_drain_balance.
- The kit's models carry no stress terms, so no bench shows what the edge dummies of the pairs
  do on silicon. The dummy check holds each dummy to its drawn place and size, which is what the
  stress and etch of the end fingers depend on, but it does not estimate those effects.
- The ring check holds each ring to every gate of its type in the cell, so two rings of one kind
  side by side fail. tests/test_ring_check.py keeps this case as an expected failure.
