# TE comparator variants

A variant is the TE comparator netlist as built from sizes.tcl, with extra MK devices added before
`.ends`. Variants are kept out of the cell, so an experiment never becomes a switch in the product.
`make_variant.py NAME` reads build/blocks/te_comparator/te_comparator.spice (or `--base`) and writes
build/variants/NAME/te_comparator.spice.

NAME.spice holds the added lines. Every line is a kit device (sg13_lv_nmos or sg13_lv_pmos) named
XMK..., with four terminals and m=1. A net that the cell does not have must be declared on a `*.net`
line, so a misspelt net fails instead of floating. `like=XM8` copies the size of a cell device, so a
replica follows sizes.tcl:

```
*.net KC
XMK0 KC INP KC VSS sg13_lv_nmos like=XM8 m=1
XMK2 KC CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
```

A variant that also changes cell sizes has NAME.sizes.tcl beside it. doc/attempts/run_attempt.sh
netlists the schematic with that file read after sizes.tcl (through NOSCELL_SIZES) and uses the
result as the base.

| Variant | Record |
|---|---|
| kickback_1 | doc/attempts/kickback_1.md |
| kickback_2 | doc/attempts/kickback_2.md |
| kickback_3 | doc/attempts/kickback_3.md |
