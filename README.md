# noscell

noscell is a layout-primitive library for the IHP SG13G2 open PDK. Each primitive is a Magic 8.3 Tcl
generator that draws sg13_lv_nmos and sg13_lv_pmos devices from a small parameter dict and writes
its own SPICE subcircuit from the same parameters, so LVS compares two independent descriptions.
The library is proved on a two-stage dynamic comparator with a transconductance-enhanced latch at
1.2 V, with a conventional double-tail comparator as its reference.

| Primitive | Generator | Status |
|---|---|---|
| MOS array (rows such as ABBA, shared diffusion, end dummies, Metal2 straps) | primitives/mosarray.tcl | built, three cases |
| guard ring (p+ substrate ring, or n+ ring in its own n-well) | primitives/guardring.tcl | built, three cases |
| common-centroid differential pair, cross-coupled pair, current mirror | | not built yet |

The TE comparator (blocks/te_comparator/) exists as an xschem schematic and symbol, with every size
in one generated file, sizes.tcl, written by the sizing script size.tcl. It has no layout yet, so
sign-off holds every row of its specification on the schematic netlist. The conventional
double-tail comparator is not built yet.

## Set-up and use

The machine needs Magic, Netgen, KLayout with its Python module, ngspice, xschem, tclsh with
tcllib, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is on the open list, `signoff/pending`.

```
make          # builds every primitive case and bench deck, then runs signoff on each configuration
make test     # what CI runs: build, pytest, KLayout LVS, ring check, signoff, all from source
```

`.ci/run` installs what the machine may lack (a virtual environment with pytest in `.venv/`),
calls `make test` and prints `signoff/pending`.

Other targets: `make primitives` (one Magic process and folder per case under build/primitives/),
`make blocks` (the comparator netlists from their schematics and sizes.tcl), `make benches` (every
testbench in benches/ netlisted for each comparator), `make sizing` (the sizing study, by hand and
outside CI, 51 minutes with SIZING_JOBS=6 on six cores),
`make lvs-klayout` (the kit's run_lvs.py on every case), `make ring-check` (checks/ring_check.py on
every built cell) and `make clean`.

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
net in common, and the diffusion is broken where they do not. Dummies are separate islands at both
ends with gate, source and drain on the bulk rail. The ports are every distinct drain, gate and source
net in device order, then the bulk net. A guard ring case names the MOS array case it encloses:

```
generator guardring
kind ptap
inner mosarray_n_w1_nf2
net B
```

## Layout

| Layer | Carries |
|---|---|
| Metal1 | one strip per diffusion column, gate straps above the row (one per gate net), bulk rail below |
| Metal2 | one horizontal track per drain or source net over the row, `strap_w` wide |

Every port is labelled on metal in the cell. Rules the generators use are kept in
`primitives/rules.tcl`, each with its section of the SG13G2 Layout Rules.

## Sign-off

`signoff/primitives.toml` holds every case as a cell with R and C extraction, the MOS array bench and
the fault ring_gap. `signoff/te_comparator.toml` holds the TE comparator on its schematic at the six
corners of the short run, with 30 mismatch samples of the offset at tt, and the faults
input_half_width (M8 at half the fingers of M9, which must fail offset_3sigma) and
tail_quarter_width (one of the four tail fingers, which must fail delay). The specification is
locked: each configuration includes exactly its locked `NAME.limits.toml`, copied from the project's
lock with `rsync -rl --exclude pending`. What is not built or not met yet stands in
`signoff/pending`, which CI prints.

## TE comparator

The schematic follows the device table of the plan. The tail M10-11 is one device of M10_nf
fingers of 0.15 um in the schematic, which the layout will draw as two halves on the axis, so the
planted fault tail_quarter_width can leave three of four fingers out. CLK1 comes from two
minimum-length inverters skewed for a fast rising edge (MD0-MD3). There is no kickback
compensation in the cell: the kickback row is unmet and its attempts are recorded in
doc/attempts/.

| Testbench | Figures |
|---|---|
| benches/transient.sch | delay_ps, sign_ratio, energy_fj, energy_clk_fj, t_window_ps, b_diff_mv |
| benches/offset.sch | offset_mv, one bisection of 14 steps a mismatch sample |
| benches/kickback.sch | kickback_mv, kickback_diff_mv |
| benches/leakage.sch | idd_ua (CLK held low), idd_clk_high_ua |
| benches/noise.sch | noise_mv, from an S-curve of 320 small decisions |

Each testbench runs standalone in xschem or ngspice with the models of its MODELS block, and sign-off
replaces those with the corner's. sizes.tcl is read by xschem through the project's xschemrc, so
the schematic and the netlists always carry the sizes of the file. blocks/te_comparator/sizing.md
is the margin report of the last sizing run. Besides the margins it lists every row at each corner
and common mode it was run at, the offset sigma of each device group with the other groups'
mismatch off, the energy of each VDD branch, and the faults that change sizes.tcl planted on the
chosen point. `tclsh blocks/te_comparator/size.tcl energy` prints the branch energies of the
committed sizes alone, and `size.tcl probe` the latch expressions.

## Checks of our own

| Target | What it judges |
|---|---|
| `make lvs-klayout` | the kit's `run_lvs.py` on every case against the merged netlist. The kit reads devices only from M cards and purges all-bulk dummies from the layout side, so the script hands it a copy with kit MOS calls as M cards and exactly those devices left out whose four terminals share one net. |
| `make ring-check` | every ring's diffusion and its Metal1 each form one closed loop, every gate of the ring's type lies inside it, and each cell holds the number of rings its case asks for (one for a guard ring case, none for a MOS array). |

## Known limits

- A MOS array refuses a gate on one of its drain, source or bulk nets, so diode-connected devices
  wait for the current mirror.
- The ring check holds each ring to every gate of its type in the cell, so two rings of one kind
  side by side fail. tests/test_ring_check.py keeps this case as an expected failure.
