# Double-tail comparator

This is the conventional double-tail comparator, the reference that the TE comparator is judged
against. It is the circuit of Fig. 1 of "A Low-Power High-Speed Dynamic Comparator With a
Transconductance-Enhanced Latching Stage" (section II), built with sg13_lv_nmos and sg13_lv_pmos at
1.2 V, and it has the TE comparator's pins (VDD, VSS, CLK, INP, INN, OUTP, OUTN).

While CLK is low, M4-5 precharge the preamplifier nodes BP and BN to VDD, and those hold M8-9 on,
so both outputs sit at ground. The latch tail M11 is off, because its gate CLK1 is CLK inverted
by MD0-1 inside the cell. When CLK rises, the tail M10 turns on and the input pair discharges BP
and BN at rates set by INP and INN, while CLK1 falls and M11 lets the PMOS latch M0-1 charge the
outputs. The output whose reset device is released first (OUTP, when INP is above INN) rises
faster, and the cross-coupled inverters M0-3 regenerate once the outputs pass the NMOS threshold.
After evaluation V(OUTP) - V(OUTN) has the sign of V(INP) - V(INN). During the first part of
evaluation (t0 in the paper) only M0-1 conduct, so the latch starts from the PMOS
transconductance alone, expression (8), where the TE latch has all four devices on.

The device names are the ones the paper's text gives for Fig. 1. The nets follow the TE
comparator, so the same benches probe both: BP and BN are the preamplifier outputs (the paper's
D nodes), X is the tail node and CLK1 is the clock that starts the latch. In the TE comparator
CLK1 rises to close the switches; here it falls to turn on the PMOS tail. T is the source node of
M0-1 below M11.

| Device | Type | Drain | Gate | Source | Bulk | Role | Primitive |
|---|---|---|---|---|---|---|---|
| M0, M1 | pmos | OUTP, OUTN | OUTN, OUTP | T | VDD | latch | cross-coupled pair, latch wired inside |
| M2, M3 | nmos | OUTP, OUTN | OUTN, OUTP | VSS | VSS | latch | cross-coupled pair, latch wired inside |
| M4, M5 | pmos | BP, BN | CLK | VDD | VDD | precharge of B | MOS array (PMOS, its own n-well with M0-1 and M11) |
| M6, M7 | nmos | BP, BN | INP, INN | X | VSS | input pair | common-centroid differential pair with dummies |
| M8, M9 | nmos | OUTP, OUTN | BP, BN | VSS | VSS | output reset, released by the preamplifier | MOS array in ABBA (an even finger count per device) |
| M10 | nmos | X | CLK | VSS | VSS | preamplifier tail | MOS array on the axis |
| M11 | pmos | T | CLK1 | VDD | VDD | latch tail | MOS array on the axis |
| MD0, MD1 | nmos, pmos | CLK1 | CLK | VSS, VDD | VSS, VDD | CLK1 inverter | one MOS array per device type |

Sizes live in `sizes.tcl`, written by `make sizing-dt` (blocks/te_comparator/size.tcl
--cell dt_comparator with the sweep in `sweep.tcl`). The schematic reads them when it is netlisted.
`dt_comparator.sch` is typed out by `schematic.sh` from its device list, so a change of topology is
made there. The sizing and its margins are in `sizing.md`. `sizing_sweep.md` is the report of the
first, wider sweep (`sweep_broad.tcl`), run while `sizes.tcl` still held the start point that is now
kept as tests/cases/size/dt_start.tcl, so the start it names is that one. The comparison with the TE comparator is in
doc/comparator_study.md and the datasheet in doc/datasheets/dt_comparator.md.
