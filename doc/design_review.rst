Design review
=============

The findings of the first table come from "Design review of the plan", the record of the review held
before any design work. Its reviewers had only the requirements and the plan, and worked concrete failing
cases by hand and with single-device ngspice probes of the kit models. The table keeps each finding with
its severity, the fix taken into the plan, and the test or run here that covers it. Where that test
belongs to a part not built yet, the row says so, and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Dropping g_m4 from the balance (8) sets R_L2 only 5 to 8 % high, which moves outn by 0.4 to 0.6 dB
       and NF and S11 hardly at all, so a planted balance fault passes any honest gain, S11 or NF tolerance.
     - Breaks the faults check, blocks the release
     - The agreement test also compares the gain of each path at 0.3 GHz (about 0.2 dB). A second planted
       patch writes the balance with the factor 2 of (9). Each patch's shift is computed from the budget
       first, and an uncaught patch stays as a listed miss.
     - ``tests/test_agreement_ngspice.py`` (each path at 0.3 GHz to 0.2 dB, the differential gain, |Gamma|
       and NF at 0.3, 1.0 and 2.4 GHz, the phase error at 2.4 GHz), and the faults ``balance_term`` and
       ``balance_factor`` in ``signoff/lna.toml``, each of which it catches. The shifts each patch causes are
       in the patches' first lines.
   * - 2
     - Our copy of (C10) gives the load poles the wrong sign. At 2.4 GHz the true phase mismatch from (C1)
       is 19 degrees against 46 degrees printed, and a sizer padding outn on the printed figure loses
       2.3 dB of band-edge gain.
     - Swapped sense, degrades band-edge gain
     - Phase comes from the complex (C1) and (C2). The corrected (C10) is kept only as a check.
     - ``test_corrected_c10_against_c1_at_2_4_ghz`` in ``tests/test_paper.py`` (21.2 degrees either way with
       the first cut, the printed signs off by more than 20), and ``test_c1_equals_a_nodal_solution``.
   * - 3
     - M3's body effect was left out. With its source at node M (0.45 V) its gate sits at 1.06 to 1.07 V at
       ss, -40 C, leaving 70 to 80 mV to a 1.14 V supply, and A_VM was 15 to 17 % high without g_mb3 and
       g_ds3.
     - Degrades margins, blocks every row at the slow, cold crossing if the bias source drops out
     - A_VM uses g_m3 + g_mb3 + g_ds3, devices are characterised at their real terminal voltages, M3 is
       about 300 um, and the bias sources of the M3 gate and the Q2 base are long and wide.
     - ``tests/test_headroom.py`` over all 1215 corners of the ranges
       (``test_first_cut_misses_only_its_m3_gate_source_over_every_corner``,
       ``test_cold_corner_has_q2_base_and_m3_gate_tightest``); ``test_local_loop_gain`` in
       ``tests/test_paper.py`` and ``test_local_loop_gain_counts_body_effect`` in ``tests/test_noise.py``;
       ``test_m3_gate_voltage`` in ``tests/test_devices.py`` (1.045 V at ss, -40 C). Not built yet: the op
       bench at the slow, cold crossing with its bias-source voltages held to limits.
   * - 4
     - ``[[rebuilt]]`` compared the netlist with itself, as the build rewrote ``cells/lna.spice`` before
       sign-off, so a stale committed netlist could never be caught.
     - A check that cannot fail
     - The netlister writes ``build/spice/``, and ``[[rebuilt]]`` holds the committed ``cells/`` copies
       equal to it.
     - ``[[rebuilt]]`` in ``signoff/lna.toml``, in every CI run (signoff's own check). It holds the array
       netlists now and will hold ``cells/lna.spice``.
   * - 5
     - With Q1 an npn13G2, M4 cannot cancel Q1's second-order term (its K2 is about 1.6 % of Q1's), and Q1's
       cubic term alone limits IIP3 to about -4.5 dBm at tt and -7.8 dBm at fast_cold.
     - Degrades a stretch row
     - M4 is sized for current steering and noise only. The tool predicts IIP3, and a study compares Q1 with
       emitter degeneration against the plain design. The -4 dBm row stays and is reported unmet.
     - ``predict.iip3_dbm`` from Q1's cubic term (``test_iip3_of_a_bare_junction_by_hand`` in
       ``tests/test_predict.py``) and the iip3 bench at the three corners in ``signoff/lna.toml``; M4 is
       sized by its share of Q1's current alone (``choices.m4_share``). Not built yet: the linearity study
       (in ``brief:lna:layout:stretch``).
   * - 6
     - The node-M transconductance used I/V_T. One Nx=1 unit gives 3.29 mS at 0.1 mA (not 3.87 mS) because
       of its 28.5 Ohm emitter resistance, and C_1 passes only 0.92 of the signal, so G_CS is about 52 mS
       and the NF margin at slow_hot is about 1.2 dB.
     - Degrades the NF margin, misleads the first cut
     - g_m, r_b, r_e, C_pi and C_mu come from characterised tables, G_CS includes the C_1 divider, and the
       first cut is restated (M3 about 300 um, R_L2 about 110 Ohm, Q2 in two units).
     - ``test_npn_transconductance_against_hand_value`` (3.293 mS against 3.425 mS by hand, I/V_T fails) and
       ``test_npn_base_resistance_with_base_charge`` in ``tests/test_devices.py``; ``test_divider_of_c1`` in
       ``tests/test_noise.py``; the noise bench at slow_hot in CI. The restated first cut is in
       ``designs/arrays.toml``.
   * - 7
     - The crossings were to be run with the op bench alone, whose only figure is idd_ma. At ss, -40 C,
       1.14 V a small pMOS source for Q2's base gives 53 % of its current, which halves the CG gain, yet
       idd_ma passes.
     - A required check that cannot fail
     - The crossings run the op, ac, sp and noise benches, and the op bench prints the headroom table's node
       and bias-source voltages, each held to the headroom module's limit.
     - Not built yet: the crossing run outside CI, with its misses listed (``brief:lna:crossings``).
   * - 8
     - A 50 Ohm port placed directly at ``in`` stays in the DC operating point, in parallel with R_b. Q2
       then carries about 1 mA instead of 0.15 mA, and S11 reads -2 to -4 dB on a correct design.
     - Blocks a binding row on a correct design
     - Every deck drives ``in`` through a 10 nF off-chip DC block with the source or port outside it, and
       prints v(in) at its operating point.
     - ``tests/test_benches_ngspice.py`` holds each deck's v(in) to the op bench's, with a planted case of a
       port straight at ``in``.
   * - 9
     - The noise of R_B1 reaches Q1's base through C_1 and was left out. At 0.3 GHz it adds 0.10 to F - 1
       with 2 pF and 10 kOhm, and 0.68 with 1 pF and 5 kOhm, which would bring NF at slow_hot within 0.5 dB
       of the row.
     - Degrades the NF margin at the low band edge
     - The SG13G2 noise factor includes R_B1 through C_1 and the C_1 divider, both band edges are
       evaluated, C_1 and R_B1 are bounded together, and R_B1's base-current drop goes into the headroom.
     - ``test_bias_resistor_through_c1_by_hand`` in ``tests/test_noise.py`` (0.121 with 2 pF and 10 kOhm,
       0.901 with 1 pF and 5 kOhm, each within 10 % of the hand value), and the Q1 replica's drop in
       ``tests/test_headroom.py``. The sizer bounds C_1 and R_B1 together with the replica's own noise at res
       and cap bcs (``sizing.bias_pair``), and ``tests/test_agreement_ngspice.py`` holds NF at 0.3 GHz.
   * - 10
     - ``make`` ran sign-off, so a CI script that built with ``make`` and then ran ``make test`` would sign
       off twice.
     - Wastes CI time
     - ``make build`` builds without sign-off, and ``.ci/run`` calls ``make test``, which builds first and signs off once.
     - The CI log, which shows one ``signoff run``.

