Design review
=============

The plan for the primitive library and the TE comparator went through a design review before any
design work started. Each finding below is kept with the run that covers it, so that a later change
to the design cannot quietly bring the failing case back. The TE comparator exists as a schematic,
so its findings are covered on the schematic netlist. Figures marked "sizing run" come from
``make sizing`` (build/sizing/c003, reported in blocks/te_comparator/sizing.md), and figures marked
"sign-off run" from ``signoff run signoff/te_comparator.toml`` on the same sizes. R11 came from a
second reading of the plan, and R12 to R17 from a reading of the rewritten sizing sections against
four feasibility probes of the comparator in the kit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - An input pair large enough for 8 mV offset sigma (0.6 to 0.85 um2 per device) kicks the
       inputs by 28 to 72 mV behind 1 kOhm and 100 fF (tt, Vcm = 1.1 V), while a 10 mV kick allows only about
       0.1 um2. The kick is common mode, so neutralising capacitors do not help.
     - A common-mode kickback compensation (MK*) in the input stage, sized together with offset,
       delay and energy. The row may be listed as out of reach only after analysis and three
       recorded attempts.
     - The offset rows and the kickback row of signoff/te_comparator.toml, and the sizing run at
       four corners. The pair is 6 um / 0.2 um per device in eight fingers (1.2 um2). Kickback is
       60.3 mV at ff, 1.32 V, -40 C and Vcm = 1.22 V (sizing run), and the cell carries no
       compensation. doc/attempts/kickback_analysis.md gives the charge drawn by each pin and the
       least energy a compensation from VDD needs. Three variants are recorded: a replica on a
       clocked node (kickback_1.md) and a smaller pair with that replica (kickback_2.md), neither of
       which fits the energy rule, and a tail that stops before deep triode (kickback_3.md), which
       fits it at 32.6 mV but is not in the cell for the reasons its record gives. The worst kick is
       the charge coming back when the pair turns off in reset, not the dip before the decision.
       Offset at the slow and cold corners is R14.
   * - R2
     - serious
     - With the paper's sizes at L = 0.13 um both B nodes pass 0.4 V about 37 ps after CLK (27 ps
       at ff, 1.32 V, -40 C). A CLK1 arriving 40 ps or more after CLK leaves the latch undecided,
       and a four-inverter CLK1 chain gave 730 to 1026 ps of delay.
     - CLK1 must close the switches before the faster B node passes the M6-7 threshold at every
       crossing, so it comes from a fast or self-timed generator. Delay is budgeted as B release
       plus t0 plus t_latch, and the transient bench prints the window margin (t_window_ps).
     - The transient bench prints t_window_ps (CLK1 at VDD/2 against the faster B node falling
       through 0.4 V) and b_diff_mv (the B difference when CLK1 crosses VDD/2) for every 50 mV
       decision. CLK1 comes from two skewed minimum-length inverters, about 53 ps after CLK at tt.
       The narrowest window is 77.0 ps at fs, 1.08 V, -40 C and Vcm = 0.84 V (sizing run, six cold
       and slow corners), and the delay and sign rows hold at the six corners of the sign-off run.
   * - R3
     - serious
     - Delay is worst at Vcm = VDD - 0.1 V (640 ps against 459 ps at 0.7 V, ss, 1.08 V, -40 C),
       and a quarter-width tail was faster than the full one (345 ps against 640 ps). The planted
       fault tail_quarter_width may therefore pass the delay row.
     - The hazard text is corrected. The fault is run on the schematic as soon as sizes.tcl exists,
       and if no sizing that meets every row makes it fail, the miss is listed with the analysis.
       No sizing is made worse to catch it.
     - The worst delay is at Vcm = VDD - 0.1 V, 317.6 ps at ss, 1.08 V, 125 C (sizing run). The tail
       is one device of four 0.15 um fingers at L = 0.5 um, and the fault tail_quarter_width keeps
       one of them. On the schematic that fault raises the delay to 554 ps at ss, 1.08 V, -40 C and
       728 ps at ss, 1.08 V, 125 C (sizing run) and fails the delay row (sign-off run, fault entry
       tail_quarter_width, which CI runs on every landing).
   * - R4
     - serious
     - The best working naive sizing drew 234 fJ per comparison at tt, 1.2 V, 27 C, against a
       150 fJ limit. The latch alone took 155 fJ.
     - An energy budget of eight items adding up to 150 fJ, which every sizing candidate is held to.
     - The energy row of signoff/te_comparator.toml at tt. The chosen sizes draw 141.0 fJ at
       Vcm = 1.1 V (sizing run), within the 150 fJ row but 1 fJ above the 140 fJ the plan holds the
       schematic to. The sizing report splits it by VDD branch: at Vcm = 0.7 V the latch PMOS draw
       49.9 fJ in evaluation and 39.1 fJ in reset, the B precharge 34.2 fJ and the CLK1 generator
       17.6 fJ. Open until the first extraction.
   * - R5
     - serious
     - The review read the kit's KLayout LVS as keeping dummy devices whose terminals all sit on
       one rail (simplify only, no purge_devices), so a generator netlist that leaves its dummies
       out would never match the layout.
     - Every generator writes its dummies into its own netlist, with every terminal on the bulk net.
       The kit installed here behaves the other way round, though. Its RF MOS mapping
       (rule_decks/rfmos_model_mapping.lvs) calls purge_devices on the layout netlist only, so the
       all-bulk dummies vanish from the layout side and a netlist that keeps them never matches.
       checks/lvs_klayout.py therefore hands the kit a copy of our netlist in its own form, with kit
       MOS calls as M cards and exactly those devices left out whose four terminals share one net.
       Signoff's netgen drops shorted dummies on both sides and reads our netlist as written.
     - ``make lvs-klayout`` matches all twenty-two primitive cases. Most have island dummies, which
       both sides leave out. Three pairs (diffpair_n_w2_nf4, diffpair_p_w1_nf4 and
       crosspair_n_latch_w1_nf2) have edge dummies, which carry the row's outer net on both
       diffusions and are therefore kept and compared. tests/test_lvs_klayout.py runs the kit on
       mosarray_p_abba_w1_nf4 with the merged netlist, and ``signoff run signoff/primitives.toml``
       matches all twenty-two in its lvs check.
   * - R6
     - serious
     - The comparator configuration took its corners and offset rows from a separate range file.
       An unlocked range file holding only tt, ss and ff at 1.2 V passed the lock check, and no
       offset row was judged.
     - Corners and rows live in the locked NAME.limits.toml, which each configuration includes
       exactly. The release run is a configuration of its own (NAME-full) with its own locked
       limits.
     - signoff's lock check. ``signoff lock`` runs it alone, and ``signoff run`` compares the
       copies with the lock by itself. signoff/primitives.toml and signoff/primitives-full.toml
       include exactly their locked limits, beside signoff/primitives-library.toml, which holds
       only the cases, the benches and the fault.
   * - R7
     - serious
     - With every row of the double-tail configuration a stretch row, signoff fails it because no
       binding row is measured by a bench.
     - The offset rows and the sign row of the double-tail comparator gate, and it is sized to the
       same offset sigma as the TE comparator.
     - ``signoff run signoff/dt_comparator.toml``: offset_sigma 6.47 mV against the TE
       comparator's 6.63 mV, offset_3sigma and sign gate, and the other rows are printed.
   * - R8
     - serious
     - A row that is out of reach can stand at a release only when its locked row names three
       attempt records in out_of_reach, and the project cannot add a row of the same name.
     - Attempts are recorded in doc/attempts/. Once three exist, out_of_reach is added to the
       locked row and the limit stays as it is.
     - ``make release`` runs the library's release run, ``signoff run
       signoff/primitives-full.toml --release``, which ended in SIGNOFF PASS with no row out of reach
       (doc/release-1.md). The comparators' release runs are not built yet.
   * - R9
     - serious
     - Kickback was to be taken after the first cycle. After 20 ns of clock low, X settles at
       0.66 V instead of 0.34 V, and the first comparison kicks 10 to 20 % harder (28.6 mV against
       25.9 mV at ss, 1.08 V, -40 C, Vcm = 0.7 V).
     - The kickback row takes the peak over every cycle, including the first one after the 20 ns
       clock-low interval.
     - The kickback bench takes the peak over every cycle from the first rising CLK edge at 20 ns,
       for Vid = +/-2 and +/-50 mV at Vcm = 0.7 V, the midpoint and VDD - 0.1 V, against a copy of
       the 1 kOhm and 100 fF network with nothing on it.
   * - R10
     - minor
     - The plan's leakage figures were off. A wide-finger NMOS leaks 13.4 nA/um (not 7) at ff,
       125 C, 1.32 V, and a PMOS at L = 0.5 um leaks 1.4 nA/um against 15 nA/um at 0.13 um.
     - The figures are corrected, and a longer L is named as a remedy for PMOS off devices only.
     - The leakage row: 0.127 uA at ff, 1.32 V, 125 C (sizing run), with the CLK1 generator, the
       switches and the tail as the off devices.
   * - R11
     - serious
     - Latch memory, from a second reading of the plan. Reset has no equaliser, so after a decision
       the losing output is pulled back up by M0-1 alone. With weak M0-1 at ss and 1.08 V it can
       still sit below the winner at the next CLK rise, M5 then favours the old decision, and a
       -2 mV input in that cycle can come out wrong. A sign bench with one polarity a run never
       sees it.
     - sign_ratio is the worst +/-2 mV decision taken at 500 MHz in the cycle right after a 50 mV
       decision of the opposite sign, for both polarities, at every Vcm and corner.
     - The transient bench. With M0-1 at 1.0 um, the first sizing tried, it found sign_ratio = 0.44
       at ss, 1.08 V, -40 C and Vcm = 0.7 V (an earlier run of doc/attempts/run_attempt.sh). The
       sizing now judges sign at ss, 1.08 V, 125 C and at the cold corners of the CLK1 window,
       with 0.756 at ss, 1.08 V, 125 C and Vcm = 0.7 V the worst (sizing run), and the sign-off run
       holds it at all six corners. The offset bench showed no memory effect at tt: forcing a
       +/-50 mV decision before every bisection step moved the result by less than its 0.02 mV
       resolution.
   * - R12
     - serious
     - Four feasibility probes found that the latch devices set most of the offset, that offset,
       energy and kickback trade against each other in every sizing, and that ``set rndseed`` in
       .spiceinit leaves the kit's mismatch draws random in ngspice-45.
     - The plan gives the offset split by device group, the gain lever, the origin of the kick,
       the energy rule with measured branches, and the fixed-seed mechanism. The limits stay.
     - The sizing report (blocks/te_comparator/sizing.md) splits the offset sigma of the chosen
       point by device group with the other groups' mismatch off (mm_ok=0) at the four offset
       corners, and the energy by VDD branch at tt with ammeters in the branches, whose total must
       agree with energy_fj of the same point within 1 %. At fs, 1.08 V,
       -40 C the groups give 4.55 mV (input pair), 3.06 (M6-7), 5.84 (M4-5), 1.94 (M0-1), 1.11
       (M2-3) and 0.12 (the rest), and M4-5 give only 2.76 mV at tt, so the NMOS latch sets the
       offset at the fast-NMOS cold corner (sizing run).
       tests/test_size.py checks the latch PMOS reset energy against the losing output's recharge,
       C_OUT VDD^2 with C_OUT from the probe, within 20 %. Every deck of the sizing fixes its draws
       with ``.option seed=N``.
   * - R13
     - serious
     - The CLK1 window was screened at ff and -40 C, but every probe had its narrowest window at
       fs, 1.08 V, -40 C. A positive window alone did not prove a decision either.
     - The sizing screens the window at fs, 1.08 V, -40 C and the other cold corners, judges delay
       and sign there as well, and the transient bench prints the B difference when CLK1 crosses
       VDD/2. The CLK1 generator timed from B is dropped.
     - The sizing report's crossing table, at six cold corners and every Vcm. The narrowest window
       is 77.0 ps at fs, 1.08 V, -40 C and Vcm = 0.84 V, and sign there is 0.9957 or more (sizing
       run). The B difference at CLK1 is as small as 0.17 mV at sf, 1.08 V, -40 C, because CLK1
       closes the switches before B has moved, which the decision rows show to be harmless. It is
       printed and decides nothing.
   * - R14
     - serious
     - Every probe took offset at tt only, while the release run judges both offset rows at all 21
       corners, and offset grows fast as the CLK1 window shrinks.
     - The sizing runs offset over 30 samples at tt, fs 1.08 V -40 C, ff 1.32 V -40 C and ss 1.08 V
       125 C, aiming below 7 mV at the worst of them, and over 200 samples for the chosen point.
     - The sizing report. Over 200 samples the chosen point gives 7.01 mV at tt, 8.97 mV at fs,
       1.08 V, -40 C, 6.81 mV at ff, 1.32 V, -40 C and 7.95 mV at ss, 1.08 V, 125 C, and mean + 3
       sigma is 27.2 mV at fs, 1.08 V, -40 C and 24.2 mV at ss, 1.08 V, 125 C (sizing run). The release
       run will therefore miss both offset rows at fs, 1.08 V, -40 C and offset_3sigma at ss, 1.08 V,
       125 C, which signoff/pending lists under te_comparator-full. The 7 mV aim is not met. In
       scratch sweeps of about 100 sizings (30 samples at tt and at fs, 1.08 V, -40 C, not kept),
       every point below 8 mV at fs, 1.08 V, -40 C drew about 158 fJ or more, and the points near
       141 fJ gave 9.2 to 9.9 mV there. Open.
   * - R15
     - serious
     - A quarter of a 0.3 um tail half is 0.075 um, below the kit's 0.15 um minimum, so
       tail_quarter_width could not be drawn.
     - M10-11 are drawn in fingers of at least 0.15 um, a count divisible by four, and the fault
       leaves three of four out in sizes.tcl.
     - The tail is four fingers of 0.15 um at L = 0.5 um, and size.tcl only builds candidates whose
       finger count is divisible by four. The sizing report plants the fault on the chosen point
       and runs the delay row at ss, 1.08 V at both temperatures and the cold corners. It gives
       554 ps at ss, 1.08 V, -40 C and 728 ps at ss, 1.08 V, 125 C (sizing run).
       The sign-off run catches it on every landing (fault entry tail_quarter_width).
   * - R16
     - serious
     - A fault that no good sizing catches could stand at a release as a listed miss on analysis
       alone.
     - A fault miss needs the analysis and three recorded attempts, each a sizing that meets every
       row, run with the fault planted, as a row does.
     - Both faults that change sizes.tcl are caught on the chosen point in the sizing report and in
       the sign-off run, so no fault miss is listed.
   * - R17
     - serious
     - The plan spent a compensation item that the energy rule no longer has, and its 10 fJ wiring
       allowance ignored the growth of the crowbar with the B capacitance and the CLK1 and X nets.
     - A compensation enters the cell only where it fits the energy rule with every other row held,
       and the allowance is set net by net and held against the first extraction before sizes are
       frozen.
     - The cell has no compensation. doc/attempts/ records three kickback circuits, of which only
       kickback_3 (a tail that stops before deep triode, 32.6 mV) fits the energy rule, and it is
       not in the cell for the reasons its record gives. Open until the first extraction, which
       will set the allowance net by net.

