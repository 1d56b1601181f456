Design review
=============

This note lists every finding of the plan's design review (R1 to R10), every case of a second review
of the plan (S1 to S3), every finding of the review of the plan's change for those cases (R11 to
R15) and the findings made after a part landed (R16 and R17), each with the test or run that holds
its fix. A test whose part is not built yet is owed by the issue that builds that part, and the row
names the part. The second review's cases and the findings of the review of its change were found by
reading the plan and the specification, with no simulation, so their figures are hand estimates.
Figures of ``mu_mux4_1`` measured since come from the runs listed at the end. Anything not met or
not built yet stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the latch devices first listed, the storage loop either ran through the Q pin, so setup
       moved by over 1 ns across the load range, or held one inversion and left Q mid-rail when G
       fell.
     - high
     - The loop runs from X through the forward inverter to Y and back through the feedback
       inverter and feedback gate. Q has its own inverter outside the loop, and G passes through two
       inverters (16 devices).
     - signoff ``logic`` and ``arcs`` on ``mu_dlhq_1`` at both corners, and
       ``tests/test_latch.py``, which holds setup at 1 fF and at 0.3 pF on Q within 5 % of each
       other on the extracted cell. In the sign-off run at cc0cfd6 all 4 ``logic`` and 44 ``arcs``
       items of ``mu_dlhq_1`` passed. In pytest at cc0cfd6 setup for D falling moved by 0.0 % at
       ``typ_1p20V_25C`` (69.8 and 69.8 ps) and 1.4 % at ``slow_1p08V_125C`` (112.0 and 113.6 ps).
       For D rising it moved by 17 % (14.6 and 12.2 ps) and 7 % (25.2 and 23.5 ps), a miss that
       stands in ``signoff/pending``: the load still reaches X through the gate-drain capacitance
       of Q's inverter.
   * - R2
     - The restorer limit was found with D on an ideal ground. Behind a real output stage in series
       with the pass NMOS the limit falls from about 1.45 um to about 0.95 um, so a restorer chosen
       inside the ideal limit reads a 0 as 1.
     - high
     - The sweep and ``switch_margin_mv`` put ``mu_inv_1``'s output stage in series with the pass
       NMOS. The limit is taken at ss and sf, the restorer is at most 0.7 of it, and the datasheet
       states the weakest driver allowed.
     - Spec row ``restorer_switches`` at both CI corners, at -40 C and 125 C, and at sf in
       ``signoff/rdbit_corners.toml``. The ``rdbit_wide_restorer`` fault must fail it. Owed by the
       rdbit restorer study.
   * - R3
     - A 1 passed by the NMOS stops near 0.5 V at 1.08 V, below the switching point of a balanced
       receiving inverter, so the restorer never turns on. The cold and sf cases are worse than the
       slow corner at 125 C.
     - high
     - The receiving inverter is skewed to about 0.35 V at the slow corner, and
       ``pass_high_margin_mv`` is held above zero.
     - Spec row ``restorer_pass_high`` at both CI corners and both temperatures, and the sf and fs
       runs of ``signoff/rdbit_corners.toml``. Owed by the rdbit restorer study.
   * - R4
     - The build rewrote ``lef/`` in place before signoff, so a hand edit in a committed LEF was
       compared with itself and could not fail.
     - medium
     - Every step writes under ``build/``, and signoff and the block read from there. Only
       ``make views`` copies built views over the committed ones, and CI never runs it.
     - signoff ``rebuilt``, which runs now with ``[[rebuilt]]`` pairs for ``lef/*.lef`` (built from
       ``build/lef/``) and ``doc/template.md`` (from ``build/doc/template.md``). The ``lib/`` and
       ``verilog/`` pairs come with the characteriser and the Verilog models, and the
       ``doc/datasheets/`` pair with the datasheet writer.
   * - R5
     - A narrowed D2 PMOS gave one spread figure that named no input, and nothing held D0, D1 and
       D3. The light load is thin as well (the kit's own mux4 spreads 6.8 % at 1 fF).
     - medium
     - The bench prints ``d0_shift_pct`` to ``d3_shift_pct``, each input against the mean of the
       other three, and each is held to 5 %. Our own command finds D0, D1 and D3 at their clean
       values under the fault. The cell is drawn symmetric for the lightest load.
     - Spec rows ``mux4_d0_shift`` to ``mux4_d3_shift`` and the ``mux4_narrow_d2_pmos`` fault, built
       now. In the clean bench run the shifts of D0 to D3 were 1.00, 0.29, 0.34 and 0.45 % at
       ``typ_1p20V_25C`` and 1.07, 0.43, 0.38 and 0.41 % at ``slow_1p08V_125C``. The kit's
       ``sg13g2_mux4_1`` spread 5.60 and 6.49 % on the same bench. In the narrowed-D2 run (MP8
       drawn 0.37 um wide) the shift of D2 rose to 5.94 and 6.78 %, past the row's 5 %. The shifts
       of D0, D1 and D3 rose as well, by 1.75, 1.22 and 1.12 points at ``typ_1p20V_25C`` and by
       2.02, 1.20 and 1.51 points at ``slow_1p08V_125C``, although their own delays moved by at most
       0.26 %. Each of these shifts takes D2 into its reference mean, so it moves by about a third
       of D2's move. Our own command, the fault study of ``mu_mux4_1`` that ``make check`` runs,
       therefore judges D0, D1 and D3 on their own delays, each within 1 % of its clean value, and
       D2 on its shift, which must move by more than 1 point. Run with ``make mux4-fault-study`` at
       524dbac on 2026-12-21 it passed at both corners (D2's shift moved by 5.61 and 6.40 points,
       and the largest change of another input's delay was 0.263 %), and the sign-off entry
       ``mux4_narrow_d2_pmos``, run with ``signoff run signoff/muxlet.toml --only faults`` at the
       same commit, was caught by ``spec:mux4_d2_shift`` at 5.94 and 6.78 %.
   * - R6
     - A push-out of G-to-Q at the closing edge can be negative and is not monotone, and a late D
       gives no Q edge, which stopped the build.
     - medium
     - Setup allows D-to-Q, timed from the D edge, at most 10 % longer than with D well ahead. Hold
       keeps a held Q within 10 % of VDD. A probe that does not capture is a search outcome, and
       only a simulator error stops the build.
     - The search run on the kit's ``sg13g2_dlhq_1`` against the kit's Liberty, and signoff
       ``arcs`` on ``mu_dlhq_1`` at the constraint and 30 % short of it. In pytest at 059b1cf
       ``tests/test_latch.py`` ran the search on the extracted kit cell at both corners, for setup
       and hold of both D edges at three D slews with the fastest G edge, and all 24 figures lay
       within 15 ps of the kit's Liberty, inside the test's tolerance of 20 % plus 5 ps. In the
       sign-off run at 059b1cf the setup, hold and pulse-width items of ``mu_dlhq_1`` passed at
       both corners, each working at its figure and disturbed 30 % short of it.
   * - R7
     - A PMOS active top at 3.06 um left 0.30 um of NWell enclosure at a VDD edge that faces
       outward, short of NW.c (0.31 um). Flipped rows hide it.
     - medium
     - The PMOS active top is 3.05 um, computed in ``muxlet/template.py`` as the row height less
       the larger of NW.c and pSD.i.
     - ``tests/test_template.py`` (each template limit equals the rule that binds it) and signoff
       ``drc`` on every cell. Both run now on ``mu_inv_1``, ``mu_tap`` and ``mu_fill_1``. The
       template structure ``mu_template_rows`` (``signoff/template.toml``) puts full-height PMOS
       up to 3.05 um under an outward VDD edge, and its ``drc`` passes now.
   * - R8
     - ``tapcell -distance 30`` sets taps 60 um apart in a row, so a PMOS in a top row facing
       outward could sit about 29.5 um from an NWell tie, past LU.a (20 um). A placement test of
       our own would also have repeated LU.a and LU.b.
     - medium
     - The tap rule is ``tapcell -distance 15`` with ``mu_tap`` as tap and as endcap at both ends
       of every row. ``TAP_DISTANCE`` in ``muxlet/template.py`` sets it, and ``template.check()``
       holds it plus half a tap inside LU.a. We write no LU check.
     - ``template.check()`` runs now. The placement itself is held by signoff ``routed``, whose DRC
       runs LU.a and LU.b. It passed at commit 14b7e88 on the first block, eight chains of eight
       ``mu_inv_1`` placed by ``make -C block`` with 17 ``mu_tap`` in 5 rows, and in a probe of the
       same netlist at 85 % utilisation with 4 rows (``flow/README.md``). The register file block
       must pass it again.
   * - R9
     - The block netlist never used ``mu_inv_1``, so ``routed`` fails for the missing cell. An
       inverting driver on an active-high enable would also open the 15 other words during every
       write.
     - low
     - A role table places every core cell. ``mu_inv_1`` makes the active-low word enable and
       ``mu_inv_4`` inverts it onto G.
     - signoff ``routed``, and the gate-level run that writes one word and reads the other 15 back
       unchanged. Owed by the register file block.
   * - R10
     - A pSD band over the full cell width would turn ``mu_tap``'s N+ NWell tie into P+.
     - low
     - ``mu_tap`` draws no pSD band over its NWell tie, and its substrate tie has its own pSD patch.
       Note that ``mu_tap`` draws a pSD strip along its VDD edge, because without it the pSD of
       abutting rows met corner to corner at a tap (pSD.a and pSD.b in signoff's abutment rows).
       P+ active keeps pSD.c (0.18 um) from a cell's side edge, because the tap has no pSD beside
       its NWell tie.
     - signoff ``lvs``, ``drc`` and ``abutment`` on ``mu_tap``, which pass now.

Findings of the review of the change for S1 to S3
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Every read passes the receiving inverter of ``mu_rdbit_1``, skewed to 0.35 V at 1.08 V, so
       its pull-up is at least three times weaker than its pull-down. The restorer fight slows the
       falling pass node (4.1 RC against about 1.75 RC rising). A read of a 1 and a read of a 0
       differ by about 50 ps, 13 % of a 380 ps read, before any word differs from another, so no
       sizing could meet a spread over both data values.
     - high
     - The spread is taken over the 16 words for each RD edge and each start kind, and the
       difference between rise and fall is printed as ``rise_fall_ps``.
     - Spec row ``regfile_read_spread`` at both corners. Owed by ``benches/regfile_reads.sp``, which
       is not built.
   * - R12
     - The delay of a read started by RA depended on words that the bench left free. For N = 5
       read from 1010, RA[3] reaches the mux2 first, and RD shows word 2, then word 6 once the
       rdbit switches, and word 5 only when the mux4 selects settle. If word 2 already holds word
       5's value, RD crosses at about 170 ps instead of 380 ps. With every RA bit flipping, the
       rdbit and mux2 selects settle about 150 ps before the mux4 data arrives, so a 30 ps skew of
       the rdbit select passes unseen.
     - high
     - Word N holds the value and the other 15 words its complement, and the read is the last RD
       crossing. Each pattern is read from N with one of RA[0] to RA[3] flipped as well as from the
       complement of N, so each select stage is the critical path in some read.
     - Spec row ``regfile_read_spread``, whose worst is over the start kinds and RD edges. Owed by
       ``benches/regfile_reads.sp``, which is not built.
   * - R13
     - In the read from the complement, bypassing S0's matched pair makes S1 critical in every
       read, so all 32 reads lose about 15 ps and a 12 ps spread moves from 3.2 % to 3.3 %. The mux4
       bench held the selects still, so the fault's entry would fail CI. The 5 ps match of an
       always-on transmission gate (linear region) against an inverter (saturation) was never
       measured across corners.
     - medium
     - ``benches/mux4_reads.sp`` times S0-to-Z and S1-to-Z over both select edges and the branch
       states and prints ``select_spread_pct``, which the row ``mux4_select_spread`` holds to 5 %.
       The fault ``mux4_unmatched_s0`` is aimed at that row, and at ``regfile_read_spread`` once
       that bench exists.
     - Spec row ``mux4_select_spread`` at both corners and the fault ``mux4_unmatched_s0``, built
       now. The select spread was 2.58 % at ``typ_1p20V_25C`` and 2.94 % at ``slow_1p08V_125C`` in
       the clean bench run, and 39.13 and 41.98 % in the unmatched-S0 run. In the faults run at
       524dbac the sign-off entry ``mux4_unmatched_s0`` was caught by ``spec:mux4_select_spread`` at
       the same figures. The complement is made by a pass pair gated
       by the select pin, in place of an always-on gate, and the sizes of both pairs were chosen on
       the extracted cell so that this match holds at both corners. The fault's part in
       ``regfile_read_spread`` is owed by ``benches/regfile_reads.sp``, which is not built.
   * - R14
     - ``make`` builds the block and its timing before ``signoff run`` runs the restorer bench, so
       the block carried the driver margin of an earlier build. A change that moves the pass
       node's end value from 0.24 V to 0.31 V raises its crossing from 4.1 RC to 5.9 RC (18 ps at
       RC = 10 ps) and nothing fails. One output delay also cannot differ by corner, though the
       margin roughly doubles at ss.
     - medium
     - The characteriser measures ``driver_margin_ps`` for each corner during ``make`` and writes it
       beside that corner's Liberty. The block's timing at each corner reads it and stops when it
       is missing.
     - A test that the block's timing stops without the margin file, and the margin printed by the
       restorer bench in the report beside the one that the block used. Owed by the restorer study
       and the driver margin of ``mu_rdbit_1``, which are not built.
   * - R15
     - The rows of the CI estimate summed to 54 minutes, past the plan's own line of 50. The
       RA-read bench (about 450 transistors, 32 reads at two corners and again on a fault copy,
       128 transients at about 3 s) needs about 3.2 minutes on 2 cores against the 2 budgeted.
     - medium
     - The rows use the measured times of the venv, the drawing and pytest, and give the bench 3
       minutes, for 52.5 minutes, still past 50. The characteriser and the sign-off with faults are
       measured first. If the measured projection stays above 50 minutes, the slowest step is made
       faster before the next cell. The bench runs all reads of a corner in one transient and is
       timed before it lands.
     - The CI budget note (``doc/ci_budget.md``), with the measured time of each part as it lands.
       The RA-read bench is not built, so its time is still the plan's estimate there. Three whole
       runs of the CI script on 2 cores with ``mu_mux4_1``, at 9596807, 136b067 and 64851e3, put
       the projection at 47, 53 and 58 minutes. The last two are past the 50-minute line, so
       ``target:ci_budget`` in ``signoff/pending`` holds the characterisation as the step to make
       faster before the next cell.

Findings after landing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - Driven reads of ``mu_mux4_1`` spread 5.69 %, because the D0 and D2 strips lay beside select
       strips.
     - high
     - Every D pin lies between its own node and the neighbouring pin.
     - Spec row ``mux4_driven_read_spread``.
   * - R17
     - Setup and hold searched with a 20 ps time step lay up to 14 ps off in the slowest G column.
     - medium
     - The search's largest time step is 5 ps.
     - ``test_search_step_at_the_slowest_gate_edge``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 28 27

   * - Case
     - Failing case
     - Severity
     - Rule the part must keep
     - Where tested
   * - S1
     - A normal read starts with an address change over stored words. Each read cell takes S
       straight to one pass gate and through its S inverter to the other, so one side starts about
       one inverter delay (20 to 40 ps) late in a read of a few hundred ps. The mux4 rows hold the
       selects still, and Liberty keeps only the slowest side state of a select arc, so neither
       sees the skew. In the
       transmission-gate cells each gate gets one early and one late polarity, so there the skew
       follows the data value and the select edge rather than the input alone.
     - high
     - Every read cell (``mu_mux2_1``, ``mu_mux4_1``, ``mu_rdbit_1``) makes its true and complement
       selects inside the cell with matched delays, for example from a select buffer of two
       inverters beside the single inverter or from one balanced pair. Select arcs are
       characterised per side state, not only the slowest.
     - ``mu_mux4_1`` is built with a matched pair for each select. Its select arcs are written per
       data pair with a ``when``, each holding the slowest state within its pair, and not one arc
       for each full side state (Characterisation, section Side states). Spec row
       ``mux4_select_spread`` holds the match. The select spread was 2.58 % at ``typ_1p20V_25C``
       and 2.94 % at ``slow_1p08V_125C`` in the clean bench run, and 39.13 and 41.98 % in the
       unmatched-S0 run. ``mu_mux2_1`` and ``mu_rdbit_1`` and their characterisation are not built
       and owe the same. A read bench with the register file block times RA-to-output for all 16
       words and both data values, and holds the spread to 5 %. It is owed by the register file
       block.
   * - S2
     - The routed spread of the 16 read delays has no limit, and OpenROAD places the 128 latches
       and 32 mux4 cells freely. In a block about 90 um wide, an 80 um latch-to-mux4 net against a
       10 um one adds 14 fF at 0.2 fF/um, and 0.69 x 3 kohm x 14 fF is 29 ps, 7 % of a 400 ps read.
       Every mux4 row times a lone cell and passes. Note that a latch-to-mux4 net lies on the
       latch-launched paths that OpenSTA reports but not on a read started by RA, where the latch
       outputs have settled. There the select nets and the nets after the mux4 vary in the same way.
     - high
     - The register file places the latches and read cells of each bit from a script, in a regular
       array with matched nets.
     - A project test with the register file block holds the routed spread of the 16 read delays of
       each bit to 5 %, on the latch-launched paths and on reads started by RA.
   * - S3
     - The D arcs of ``mu_rdbit_1`` come from an ideal ramp. With the restorer as a constant current
       at 0.7 of its limit, a 0.35 V threshold and VDD at 1.08 V, the pass node behind a real driver
       (driver and pass NMOS each R) heads for 0.24 V and crosses after about 4.1 RC. From an ideal
       source it heads for 0.12 V and crosses after 1.4 RC, and the driver's own 0.7 RC into the pin
       capacitance makes a Liberty sum of 2.1 RC. A pin capacitance cannot carry the restorer's
       current, and signoff ``arcs`` passes because it uses the same ramp. The sum is half the true
       figure for the pass node only, since the receiving and output inverters add the same delay to
       both.
     - medium
     - ``mu_rdbit_1`` is simulated behind its weakest allowed driver (``mu_inv_1``'s output stage)
       and compared with the Liberty sum for the pair. The difference is a delay margin in the
       block's timing and in the datasheet.
     - The rdbit restorer study, on the extracted cell with the driver in place, and the
       characterisation of ``mu_rdbit_1``. The margin is carried by the register file block's timing
       and the ``mu_rdbit_1`` datasheet.

Runs of the read bench
----------------------

The figures of ``mu_mux4_1`` above come from three runs of ``signoff sim signoff/muxlet.toml
mux4_reads --corner typ_1p20V_25C,slow_1p08V_125C`` on 2026-12-21, on the cells extracted from their
layouts. Each figure is read from the ``spec/values.csv`` that its run left, and is the bench's worst
over both edges and its three loads.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Run
     - Where and when
     - Layout
   * - clean bench run
     - A clone of the project at commit 524dbac outside the repository, started at 20:43 UTC.
     - As committed, drawn with ``.venv/bin/python -m muxlet draw --build build`` in the clone.
   * - narrowed-D2 run
     - A second clone at 524dbac, started at 20:43 UTC.
     - ``tests/faults/mux4_narrow_d2_pmos.patch`` applied with ``patch -p1``, then drawn in the
       same way.
   * - unmatched-S0 run
     - A third clone at 524dbac, started at 20:43 UTC.
     - ``tests/faults/mux4_unmatched_s0.patch``, applied and drawn in the same way.

The narrowed-D2 and unmatched-S0 runs are ``signoff sim`` runs of the faulted clone. They are not
the fault entries of the sign-off run, which simulate only the row that each fault names.