Cases from the second review
----------------------------

The second review read the plan and the specification without simulating. Each case is entered here
with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 2.1
     - The bias generator and lna_top are signed off only at tt, slow_hot and fast_cold, and the crossings
       leave out the start-up bench. A core branch needing V_BE + 0.30 V works at slow_hot (1.06 V of
       1.14 V) and at fast_cold, but at ss and wcs, -40 C, 1.14 V it needs 0.87 + 0.30 = 1.17 V, so the core
       may not start inside the stated range while every row passes.
     - Blocks the generator inside its range
     - The generator's op and startup benches and every lna_top bench are to be run at the crossings too,
       ss and wcs at -40 C and 1.14 V among them, against the same limits. The generator's own design
       review must show its core branch fits 1.14 V at -40 C.
     - Not built yet (next release): the row ``brief:bias:generator:crossings`` in ``signoff/pending``
       holds the rule until the generator and its crossing run exist.

Findings of the review of the central cells
-------------------------------------------

After the central cells were built, one fresh reviewer read them as the whole LNA will use them, and a
schematic run of the plan's first cut checked the noise budget. Each finding is entered here with what
became of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Q1's bars were one row of 18 slots, about 89 um long (9.2, 5.9 and 8.0 Ohm end to end on the base,
       emitter and collector bars, against 8.6 Ohm of r_b + r_e for the array). Fed at one end, Q1 lost
       8.5 % of g_m and gained 23 % of noise resistance, and Magic's extraction shows none of it.
     - Degrades balance and NF, unseen by extraction
     - npn units in rows of at most eight, every unit with its own via stack to a strap on a layer of each
       terminal's own, spines at the middle wall carrying the pins, so each bar is fed at its centre.
       Q1's effective wiring is now 0.60, 0.52 and 0.55 Ohm on base, emitter and collector, against a
       limit of 0.853 Ohm (it was 3.10, 1.92 and 2.61 Ohm).
     - ``test_npn_wiring_under_a_tenth_of_r_b_plus_r_e`` and the hand value of an end-fed bar in
       ``tests/test_wiring.py``; ``tests/test_bars_ngspice.py`` (g_m, noise resistance and drop of Q1 with
       each network, within 0.3 %); the fault ``npn_end_feed``; the ``tool:`` row for the extraction
       gap in ``signoff/pending``.
   * - 12
     - rl2_array's Metal1 bars, 0.6 um wide, carried M3's 1.2 to 1.6 mA (up to 2.0 mA/um against the kit's
       1 mA/um), and nothing checked current density.
     - Electromigration life, unseen by any check
     - Every current-carrying terminal states its current in ``designs/arrays.toml``. The tiler sizes bars
       and via stacks from it, and the layout command refuses a bar or via array short of the current its
       segment carries in the solved network (1 mA/um Metal1, 2 mA/um Metal2 to Metal5, 0.4 mA a cut).
     - ``tests/test_wiring.py`` (every array, cases just past each figure, missing and garbled inputs);
       the fault ``rppd_thin_bar``.
   * - 13
     - The netlister's rppd width gain was 6 nm, but the kit adds 6 nm in its subcircuit and 6 nm more
       through the model's xw, so a 0.5 um segment read 1.2 % high.
     - A value test that fails on the next resistor
     - Effective width w + 0.012 um, with the values at res_typ, res_bcs and res_wcs and at any temperature.
     - ``tests/test_values_ngspice.py`` at the three corners and -40, 27 and 85 C, with a 0.5 um segment
       of about 16 kOhm; hand values of a corner in ``tests/test_netlist.py``.
   * - 14
     - ``signoff/lna.toml`` listed the array cells by hand, so an array added to the description could
       pass ``[[rebuilt]]`` without DRC, LVS or extraction.
     - A drawn cell left unchecked
     - The two lists are held equal.
     - ``tests/test_signoff_lists.py``, with a case of each list longer than the other.
   * - 15
     - The noise budget was optimistic at the low band edge. The schematic run gives NF 2.97 dB at 0.3 GHz at
       tt, and 3.78 dB at the fast, hot crossing at 1.14 V, where R_B1 and C_1 are both low.
     - Degrades the NF margin
     - R_B1 at least 20 kOhm with C_1 at least 2 pF, bounded at res and cap bcs.
     - ``test_figure_at_each_frequency`` (NF at 0.3 GHz) in ``tests/test_agreement_ngspice.py``. Not built yet: the crossing
       run with NF at 0.3 GHz (``brief:lna:crossings``).
   * - 16
     - The phase mismatch of 19 degrees at 2.4 GHz came from the load poles alone. The schematic run gives
       2.0 degrees at tt and 2.6 degrees at worst, because the CG path shares node M's lag.
     - Misleads the phase model
     - The tool's phase comes from the full transfer functions and is held to ngspice.
     - ``test_phase_error_at_2_4_ghz`` in ``tests/test_agreement_ngspice.py``.
   * - 17
     - ``make test`` did not depend on ``make build``, so outside CI it could sign off layouts left from an
       earlier build.
     - A stale local sign-off
     - ``make test`` builds first.
     - The Makefile's dependency of ``test`` on ``build``.