Device groups
-------------

A later review read the layout plan against the built generators and the sizes of main 0993c09, and
found that the comparator's device groups could not be drawn as planned and that the input pair as
drawn unbalanced the comparator. doc/device_groups.md holds the group cells, their pictures and
the wiring capacitance of each before and after. "Library run" below is ``signoff run
signoff/primitives.toml`` on 9296ded (SIGNOFF PASS), "release run" is ``signoff run
signoff/primitives-full.toml --release`` on the same commit (SIGNOFF PASS), and "TE run" is
``signoff run signoff/te_comparator.toml`` on it (SIGNOFF OPEN, every failing item pending).

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - serious
     - The generators could not draw the groups at the sizes of sizes.tcl. The tail (four fingers
       of 0.15 um) was refused for want of room for a contact, M6-7 and M2-3 in ABBA with one finger
       each did not split over the pattern, and an array holds one width and type, which the CLK1
       generator's four devices did not share.
     - The MOS array draws fingers from 0.15 um in the kit's narrow form. One-finger pairs are drawn
       AB, and two devices without a common net as mirror images. MD0 became two fingers and MD3
       three fingers of 0.5 um, so the CLK1 generator is one NMOS and one PMOS array. groups.tcl maps
       every group to its generator, and size.tcl drops any candidate that a generator refuses.
     - Ten group cells, mosarray_te_tail and mosarray_te_tail_quarter among them, pass drc, lvs, pex
       and the benches in the library run. tests/test_groups.py holds the cases to sizes.tcl and
       plants sizes that cannot be drawn, which must be refused, and tests/test_size.py a sweep
       that holds one. The new sizes give 318.2 ps, 141.3 fJ, 6.64 mV and a sign of 0.753 on the
       schematic in the TE run (blocks/te_comparator/sizing.md gives the crossings), and
       tail_quarter_width is caught there.
   * - R19
     - serious
     - Edge dummies are not shorted devices, so netgen keeps them and a block schematic without
       them does not match, and they load X, OUT and D unseen by the sizing.
     - The groups draw island dummies, which netgen drops on both sides. Edge dummies drawn into the
       schematic cost 55 ps at ss, 1.08 V, 125 C and 13 fJ at tt and failed both rows (123fc05),
       and buy no matching between A and B in these patterns.
     - tests/test_groups.py holds the schematic's edge dummies to the list groups.tcl gives, which
       is empty, and shows a missing one seen. The TE run holds every schematic row it held before.
   * - R21
     - serious
     - The input pair as drawn had 0.5 fF more on DB than on DA (-4.9 %), which gave -2.47 mV of
       systematic offset with mismatch off and wrong 2 mV decisions at tt. Its drain tracks coupled
       4.6 and 4.8 fF to the source track X.
     - The pair's rows face each other and are images under a half turn with A and B exchanged,
       its source track lies nearest the diffusion and its drain tracks a free slot beyond, and each
       strip ends at its own track. The diffpair bench prints drain_cap_mismatch_pct.
     - The locked row diffpair_drain_balance on every diffpair case, at three corners in the library
       run (-0.021 % for diffpair_te_input) and at every crossing in the release run (worst
       +0.147 %). The bench's reading is held to the hand sum of the extracted capacitors on each
       drain (tests/test_primitive_benches.py). Each drain of diffpair_te_input carries 1.1 fF to X,
       against 5.0 and 5.2 fF drawn stacked (doc/device_groups.md). The systematic offset and the
       2 mV decisions of the whole comparator after extraction wait for its layout.
   * - R22
     - serious
     - The extracted group cells, joined by their block nets alone, miss delay at ss, 1.08 V, 125 C
       and energy at tt, 1.2 V, 27 C, mostly through diffpair_te_input.
     - Open.
     - No bench here runs that assembly.

