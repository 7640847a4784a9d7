# Release 1: the primitive library

Release 1 is the primitive library: the MOS array, the guard ring, the differential pair, the
cross-coupled pair and the current mirror, each built at three sizes from the cases in
tests/cases/primitives/. Its gate is the release run of the library,
`signoff run signoff/primitives-full.toml --release` (`make release`), which takes every case
through the kit's DRC deck, Magic and netgen LVS, R and C extraction and the four primitive
benches at all 21 crossings of the ranges, and plants the fault ring_gap.

## Verdict

The release run on commit 88d1525 ended in `SIGNOFF PASS primitives-full`, with no row out of reach
and nothing in signoff/pending under primitives or primitives-full. It took 57 s on six cores
(`taskset -c 2-7`).

| Check | Result |
|---|---|
| lock | 3 of 3 |
| drc | 15 of 15 cells |
| lvs | 15 of 15 cells |
| pex | 15 of 15 cells |
| spec | 5 of 5 rows, 21 corners |
| faults | ring_gap caught |

| Row | Limit | Worst | Where |
|---|---|---|---|
| mosarray_current | -0.5 to 5 % | 4.37 % (mosarray_n_w2_nf12) | ff, 1.32 V, -40 C |
| diffpair_offset | -100 to 100 uV | -14.1 uV (diffpair_n_w0p75_nf8) | ff, 1.32 V, -40 C |
| crosspair_offset | -500 to 500 uV | 196.9 uV (crosspair_n_latch_w1_nf2) | ss, 1.32 V, 125 C |
| mirror_ratio | -1 to 1 % | 0.117 % (mirror_n_w0p5_nf2_x4) | ff, 1.32 V, -40 C |

The two cross-coupled pairs with their gates brought out are drawn mirror-symmetric once A and B are
exchanged, and their wiring capacitances extract equal (`signoff extract signoff/primitives.toml` of
both cells on b856a2d, whose geometry is that of 88d1525). They still show -20.9 to 18.4 uV over the
21 corners, because Magic gives the outer diffusion of one edge dummy to its drain and of the other
to neither terminal, so DA and DB carry different junction areas in the extracted netlist. The latch
is not exactly symmetric, because its cross wiring must cross itself. DB drops to its landing in
Metal3 where DA drops in Metal2, which leaves 0.02 fF more to the bulk on DB (0.447 against 0.427 fF
in the same extraction) and 136 to 197 uV of offset over the 21 corners.

The same commit passes `make lvs-klayout` (15 of 15 cells match in the kit's KLayout LVS),
`make ring-check` (the three guard rings closed around every gate of their type, and no ring in the
other twelve cells) and `make rule-check` (LU.b and the wide-line spacing rules hold in all 15).

## Not cut yet

Passing the gate does not cut the release. The library repair has landed since: every dummy is
now judged by geometry (`make dummy-check`, with the fault dummy_short), and the guard ring is
drawn by one procedure in primitives/guardring.tcl. The lock has also gained the row
diffpair_drain_balance, which no bench prints yet, so the release run above no longer reflects the
locked specification, and the row stands in signoff/pending. No release is cut while
signoff/pending holds a row, which it does for that row, the comparators and the filter.