Review of the repaired arrays
-----------------------------

Once findings 11 to 14 were repaired, one fresh reviewer with the requirements, the plan and the array
notes tried to break the arrays as the whole LNA will use them. The reviewer built a schematic bench of
the LNA from the committed array subcircuits (ideal bias lines, 20 kOhm R_B1, 1 pF C_2 and C_4, 100 fF
loads and 150 fF of pad), which gives 19.6 dB at 2.4 GHz and NF 2.79 dB at 0.3 GHz at tt against the
plan's 19.8 and 2.81 dB, and put the extracted capacitance and the solved wiring networks into it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Q1's emitter is joined to vss only at the level above, outside every check, and Magic joins npn
       terminals straight to their port node. A join sized for its current alone (one Via4 level of 6
       cuts, 3.3 Ohm) gives 15.99 dB of gain at the fast, hot crossing with a replica that does not see
       the drop, and lifts the fast_cold imbalance from 1.18 to 2.51 dB. Each ohm costs about 0.37 dB.
     - Breaks a binding row, unseen by sign-off
     - The LNA's layout joins Q1's emitter spine to vss on a strap of its own, and the wiring solver is run
       over that path too, holding the emitter network and the join together under a tenth of r_b + r_e
       (0.853 Ohm, of which the array takes 0.517). Q1's bias replica is to copy the emitter drop.
     - Not built yet (the LNA layout): ``brief:lna:layout:q1_emitter_join`` in ``signoff/pending``.
   * - R2
     - The extracted netlist leaves out Q1's wiring resistance. With the solver's networks added, the gain
       at 2.4 GHz falls 0.15 to 0.18 dB, NF at slow_hot rises 0.06 dB, and base and emitter together add
       1.11 Ohm to the noise (13 % of r_b + r_e).
     - Degrades margins that sign-off cannot see
     - The LNA is signed off on a netlist that carries the solver's networks, through signoff's own
       ``extracted`` path, which must match the schematic and hold at least Magic's capacitance.
     - Not built yet (the LNA layout): ``brief:lna:layout:npn_wiring_netlist``; the ``tool:`` row
       ``brief:pex:npn_wire_resistance`` says what Magic does.
   * - R3
     - The spine fit used Mn.b (210 nm), but Mn.e (240 nm beside metal wider than 0.39 um over a 1 um run)
       applies. Spines of 1.625 to 1.64 um (collector 3.23 to 3.28 mA) left 210 to 235 nm, and the kit's
       deck as signoff runs it flagged nothing, even on two 2 um Metal3 squares 210 nm apart.
     - A rule broken that no check catches
     - ``spine()`` reads Mn.e from the kit's rule table, and an own wide-metal space check, reading M1.e
       and Mn.e from the same table, runs on every layout the tiler writes.
     - ``tests/test_spacing.py`` (every array, cases just inside and just past, either side); the fault
       ``npn_pad_space``; the ``tool:`` row ``brief:drc:wide_space``.
   * - R4
     - The spines were sized for the whole terminal current, though fed at their middle they carry at most
       the rows on one side (half for two rows). A PTAT bias running Q1 1.3 times high at ff, 85 C (3.9 mA)
       was refused.
     - Blocks a planned study at its corner current
     - Spines are sized from the current of the rows on the larger side of the feed. A spine now fits up to
       1.61 um, 3.2 mA for each half, so two rows take 6.4 mA. The stated currents are each terminal's
       largest over the corners, which the sizer is to write.
     - ``test_spine_share_is_the_larger_side`` and ``test_spine_too_wide_for_the_wall_fails`` in
       ``tests/test_wiring.py``.
   * - R5
     - M3's drain and source buses, both on Metal2 over the Activ 300 nm apart, couple 54 fF from outn to
       node M. In the reviewer's bench it moves the phase error at tt from 3.9 to 5.8 degrees and the
       fast_cold imbalance from 1.07 to 1.28 dB (1.34 dB with every array's wiring).
     - Degrades a stretch row
     - Not fixed here. Narrower buses set apart cost M3's source resistance (node M), so the choice is to be
       made with the LNA's benches, or the coupling carried in the balance the sizer computes.
     - Open: ``brief:lna:layout:m3_bus_coupling`` in ``signoff/pending``.
   * - R6
     - The first-cut table in ``doc/arrays.rst`` still gave the first tiler's area and wiring capacitance.
     - Cosmetic
     - Renewed from the signoff run at commit 3eca5e8.
     - ``doc/arrays.rst``.

Checked and found sound by the reviewer: Q1's added wiring capacitance (4.4, 19.7 and 15.0 fF) costs 0.18
to 0.20 dB of gain at 2.4 GHz, 0.4 to 0.6 degrees of phase error and 0.03 to 0.04 dB of NF, with S11 at
-14 dB or below at every corner; beta is at least 314 (slow_hot) against the 40 stated for Q1's base; the
PCell's emitter metal and cuts carry 3.2 mA against 0.19 mA a unit, and the kit's rppd limits cover R_L2's
0.4 mA a segment; rows of 7, 7 and 6 share current within 1.3 % and stay under their 0.68 Ohm limit even fed
at a spine end; the wiring stays under the limit of the fast, hot corner (0.81 Ohm); and Metal4 can reach
Q1's emitter spine from below the middle wall, so the LNA's routing need not cross the cmim on Metal5.

Review of the LNA's bias and sizing plan
----------------------------------------

Before the sizer and the LNA's netlist were built, one fresh reviewer read the requirements, the plan and
the bias and sizing plan of ``doc/lna.rst``, and built the first cut from kit devices by hand (not with our
sizer) to probe it at 405 DC corners, with AC, step and start-up runs at the CI corners. Each finding is
entered here with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The nMOS mirror unit of 10/1 um at 25 uA ran in weak inversion (V_GS 0.35 V), so a copy with its drain
       at 0.73 V read 17 % high. Q1 ran at 1.66 to 1.96 mA for 1.6 mA, and S11 at fast_cold was -9.2 to
       -9.9 dB against the -10 dB row.
     - Blocks a binding row
     - The nMOS mirror unit is 2/4 um at 25 uA (V_GS 0.76 V at tt), whose copies, with their drains at
       0.6 to 0.8 V, hold their ratio within 1 %. Both mirror units are characterised against the copy's
       drain voltage at every corner, and ``predict`` carries each copy's ratio to its replica.
     - ``tests/test_devices.py`` (the mirror tables, and a fresh ngspice point within 0.2 %); the agreement
       test, which needs Q2's current within about 2 %; the sp bench at fast_cold.
   * - L2
     - The node-M divider's replica term (about 0.1 V) came on top of 0.375 vdd, so node M sat at 0.48 to
       0.61 V and M3's gate source kept 52 mV (66 % of its current) at ss, res wcs, -40 C, 1.14 V.
     - Breaks the range requirement, degrades margins
     - The divider is sized with the replica's share counted in (0.45 V at 1.2 V), the headroom module
       computes node M from the divider at every corner, and the sizer holds M3's gate source to its room
       there, which sets M3's least width.
     - ``test_node_m_follows_its_divider_over_supply_and_resistors`` and
       ``test_a_divider_that_drops_node_m_under_0_4_v_fails_q1_v_ce`` in ``tests/test_headroom.py``;
       ``test_headroom_holds_at_every_corner`` in ``tests/test_sizing.py``.
   * - L3
     - The 80 mV source drop of the headroom module keeps only 84 % of a pMOS source's current at ss, -40 C.
       93 % needs 125 mV.
     - Hides a fault
     - The source drop is 125 mV. The mirror table gives 0.93 at 0.122 V for the pMOS at ss, -40 C.
     - ``test_pmos_copy_leaves_ratio_under_125_mv`` in ``tests/test_devices.py`` and
       ``test_the_first_cut_at_the_cold_corner_starves_its_m3_gate_source`` in ``tests/test_headroom.py``.
   * - L4
     - Q2's base source kept 89 mV (86.5 %) at ff, hbt wcs, res wcs, -40 C, 1.14 V, partly because the mirror
       of L1 ran Q2 25 % high.
     - Degrades a margin
     - L1's mirror, and node X at 0.14 V instead of 0.17 V.
     - ``test_headroom_holds_at_every_corner`` in ``tests/test_sizing.py`` (Q2's base source keeps 132 mV at
       worst).
   * - L5
     - The Q1 replica line rang: with 320 kOhm of scaled base resistor a 5 uA step into VB1 overshot by 69 %
       at tt and 194 % at fast_cold.
     - Degrades a margin
     - A 0.5 pF cmim across the replica's base resistor. It also shunts that resistor's noise, which had
       reached Q1's base through R_B1.
     - ``tests/test_bias_lines_ngspice.py`` (every bias line at tt and fast_cold, at most 20 %); the fault
       ``replica_bypass``.
   * - L6
     - The headroom module held node M at 0.45 V, so its Q1 V_CE check could not fail and its M3 gate check
       used the wrong node M.
     - Hides a fault
     - Node M comes from the divider (see L2).
     - As L2.
   * - L7
     - Q1 ran 1.5 to 5.3 % under its replica's density, because the replica's source also feeds Q1's base
       current.
     - Degrades a margin
     - The source is widened by Q1's base current at tt, 27 C, and ``predict`` solves the split at each
       corner.
     - The agreement test (Q1's current within 1 % of ngspice's at tt).
   * - L8
     - The outn prediction goes through the balance function that sized R_L2, so only the per-path gain can
       catch the balance_term patch, and a baseline outn error of 0.2 to 0.4 dB would hide it.
     - Could hide a fault
     - Kept: the patched sizer moves R_L2 in ngspice while the patched prediction misses M4's share, which
       is what the test must see. The baseline outn error is 0.01 to 0.03 dB against the patch's 0.59 dB.
     - ``test_gain_of_each_path_at_0_3_ghz``; the faults ``balance_term`` and ``balance_factor``.
   * - L9
     - Replica currents of 6.4 and 13.6 mirror units.
     - Cosmetic
     - The sizer rounds each source to whole units and carries the rounding into the branch currents.
     - ``test_every_mirror_source_is_whole_units`` in ``tests/test_sizing.py``.

Checked and found sound by the reviewer: node M at 0.40 V or more at every DC corner; the Q1 replica source
keeps 97 % of its current; every npn stays inside its model's range; start-up from a 100 ns ramp at five
corners settles with no second state; the VB2, G3 and VB4 lines show no peaking; idd of 2.40 to 2.84 mA.

Review of the whole layout
--------------------------

Once the ``lna`` cell was laid out whole and signed through DRC, LVS and extraction (commit ba82780), one
fresh reviewer with the requirements, the plan and the landed tool tried to break it in copies of the tree:
six other sizings laid out and signed through drc, lvs and pex, the op, ac, sp and noise benches on the
extracted netlist at five crossings of the specification's ranges, five mismatch samples at the tightest
crossing, and effective resistances solved on the extracted networks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - At ss and hbt wcs with res and cap bcs, 1.14 V, 85 C, the extracted netlist gives 16.18 dB of gain and
       4.37 dB of NF, 0.18 and 0.13 dB inside their rows and 1.2 dB less gain than slow_hot (16.40 and
       3.99 dB on the schematic). The npn wiring that extraction leaves out costs about as much again.
     - Threatens a binding row at a crossing
     - None in this part: the crossings are run once for the release, and the figures stand in the open
       row ``brief:lna:crossings``. The sizer checks gain and NF at the three CI corners only.
     - The reviewer's ``signoff sim`` runs at that crossing, extracted and schematic.
   * - Y2
     - Two of five mismatch samples at the same crossing fall under 16 dB (15.64 and 15.80 dB).
     - No row runs mismatch there
     - As Y1.
     - The reviewer's sample decks, seeds 1 to 5.
   * - Y3
     - The tiler refused every Q1 of 18 units or more, the plan's 20-unit first cut among them: the
       collector's 4 um escape added 0.785 Ohm against a limit of 0.758 Ohm at 18 units.
     - The tool fails a design the sizer accepts
     - The base, collector and emitter leave through plates joined to the first or last row's strap along
       their length, the base's and collector's over the middle half of the rows, each fed at its middle.
       At 18, 20 and 23 units the worst terminal reads 0.585, 0.572 and 0.541 Ohm against 0.758, 0.682 and
       0.593 Ohm.
     - ``test_q1_of_20_units_lays_out_within_its_wiring_limit``; the fault ``lna_emitter_strip``.
   * - Y4
     - The op bench reads each bias source's room from the ideal vdd, but on chip vdd drops 6 to 8 mV to the
       mirrors (34 Ohm at most from the pin), against the sizer's 4 mV headroom margin.
     - Degrades a margin
     - None yet; the headroom work that reads each source from the mirror tables must allow for it.
     - The reviewer's op at ss, res wcs, -40 C, 1.14 V on the extracted netlist.
   * - Y5
     - Route and escape resistance, 13 Ohm in series with R_L1 and 3.8 Ohm with R_L2, which the balance (8)
       does not count. It is the +0.35 dB of outp at 0.3 GHz after extraction.
     - Degrades the balance
     - None in this part; the output-balance work counts each output's wiring.
     - The reviewer's effective-resistance solve on the extracted network.
   * - Y6
     - C_2's top plate is 14.2 Ohm from Q2's base on the 2 um b2 route.
     - Minor
     - Kept at 2 um, because a wider route adds capacitance to b2 that the C_2 divider pays for, and
       14 Ohm is small against C_2's 66 Ohm at 2.4 GHz.
     - As Y5.
   * - Y7
     - Magic extracts the rppd bodies as 76 floating nets tied to ground through 1e15 Ohm, so about 140 fF
       of body capacitance hangs on them instead of on the resistors' ends (14 fF of R_L1's).
     - Modelling, under 5 fF at outp
     - None.
     - ``Rfloat`` lines of the extracted netlist.
   * - Y8
     - Magic's substrate network puts some M3 unit bulks 7.5 and 14.3 kOhm from the vss pin.
     - Unknown
     - None. Neither the reviewer nor we compared node M's A_VM with those bulks shorted to vss, so whether
       the substrate network moves a figure is not known.
     - As Y5; the comparison has not been run.