Two more faults of the library came up while the groups were built. A PMOS array's n-well tap was
drawn with Magic's ntap type, which writes nBuLay under the whole well. Magic read a small such
well back as a PNP and extracted no transistor, so mosarray_te_precharge and mosarray_te_clk1_p
failed LVS; the taps are now n-substrate diffusion (nsd) and no cell carries nBuLay. A port label
drawn over the whole pin was cut down by Magic to one tile where vias break the metal, so a guard
ring around the pair labelled DA elsewhere than the pair did; labels are now points on plain metal
(tests/test_generators.py).

Dummies
-------

The library repair issue reports forty random layout mutations of the six cells built at d524f2c,
run through the sign-off DRC and LVS, ``make lvs-klayout`` and the ring check, of which 36 were
caught. A dummy gate of mosarray_p_abba_w1_nf4 shortened from 0.15 um to 0.13 um then passed every
check, because both LVS flows drop devices whose four terminals share one net and DRC sees a dummy
only when it breaks a spacing rule.

``make dummy-check`` (checks/dummy_check.py) closes that hole. For every cell it takes each dummy
and its W and L from the cell's netlist and the rows from the generator's case, and requires the
outer gate at each end of every row to have exactly that size, to sit where the generator places
it (one contact column from the diffusion end, and from the next gate on the same diffusion for an
edge dummy or at Act.b on its own diffusion for an island dummy) and to have gate, both diffusions
and well or substrate on the nets the netlist gives. tests/test_dummy_check.py breaks one dummy at
a time in copies of built cells (shortened by 5 nm at the least length, narrowed, deleted with its
contacts, moved, rewired to a signal net, left floating, one gate too many) and each must fail.
The fault dummy_short draws the left island dummy of every row 0.02 um short (0.15 to 0.13 um in
mosarray_p_abba_w1_nf4), and ``signoff run signoff/primitives.toml`` must see the check fail on
it at every landing.

The check sees geometry and connections only. The stress and etch effects that dummies are drawn
for are not in the kit's models (their LOD parameters are zero), so no run here shows what a dummy
is worth on silicon.

Open findings
-------------

These findings are not closed by a run yet:

- R1: the kickback row is missed (60.3 mV against 10 mV) and stays in signoff/pending with three
  recorded attempts.
- R4 and R17: the energy allowance for wiring is set against the first extraction, which needs the
  layout.
- R8: the comparators' release runs are not built yet.
- R21: the comparator's own systematic offset and 2 mV decisions after extraction wait for its
  layout; the pair cell is balanced.
- R14: offset at fs, 1.08 V, -40 C and ss, 1.08 V, 125 C misses the 8 mV and 24 mV rows over 200
  samples, so the release run will miss them.

