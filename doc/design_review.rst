Design review
=============

The plan for the primitive library and the TE comparator went through a design review before any
design work started. Each finding below is kept with the run that covers it, so that a later change
to the design cannot quietly bring the failing case back. The TE comparator exists as a schematic,
so its findings are covered on the schematic netlist. Figures marked "sizing run" come from
``make sizing`` (build/sizing/c002, reported in blocks/te_comparator/sizing.md), and figures marked
"sign-off run" from ``signoff run signoff/te_comparator.toml`` on the same sizes.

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
       four corners. The pair is 6 um / 0.2 um per device in eight fingers (1.2 um2). Offset sigma
       over 200 samples is 7.17 mV at tt and 6.97 mV at ff, 1.32 V, -40 C, but 8.15 mV at ss,
       1.08 V, 125 C and 9.04 mV at fs, 1.08 V, -40 C (sizing run), so the release run will miss the
       8 mV row at those corners. Kickback is 60.3 mV at ff, 1.32 V, -40 C and Vcm = 1.22 V (sizing
       run). The cell carries no compensation. doc/attempts/kickback_analysis.md gives the charge per
       pin and the least energy a compensation from VDD needs, and kickback_1.md and kickback_2.md
       record two compensated variants, neither of which fits the energy rule. The worst kick is the
       charge coming back when the pair turns off in reset, not the dip before the decision. Open:
       a third attempt, and the offset at the slow and cold corners.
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
       The narrowest window is 79.6 ps at fs, 1.08 V, -40 C and Vcm = 0.84 V (sizing run, six cold
       and slow corners), and the delay and sign rows hold at the six corners of the sign-off run.
   * - R3
     - serious
     - Delay is worst at Vcm = VDD - 0.1 V (640 ps against 459 ps at 0.7 V, ss, 1.08 V, -40 C),
       and a quarter-width tail was faster than the full one (345 ps against 640 ps). The planted
       fault tail_quarter_width may therefore pass the delay row.
     - The hazard text is corrected. The fault is run on the schematic as soon as sizes.tcl exists,
       and if no sizing that meets every row makes it fail, the miss is listed with the analysis.
       No sizing is made worse to catch it.
     - The worst delay is at Vcm = VDD - 0.1 V, 316.6 ps at ss, 1.08 V, 125 C (sizing run). The tail
       is one device of four 0.15 um fingers at L = 0.5 um, and the fault tail_quarter_width keeps
       one of them. On the schematic that fault raises the delay to 730 ps at ss, 1.08 V, 125 C
       and fails the delay row (sign-off run, fault entry tail_quarter_width, which CI runs on every
       landing).
   * - R4
     - serious
     - The best working naive sizing drew 234 fJ per comparison at tt, 1.2 V, 27 C, against a
       150 fJ limit. The latch alone took 155 fJ.
     - An energy budget of eight items adding up to 150 fJ, which every sizing candidate is held to.
     - The energy row of signoff/te_comparator.toml at tt. The chosen sizes draw 145.9 fJ at
       Vcm = 0.7 V (sizing run), within the 150 fJ row but above the 140 fJ the plan holds the
       schematic to, so 4 fJ rather than 10 fJ are left for wiring. Sizes that met 140 fJ missed the
       offset row at tt (about 8.8 mV over 8 samples, with a faster tail) in scratch runs made
       before the sizing run, which are not kept. Open until the first extraction.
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
     - ``make lvs-klayout`` matches all six primitive cases, among them the two with end dummies
       (mosarray_p_abba_w1_nf4 and mosarray_n_w2_nf12); tests/test_lvs_klayout.py runs the kit on
       mosarray_p_abba_w1_nf4 with the merged netlist, and `signoff run signoff/primitives.toml`
       matches all six in its lvs check.
   * - R6
     - serious
     - The comparator configuration took its corners and offset rows from a separate range file.
       An unlocked range file holding only tt, ss and ff at 1.2 V passed the lock check, and no
       offset row was judged.
     - Corners and rows live in the locked NAME.limits.toml, which each configuration includes
       exactly. The release run is a configuration of its own (NAME-full) with its own locked
       limits.
     - signoff's lock check. ``signoff lock`` runs it alone, and ``signoff run`` compares the
       copies with the lock by itself. signoff/primitives.toml includes exactly
       signoff/primitives.limits.toml.
   * - R7
     - serious
     - With every row of the double-tail configuration a stretch row, signoff fails it because no
       binding row is measured by a bench.
     - The offset rows and the sign row of the double-tail comparator gate, and it is sized to the
       same offset sigma as the TE comparator.
     - ``signoff run signoff/dt_comparator.toml``, in the double-tail comparator issue.
   * - R8
     - serious
     - A row that is out of reach can stand at a release only when its locked row names three
       attempt records in out_of_reach, and the project cannot add a row of the same name.
     - Attempts are recorded in doc/attempts/. Once three exist, out_of_reach is added to the
       locked row and the limit stays as it is.
     - The release runs (``make release``, not built yet).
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
     - The leakage row: 0.134 uA at ff, 1.32 V, 125 C (sizing run), with the CLK1 generator, the
       switches and the tail as the off devices.

Second review of the plan
-------------------------

A second reading of the plan and the specification (issue 6) found one more case.

Latch memory (case 1). The TE latch has no equaliser, so after a decision the losing output is
pulled back up by M0-1 alone. With weak M0-1 at ss and 1.08 V, OUTN could still sit below OUTP at
the next CLK rise after a decision for INP, and M5 would then favour the old decision, so a -2 mV
input in that cycle could come out wrong.

The transient bench now takes every +/-2 mV decision at 500 MHz in the cycle directly after a 50 mV
decision of the opposite sign, for both polarities, at every Vcm and corner, and sign_ratio is the
worst of them. With M0-1 at 1.0 um, the first sizing tried, the bench found sign_ratio = 0.44 at ss,
1.08 V, -40 C and Vcm = 0.7 V (an earlier run of doc/attempts/run_attempt.sh, whose record has since
been regenerated on the chosen sizes). Both decisions had the right sign but were still unfinished
at the end of the evaluation half period. With M0-1 at 1.2 um the sizing run holds sign at 0.85 or
more at ss at both temperatures and at tt, and the sign-off run holds it at all six corners. The offset bench showed no memory
effect at tt: forcing a +/-50 mV decision before every bisection step moved the result by less than
its 0.02 mV resolution.