Moving Q1's emitter landing from the plate's left end to its middle (Y3) took the imbalance at tt after
extraction from 3.25 to 4.06 dB and S11 from -21.9 to -20.5 dB, with the same sizing. Moving the vss port
label alone moved neither, so the change comes with the routes that the new landing gives, and it was not
split further.

Checked and found sound by the reviewer: every binding row holds at the five crossings on the extracted
netlist (gain 16.18 to 23.46 dB, S11 -12.17 dB at worst, NF 4.37 dB at worst, 1.90 to 2.02 mA); node M stays
at 0.430 V or more; six other sizings (50 fF loads with 300 fF of pad, a 0.1 to 1 GHz band with 6 pF of C_1,
four Q1 replica units, three Q2 units, 16 Q1 units and the default) pass drc, lvs and pex; no top-cell
metal lies under C_1, C_2 or C_4; C_1's top plate is 0.65 Ohm from Q1's base and C_1's and C_4's bottom plates
1.3 to 2.6 Ohm from the input; the named inner nets land where Q1's and Q2's terminals attach.

Review of the output balance
----------------------------

The review of the sized LNA (findings 21 to 28 of the design review of the plan, section "Review of the
sized LNA") found the phase error set by outn's time constant, and the source headroom set by a fixed drop.
Rows 21, 23, 25, 26 and 28 belong to this part, and each is entered here with what became of it. Rows 22,
24 and 27 belong to the sizer's gain search and are entered under "Review of the gain search" below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The sized schematic's phase error was 10.5 degrees at tt and 12.0 at slow_hot, from outn's time
       constant (41 M3 units, 376 fF at outn).
     - Stretch row missed
     - The sizer predicts the phase error and the imbalance over the band at the CI corners and holds the
       phase error under ``goals.phase_error_deg``. M3 is 25 units, and the schematic gives 2.31 and
       1.84 degrees.
     - ``test_phase_error_at_2_4_ghz[tt]`` and ``[slow_hot]``; the fault ``outn_overlap``; the study
       (``scripts/balance_study.py``).
   * - 23
     - The fixed 125 mV source drop sat at V_dsat at ss, wcs, -40 C, 1.14 V and asked more room than needed
       elsewhere, which pushed M3 to 41 units.
     - The sizer traded phase for a figure that was not the limit
     - Each source's check reads the share of its current that it keeps at its own voltage, corner and
       temperature from the mirror tables, against 0.92 (the headroom note). The source's lost current
       also lowers the node it feeds.
     - ``test_a_source_just_past_the_kept_limit_fails`` for two sources;
       ``test_kept_share_is_the_mirror_table_at_the_source_voltage``.
   * - 25
     - A trim sized for phase alone (46 fF) took slow_hot's imbalance from 0.83 to 1.36 dB and its gain to
       17.09 dB.
     - Stretch row moved to a miss, gain margin lost
     - The sizer cuts C_outn first (M3's units), and trims only where the phase goal is still missed, in
       10 fF steps, stopping where the worst imbalance would pass the greater of its goal and the untrimmed
       design's or the least gain would come within 0.5 dB of its goal. The default design needs no trim.
     - ``test_a_trim_within_its_bounds_where_the_cut_falls_short`` (50 fF loads, 20 fF of trim);
       ``test_a_gain_floor_just_over_the_untrimmed_design_stops_the_trim``.
   * - 26
     - The imbalance at 0.3 GHz follows temperature under fixed currents, so an imbalance goal of 1 dB would
       refuse the default design.
     - Misleads
     - The imbalance is reported against its goal with its worst corner and never refuses. The default
       design's worst predicted imbalance is 1.49 dB at fast_cold.
     - ``test_the_imbalance_goal_never_refuses``; the sizer's record and printout.
   * - 28
     - 54 fF of M3 bus at outn took the trimmed design to 5.67 degrees at slow_hot, and the re-trim cost
       gain.
     - Gain margin near half a dB
     - M3's drain bus is a design input a unit (1.81 fF from outn to node M), and every signal net's
       layout capacitance is a design input taken from the whole layout's extraction. A test holds each to
       the extracted netlist within 3 fF.
     - ``test_each_wired_net_holds_its_design_input``, with cases just past 3 fF;
       ``test_phase_error_with_the_layout_wiring_at_2_4_ghz``.
   * - G1
     - Found while splitting the extracted netlist's phase error (21.3 degrees at tt against 10.5 on the
       schematic): with every wire resistance but g3's shorted it stayed at 19.6 degrees. M3's gate reached
       its decoupler through about 90 Ohm, 13 Ohm of it in the gate strap's 0.26 um Metal1 along 41 units,
       the rest in a 1 um route to the decoupler's shelf at the floorplan's foot. M3's gate follows its
       drain and source through c_gd and c_gs, so resistance there lags the CS path (30 Ohm on the
       schematic gives 6.6 degrees at tt against 2.3).
     - Stretch row missed after extraction
     - The decoupler stands on the shelf over M3, the route from M3's gate to it is 4 um wide, and every MOS
       row carries a 2 um Metal2 bar over its gate strap, joined at every unit. At 41 units this took the
       extracted phase error to 15.8 degrees; at 25 units M3's gate is 4 Ohm from its decoupler.
     - The study's gate-resistance rows; ``test_phase_error_with_the_layout_wiring_at_2_4_ghz`` on the
       extracted netlist.

The sizer as built then went to one fresh reviewer with the requirements and the plan, who tried to break it
in a copy of the tree: the default design and eleven design files of the reviewer's own were sized, and the
default was run on the schematic, with its wiring inputs and extracted, at the three CI corners and four
crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - The trim crashed the sizer whenever it acted: its 10 fF step is a 2.53 um cmim square and the cmim
       table began at 5 um. Seven design files (50 fF loads, a wider band, a phase goal of 2 degrees) ended
       with a table error that named no goal.
     - Misleads, no design
     - The cmim table now starts at 2 um. With 50 fF loads the sizer adds 20 fF of trim.
     - ``test_a_trim_within_its_bounds_where_the_cut_falls_short``; ``test_a_trimmed_record_lays_out``.
   * - O2
     - The extracted default design (Q1 13 units, M3 24) read 2.5 to 3.0 degrees over the prediction with
       the output wiring, at every corner. Node M, Q2's base and X carry 57, 31 and 44 fF that the
       prediction left out.
     - Stretch row at risk, misleads
     - X, node M, both bases and M4's gate have their layout capacitance as design inputs beside the
       outputs', held to the extraction. Predicted against extracted at 2.4 GHz: 4.34 against 4.04 degrees
       at tt, 5.28 against 4.91 at slow_hot. The phase goal is 8 degrees, leaving room under the 10 degree
       row for the wire resistance and mismatch.
     - ``test_phase_error_with_the_layout_wiring_at_2_4_ghz``; ``test_each_wired_net_holds_its_design_input``.
   * - O3
     - A design the sizer accepted (outp_wiring 36 fF) gave 15.81 dB at ss with res and cap bcs, 1.14 V,
       85 C, 1.2 dB under slow_hot. The gain goal held at the three CI corners only.
     - Binding row missed at a crossing
     - The gain goal also holds at that crossing and at ff, bcs, 1.14 V, 85 C. The default design predicts
       17.05 dB there.
     - ``test_goals_hold_at_every_corner``; ``scripts/crossings.py`` on the schematic and extracted
       netlists.
   * - O4
     - At the same crossing the default design's NF read 3.80 dB predicted, 4.03 dB on the schematic and
       4.27 dB extracted, 0.23 dB inside the binding row.
     - Binding row at risk
     - None in the sizer: its NF goal holds at the CI corners. The crossing figures of the new design stand
       in the open row ``brief:lna:crossings``.
     - ``scripts/crossings.py``.
   * - O5
     - Where the trim's bounds stopped it, the refusal named only the phase error.
     - Misleads
     - The refusal names what stopped the trim: the step, the figure and corner, and the bound.
     - ``test_a_phase_goal_out_of_reach_fails_naming_the_goal_and_what_stopped_the_trim``.
   * - O6
     - On a design with 50 fF loads (R_L1 576 Ohm, R_L2 309 Ohm) the predicted phase error at 2.4 GHz read
       10.58 against 9.03 degrees in ngspice at tt and 11.37 against 9.60 at slow_hot, past the 1 degree
       that the agreement test holds on the default design. The prediction leaves out the rppd's
       capacitance to the substrate, which grows with the load segments.
     - Misleads
     - Not repaired: the rppd's substrate capacitance is not modelled yet, and the agreement test runs on
       the default design only.
     - None yet.
   * - O7
     - At its kept-current limit the M3 gate source had 117 mV across it in ngspice, just under the PSP's
       vdss of 124 mV, and kept 0.915 of its designed current, because the pMOS reference itself ran
       1.3 % low.
     - Misleads in wording; no row lost
     - The headroom note describes the check as the share of current a source keeps, not as saturation.
       The share is read against the reference's unit current, and the reference's own feed error is not
       counted.
     - The reviewer's op run at ss, wcs, -40 C, 1.14 V.
   * - O8
     - The cut has almost no range: one or two units under the NF optimum the M3 gate source reaches its
       kept-current limit.
     - None
     - None. The default design's NF optimum is itself held by that limit, and where the cut falls short
       the trim acts.
     - None.

Checked and found sound by the reviewer: on the schematic the default design's predicted phase error is
within 0.26 degrees of ngspice's at seven corners, gain within 0.03 dB and imbalance within 0.15 dB; the
headroom module's node M, source voltages and kept shares are within 1 to 6 mV and 0.006 of an ngspice
operating point at eight corners; the output wiring inputs agree with the extraction within 1 fF; with the
supply lowered to 1.06 V at ss, wcs, -40 C the sources keep 0.82 to 0.84 and every binding row still holds,
node M reaching 0.40 V first at 1.08 V. The reviewer's figures for O1 to O5 are of the design before the
node inputs of O2 (Q1 13 units, M3 24); the fixes are measured on the design as now sized.

Review of the gain search
-------------------------

Rows 22, 24 and 27 of the review of the sized LNA (design review of the plan, section "Review of the sized
LNA") are repaired by the gain search (the LNA design note, Gain search), and each is entered here with what
became of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - A design point with a wider band and heavier loads was refused on gain (13.54 dB at slow_hot)
       after 57 s, though a hand resize of the same topology met every binding row. R_L1 came from a fixed
       4 GHz outp pole, and the sizer grew Q1 for NF only.
     - A reachable design refused
     - The gain search steps R_L1 up from the 4 GHz pole, tries Q2's current beside its match and M3 cut,
       checks NF, gain, phase error and S11 at every step, and refuses only when no trial meets every
       goal, naming the goals, corners and the nearest design's figures.
     - ``test_the_wide_case_meets_the_gain_goal_at_the_ci_corners`` (``tests/cases/lna_wide.toml``);
       ``test_a_gain_goal_out_of_reach_fails_with_the_best_figures_and_a_nonzero_exit``; the wide case's
       bench run (the LNA design note, Second design case).
   * - 24
     - ``cauldron-lna predict`` printed IIP3 -6.7 dBm with no caveat, where the iip3 bench gives -12.2 to
       -17.3 dBm.
     - Misleads
     - The line says that it comes from Q1's cubic term alone and is not held to the bench. The linearity
       study that would model the rest is not built (``brief:lna:layout:stretch`` in ``signoff/pending``).
     - ``test_predict_says_what_its_iip3_includes``.
   * - 27
     - Q1 at 14, 20 and 26 units gave 13.35, 13.42 and 13.44 dB at slow_hot on the wide point, so a sizer
       that spent current on gain would still refuse.
     - Misleads
     - Q1's count is chosen for NF alone. R_L1, Q2's current and M3 are the gain levers.
     - ``test_a_progress_line_for_each_q1_count_and_each_gain_step`` (no gain step before the NF goal is
       met); ``test_a_gain_just_short_moves_r_l1``.

The gain search as built then went to one fresh reviewer with the requirements and the plan, who tried to
break it in a copy of the tree. Seven design files were sized by the unmodified tool and simulated on the
schematic with the design file's wiring capacitance at twelve corners (the three CI corners, the six
corners of ss or ff with hbt, res and cap following the process at 1.14 or 1.26 V and -40 or 85 C, and
three crossings of the passives), and four more were sized only. No accepted design missed a binding row
there. No layout or extraction was run. The reviewer's figures are of the search before the repairs below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With ``goals.s11_db`` of -12.6 dB the default design's balanced trial met the gain goal at the first
       step but missed S11, the offsets that met S11 lost the gain, and the search stopped and refused,
       though the next step (350 Ohm) met every goal.
     - False refusal
     - The search goes on for two steps past the first whose balanced design meets the gain goal.
     - ``test_an_s11_goal_missed_at_the_first_gain_step_is_met_further_on``.
   * - R2
     - With ``choices.m4_unit_ma`` of 0.25 every trial that met the goals was dropped because the M4 gate
       sink misses by 1.5 % at ss, 85 C, 1.14 V, and the refusal quoted a gain shortfall instead.
     - Misleads
     - Dropped trials are kept with what dropped them, and the refusal names that check and its corner.
     - ``test_designs_dropped_for_headroom_are_named_in_the_refusal``.
   * - R3
     - On the wide case with 160 fF loads the refusal quoted 15.72 dB at 328 Ohm, because the nearest trial
       weighed 1.28 dB of gain against 2.65 degrees of phase error in raw units, while the gain goal was met
       from 509 Ohm with the phase error at 10.65 degrees.
     - Misleads
     - Each shortfall is taken as a share of its goal's room under the row, and the refusal gives the best
       figure reached for each goal with its R_L1.
     - ``test_the_nearest_weighs_each_shortfall_by_its_goal_room_in_either_order``.
   * - R4
     - In the same case the 11 steps after the phase goal was passed could not succeed (27 s of 87 s).
     - Cosmetic
     - The two-step rule of R1 ends the search two steps after the gain is met, which this case reaches
       only late. No rule on the phase error's trend was added.
     - None.
   * - R5
     - The M3 cut never yields a trial: in all nine sized design files M3's NF optimum sits on the M3 gate
       source's cold-corner limit (92.2 % kept against 92 %).
     - Misleads
     - None in the sizer. The lever is kept, because a design whose NF optimum is not held by that source
       would use it, and the design note says that no cut was taken.
     - The sizer's record (``lever``) and doc/lna.rst, Gain search.
   * - R6
     - S11 was held at the CI corners only, while ff with the passives at wcs, 1.26 V, -40 C is the worst in
       every design (0.3 to 0.7 dB over fast_cold), and the Q2 offsets spent S11 for gain up to the goal at
       fast_cold.
     - Margin lost
     - The S11 goal also holds at that crossing (``fast_cold_rc_wcs``). The default design meets it there
       (-11.98 dB predicted); the wide case moved to R_L1 of 456 Ohm.
     - ``test_the_reflection_crossing_counts_for_s11_alone_in_either_order``.
   * - R7
     - NF is held at the CI corners only, and the prediction reads 3.75 to 3.83 dB at slow_hot_rc_bcs
       (ngspice 3.98 to 4.07 dB), so the goal's room of 1 dB is 0.43 to 0.52 dB there.
     - Margin lost
     - None here: holding the NF goal at that crossing would move the signed-off default design (3.75 dB
       there). The crossing row of ``signoff/pending`` names it, and the extracted NF there is 4.04 dB
       against 4.5.
     - ``scripts/crossings.py``.
   * - R8
     - The phase prediction reads low as R_L1 grows (tt, predicted against ngspice: 4.34 against 4.20
       degrees on the default design, 7.97 against 8.83 at a wide sizing for 18 dB), and a wide sizing for
       18 dB reads 10.29 degrees at the fast, cold crossing of the passives. With ideal resistors for R_L1
       and R_L2 the 18 dB sizing moved from 8.83 to 7.32 degrees, so the rppd arrays' own capacitance, which
       the prediction holds fixed in ``outp_wiring`` as R_L1 grows, is the likely cause.
     - Margin lost on a stretch row
     - Not repaired: each rppd array's capacitance from its geometry is finding O6 of the output balance
       review, still open. The design note lists it among the known weaknesses.
     - None yet; the agreement test runs on the default design only.
   * - R9
     - The step record and progress line named a Q2 offset as the best trial where the sizer took the
       balanced design.
     - Cosmetic
     - The record and line name the trial that the search's own rule takes.
     - ``test_a_progress_line_for_each_q1_count_and_each_gain_step``.

Checked and found sound by the reviewer: the predicted gain is within 0.11 dB of ngspice at the twelve
corners in all seven designs, and the least gain is always at slow_hot_rc_bcs; |S11| stays under 0 dB from
10 MHz to 50 GHz at every corner and the differential gain has no peak; the local loop gain broken at Q2's
base is 0.38 to 0.96 with the 50 Ohm source (1.08 with 159 degrees of phase margin at the worst); with
R_L1 of 674 Ohm Q2's V_CE stays at 0.85 V or more, M3's V_DS at 0.31 V, and node M at 0.406 V against the
0.40 V floor, which the headroom module reads as 0.404 V; a Q2 offset of 3 units moves X from 0.140 to
0.153 V at tt, which the every-corner headroom check holds; reversing the order of the offsets gives the
same sizings.

Review of the operating-point repair
------------------------------------

On one clean build of f880716 ngspice found no operating point for a mismatch sample of the extracted LNA,
and sign-off failed. Before the repair was built, its proposal (each npn dummy's base left open, every bench
starting ``iref`` at 0.8 V with ``.nodeset``, and a check of the op bench on the extracted netlist in
shuffled element orders) went to one fresh reviewer with the requirements and the plan, who tried to break
it with ngspice probes in a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A check that held every run to Newton iteration alone failed at slow_hot in every order. One
       diode-connected npn13G2 at 100 uA fails Newton iteration alone at 65 C and 85 C and settles at 60 C;
       it settles at 85 C with self-heating off. Over the 72 corners of the ranges, 24 of 24 failed at 85 C.
     - Breaks CI
     - The check allows gmin stepping (no transient operating point, at most 1000 iterations) and holds
       Newton iteration alone only at the corners without mismatch at 60 C or less, tt and fast_cold, which
       settled in 19 and 22 iterations in every one of 30 orders.
     - ``test_every_order_finds_every_operating_point``;
       ``test_a_cool_corner_without_mismatch_needs_newton_alone``.
   * - P2
     - At tt, 4 of 240 pairs of mismatch sample and order needed gmin stepping, a different few in every
       build, because Magic's own order changes with every extraction.
     - Breaks CI (at random)
     - As P1: the samples may fall back on gmin stepping, and the check counts them.
     - ``scripts/op_orders.py`` prints how each run found its point.
   * - P3
     - The dummy's reason held only near room temperature: alone, a dummy with every terminal on vss settles
       by Newton iteration from -40 to 20 C and fails from 27 C up, one with its base open settles up to 30 C,
       and one with its emitter open up to 60 C. At the hot corners the dummies made no difference.
     - Misleads
     - The netlister's comment and the design note give the temperatures. The open emitter was drawn and
       run: it took the LNA at tt to 31 iterations and 11 of 260 sample runs onto gmin stepping, against 19
       and 4 with the open base, which stays.
     - The grid of ``scripts/op_orders.py --shuffles 12`` in the design note.
   * - P4
     - The benches' comment gave the reference diode 0.76 to 0.97 V; it runs from 0.657 V (ff, 1.14 V,
       -40 C) to 0.872 V (ss, 1.26 V, 85 C) over the ranges.
     - Misleads
     - The comment gives the measured 0.66, 0.76 and 0.87 V at fast_cold, tt and slow_hot.
     - None; 0.8 V is a starting point only.
   * - P5
     - The shorted dummies taken back pass a check that allows gmin stepping everywhere (132 of 132 runs, up
       to 521 iterations), so such a check would not catch them.
     - A check that cannot fail
     - Newton iteration alone at tt and fast_cold catches them (88 of 92 runs fail), and a test holds every
       npn13G2 of the extracted netlist to a base off its emitter's node.
     - ``test_a_cool_corner_without_mismatch_needs_newton_alone``;
       ``test_no_npn_of_the_extraction_has_its_base_on_its_emitter``.
   * - P6
     - sign-off still finds every operating point at slow_hot, and two samples at fast_cold, by gmin
       stepping, which is the path the original failure took.
     - Margin lost
     - None in the circuit: it is ngspice's start of the kit's self-heating npn13G2 above 60 C. Over 20 orders
       at the three hot corners gmin stepping always settled, with almost the same count.
     - The slow_hot rows of ``scripts/op_orders.py``.
   * - P7
     - With mismatch, the cold crossings fail Newton iteration alone in 6 and 4 of 80 runs, and the second
       design case (schematic) fails it without mismatch at the fast, cold crossing with the passives at wcs.
     - Misleads, if the Newton bar were taken to the crossings
     - The bar stays at the CI corners without mismatch.
     - None.

Checked and found sound by the reviewer: the LNA has one operating point (26 starting points at tt,
slow_hot, fast_cold and the slow, cold crossing, each bias node at 0 V and at vdd, the zero-current state and
node M high, all land within 25 nA of supply current and 3.3 uV on every node, and the second design case
within 3.9 uV); a 100 ns supply ramp from 0 brings every node within 2.7 mV of the operating point by 10 us;
the open bases sit at 0 V at ff, 85 C and at ss, -40 C and carry at most 0.03 fF to any signal net; DRC and
LVS pass on all nine cells with the ten dummies matched as devices; the binding rows hold (least gain
18.51 dB, 18.33 dB over the samples). Not checked by the reviewer: the original failure itself (with the
shorted dummies and the old benches all 240 pairs at tt settled through gmin stepping), node names renamed as
Magic renames them, the iip3 bench with the nodeset, and the whole ``signoff run``.
