Design review
=============

The plan for the primitive library and the TE comparator went through a design review before any
design work started. Each finding below is kept with the run that covers it, so that a later change
to the design cannot quietly bring the failing case back. Rows that name issue 3 will be covered
there, by the TE comparator sizing study, its schematic and its benches.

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
     - Issue 3: the kickback and offset rows at every corner and the report of size.tcl.
   * - R2
     - serious
     - With the paper's sizes at L = 0.13 um both B nodes pass 0.4 V about 37 ps after CLK (27 ps
       at ff, 1.32 V, -40 C). A CLK1 arriving 40 ps or more after CLK leaves the latch undecided,
       and a four-inverter CLK1 chain gave 730 to 1026 ps of delay.
     - CLK1 must close the switches before the faster B node passes the M6-7 threshold at every
       crossing, so it comes from a fast or self-timed generator. Delay is budgeted as B release
       plus t0 plus t_latch, and the transient bench prints the window margin (t_window_ps).
     - Issue 3: t_window_ps and the delay and sign rows at every corner.
   * - R3
     - serious
     - Delay is worst at Vcm = VDD - 0.1 V (640 ps against 459 ps at 0.7 V, ss, 1.08 V, -40 C),
       and a quarter-width tail was faster than the full one (345 ps against 640 ps). The planted
       fault tail_quarter_width may therefore pass the delay row.
     - The hazard text is corrected. The fault is run on the schematic as soon as sizes.tcl exists,
       and if no sizing that meets every row makes it fail, the miss is listed with the analysis.
       No sizing is made worse to catch it.
     - Issue 3: the fault tail_quarter_width, first on the schematic.
   * - R4
     - serious
     - The best working naive sizing drew 234 fJ per comparison at tt, 1.2 V, 27 C, against a
       150 fJ limit. The latch alone took 155 fJ.
     - An energy budget of eight items adding up to 150 fJ, which every sizing candidate is held to.
     - Issue 3: the energy row and the report of size.tcl.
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
     - Issue 3: the kickback row.
   * - R10
     - minor
     - The plan's leakage figures were off. A wide-finger NMOS leaks 13.4 nA/um (not 7) at ff,
       125 C, 1.32 V, and a PMOS at L = 0.5 um leaks 1.4 nA/um against 15 nA/um at 0.13 um.
     - The figures are corrected, and a longer L is named as a remedy for PMOS off devices only.
     - Issue 3: the leakage row.

Second review of the plan
-------------------------

A second reading of the plan and the specification (issue 6) found one more case. Nothing has been
simulated for it yet, because the comparator does not exist, so whether it holds is still open. The
rule below costs one bench condition and covers it either way.

Latch memory (case 1). The TE latch has no equaliser, so after a decision the losing output is
pulled back up by M0-1 alone. With weak M0-1 at ss and 1.08 V (a 200 ps recharge time constant
starting 150 ps after CLK falls), OUTN can still sit 15 mV below OUTP at the next CLK rise after a
decision for INP. M5 then pulls harder than M4 and favours the old decision, so a -2 mV input in
that cycle can come out wrong. None of the planned benches sees this. The offset bench starts every
run from 20 ns of reset, and nothing sets what comes before a +/-2 mV sign decision. With one
polarity a run the residue even helps the decision, so the sign row passes.

The transient bench will take sign_ratio as the worst +/-2 mV decision at 500 MHz in the cycle
directly after a 50 mV decision of the opposite sign, for both polarities, at every Vcm and corner.
The rule goes into the bench when it is built in issue 3.
