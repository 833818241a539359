The LNA
=======

The ``lna`` cell is the CG-CS noise-cancelling amplifier with local feedback from the cascode source, with
its bias replicas and mirrors fed from one reference current at ``iref``. The sizer
(``cauldron_lna.sizing``) chooses every value from the design targets in ``designs/lna.toml`` and writes
its record to ``build/lna/sizing.json``. The record and the arrays it implies live in ``cauldron_lna.cell``,
which the sizer, the predictions and the netlister all read. The netlister writes ``build/spice/lna.spice``
from that record, and ``cells/lna.spice`` is the committed copy, which signoff's ``[[rebuilt]]`` holds equal
to it. The tiler lays the cell out from the same record to ``build/gds/lna.gds`` (section "Layout"), and
every row of the specification is measured on the netlist extracted from that layout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Port
     - Kind
     - Description
   * - in
     - RF input
     - node X, the CG emitter; its DC level is set inside, so every bench drives it through a 10 nF DC block
   * - outp
     - RF output
     - CG path, R_L1 to vdd
   * - outn
     - RF output
     - CS path, the cascode drain, R_L2 to vdd
   * - iref
     - bias input
     - 50 uA from vdd into the block; the pin sits at the nMOS reference's V_GS (0.76 V at tt)
   * - vdd
     - supply
     - 1.14 to 1.26 V, held at AC ground from 0.3 to 2.4 GHz as in every bench. The cell has no supply
       decoupling of its own, and a supply network that resonates in the band (bond wires with undamped
       on-chip decoupling, for example) breaks S11 and NF.
   * - vss
     - ground
     - also the substrate

Signal path
-----------

- Q2 (npn13G2) is the CG device: emitter at X, collector at outp, base AC-coupled to node M through C_2 and
  biased through R_B2. R_b runs from X to vss.
- Q1 (npn13G2) and M4 (lv pMOS) are the CS devices, both driving node M. C_1 couples X to Q1's base, which
  is fed through R_B1. C_4 couples X to M4's gate, which is fed through R_B4.
- M3 (lv nMOS) is the cascode from node M to outn. Its gate is the bias node G3, decoupled to vss.

Every device is an array of identical units (``lna_q1``, ``lna_m3`` and so on in the netlist), each unit its
own instance, with the dummies of the array cells. Each cmim's bottom plate is on the quieter of its nodes.

Bias
----

Every base and gate is biased from ``iref`` through a replica of its device at the device's own current
density.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Line
     - Arrangement
   * - mirrors
     - ``iref`` enters a diode-connected nMOS of 2/4 um units at 25 uA, in strong inversion, so that its copies
       (drains at 0.6 to 0.8 V) hold their ratio. One copy feeds the pMOS reference diode, another draws M4's
       replica. The pMOS reference and every pMOS source share one unit of 2 x 5 / 2 um at 3.125 uA, which
       keeps 92 % of its current with 115 mV across it at ss, -40 C.
   * - Q1's base (VB1)
     - a pMOS source feeds a diode-connected replica of Q1 at Q1's current a unit, and also Q1's base
       current, for which it is widened. The replica's base is fed from its collector through R_B1 scaled by
       Q1's units over the replica's, bypassed by 0.5 pF, so that the replica's base sits one base-current
       drop under VB1, as Q1's does. R_B1 runs from VB1 to Q1's base.
   * - Q2's base (VB2)
     - a pMOS source feeds a diode-connected replica of one Q2 unit with R_b times Q2's unit count in its
       emitter and R_B2 times that count in its base, so that Q2's base sits at X plus V_BE.
   * - M3's gate (G3)
     - a pMOS source feeds a diode-connected replica unit of M3 whose source sits on a replica of node M, a
       divider from vdd to vss that carries the replica's current too (0.45 V at 1.2 V). Node M then falls
       with the supply and keeps Q1's V_CE above 0.4 V at 1.14 V.
   * - M4's gate (VB4)
     - an nMOS copy draws a diode-connected replica unit of M4, and R_B4 feeds M4's gate from it.
   * - decouplers
     - VB1, VB2 and VB4 have 2 pF of cmim each and G3 has 4 pF; no ideal element is used.

Sizing
------

The sizer works from the design targets and the device tables, and uses scipy for its searches.

1. Q1 runs at 0.1 mA a unit. For each unit count, from the least upward, the sizer chooses the CG device,
   the C_1 and R_B1 pair and M3's width (and with it A_VM), and takes the least Q1 whose predicted worst NF
   over the band at tt, slow_hot and fast_cold meets ``goals.nf_db``. A design whose supply current passes
   ``budget.current_ma`` first fails and says so. Q1's current is a noise lever only (Gain search, below).
2. M4 takes its share of Q1's current (``choices.m4_share``), for current steering and noise only, and M3
   the rest. Q2's current is the step of its replica source nearest the least reflection over the band,
   starting from the match (6) with the table's g_m. R_b sets node X at 0.14 V, R_L1 puts the outp pole at
   ``choices.outp_pole`` (4 GHz at the gain search's first step) against the load, Q2's capacitance and
   outp's wiring (``outp_wiring``), and R_L2 comes from the balance (8) through the shared balance
   function, with Q1's and M4's transconductances into M3's drain read from the small-signal solution at
   the low band edge.
3. M3's unit count is searched for the least NF at tt over both band edges, among the widths that hold
   the headroom at every corner of -40 C and the least supply. A_VM is what node M then shows, |v(M) / v(X)|
   at 0.3 GHz, with the layout's capacitance that the design file carries.
4. C_1 and R_B1 are chosen together: the least C_1, then the least R_B1, for which R_B1, the Q1 replica and
   its base resistor together add at most ``choices.r_b1_term`` to F - 1 at 0.3 GHz with res and cap at
   bcs, and R_B1's base-current drop leaves the Q1 replica's source its room at every corner.
5. The CG device is an npn13G2 where the headroom holds at the cold, low-supply corners, and an lv nMOS
   otherwise. The record says which and why.
6. Once the NF goal is met, the gain search (below) starts from that design. At each step the outputs are
   balanced (Output balance, below), and the design it takes meets every binding goal (NF, gain, phase
   error and S11), holds the headroom at every corner and stays within the budget.

The default design, from ``make sizing``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Q1, Q2
     - 15 units at 1.518 mA; 2 units at 0.163 mA (CG device npn13G2)
   * - M3, M4
     - 25 units at 1.118 mA; 4 units at 0.4 mA
   * - A_VM
     - 2.97 at 0.3 GHz with the layout's capacitance (3.07 on the schematic)
   * - R_b, R_L1, R_L2
     - 860, 333 and 145 Ohm
   * - trim
     - none
   * - C_1, R_B1
     - 2 pF, 25 kOhm (3 segments of 0.5 um rppd)
   * - C_2, C_4, R_B2, R_B4
     - 1 pF, 1 pF, 10 kOhm, 10 kOhm
   * - supply current
     - 2.22 mA by design, iref included
   * - least headroom margin
     - M3's gate source keeps 92.2 % of its current against 92 % at ss, res wcs, -40 C, 1.14 V
   * - predicted phase error and imbalance
     - 5.28 degrees at most (slow_hot), 1.49 dB at most (fast_cold), with the layout's capacitance

The search took Q1 from 12 units (3.84 dB at slow_hot) through 13 (3.69 dB) and 14 (3.54 dB) to 15 (3.46 dB
against the goal of 3.5 dB). M3's NF optimum, 25 units, met the phase goal of 8 degrees with no cut or trim,
and the first step of the gain search met every binding goal, so R_L1 stays at the 4 GHz outp pole.
``cauldron-lna size`` prints a line for each Q1 count and each gain step, and takes about 20 s.

Gain search
~~~~~~~~~~~

By (9) the gain is 2 R_L1 / R_s, and G_CS enters only through R_L2 = R_L1 / (R_s G_CS), so more Q1
current does not buy gain. On the wide point of the plan's review, Q1 at 14, 20 and 26 units gave 13.35,
13.42 and 13.44 dB at slow_hot while S11 at tt worsened from -25.4 to -19.4 dB (finding 27). The sizer keeps
Q1 for noise and moves three other levers, each for its own reason:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Lever
     - Why it moves the gain, and what it costs
   * - R_L1
     - At the band's top edge the outp path gives G_CG R_L1 / |1 + j w R_L1 C_outp|, which rises with R_L1
       toward G_CG / (w C_outp). R_L2 follows R_L1 through the balance (8), so outn rises with it. In the
       predictions a larger R_L1 also lowers the NF and worsens S11 at slow_hot's top band edge, and it
       takes outp's and outn's DC levels down, which the headroom checks hold.
   * - Q2's current
     - Q2's replica source is tried from 2 units under to 3 units over the match at tt. More Q2 current
       raises G_CG and with it the CG path's gain, and moves the worst reflection from slow_hot's top band
       edge toward fast_cold's low edge.
   * - M3's units
     - Each unit cut takes its overlap, junction and drain bus off outn, which raises outn's pole, and it
       raises A_VM. It is bounded by the M3 gate source's kept current at the cold, low-supply corners, where
       the NF optimum already sits in the default design and the wide case, so no cut was taken.

The search steps the outp pole down from ``choices.outp_pole`` by 1.05 a step, so R_L1 grows by 5 % a step,
for at most 20 steps (2.65 times the first R_L1). At each step the sizer:

1. sizes the design at M3's NF optimum with that R_L1 and R_L2 from the balance, and stops the search if
   it loses the headroom at the cold, low-supply corners;
2. balances it (M3 cut for phase, then the trim, as in Output balance);
3. forms the trials: the balanced design, Q2's source at each offset, and M3 cut by up to 10 units while
   the cold headroom holds, each with its predicted NF, gain, phase error, imbalance and S11;
4. takes the balanced design where it meets every binding goal, else the trial of greatest least margin
   over the gain and S11 goals, once it holds the headroom at every corner and the budget;
5. goes on for two steps past the first whose balanced design meets the gain goal, and no further. A
   larger R_L1 re-matches Q2 and moves S11 and the phase error either way, so a goal missed at that step
   can be met a step on, but the search does not spend every step on a goal that R_L1 does not move.

NF and phase error are held at tt, slow_hot and fast_cold. The gain is also held at slow_hot_rc_bcs and
fast_hot, where it is least, and S11 at ff, hbt bcs, res and cap wcs, 1.26 V, -40 C (fast_cold_rc_wcs),
where it is worst (review of the gain search, R6).

Where no trial of the search meets every goal, the sizer refuses. Where trials met every goal but were
dropped for the headroom at a warm corner or for the budget, the refusal names the check, its corner and
the count dropped. Otherwise it names, for the nearest trial, each missed goal with its corner, the
trial's figures, the best figure that any trial reached for each goal and what ended the search. The
nearest trial misses the fewest goals, and of those it has the least largest shortfall, each shortfall
taken as a share of its goal's room under the row (1 dB for NF, gain and S11, 2 degrees for the phase
error). ``test_a_gain_goal_out_of_reach_fails_with_the_best_figures_and_a_nonzero_exit`` runs
``lna_gain_goal.toml`` (25 dB) through the command line. Its search ends where R_L1 of 887 Ohm loses
Q1's V_CE at ss, -40 C, the best gain reached is 20.67 dB at slow_hot_rc_bcs with 845 Ohm, and the command
exits with 2.

The S11 goal, ``goals.s11_db`` = -11 dB, keeps 1 dB of room under the -10 dB row, as the NF and gain goals
do, for what the wiring inputs leave out and for mismatch. On the default design the prediction of the
schematic is within 0.42 dB of the schematic bench at the CI corners (``scripts/design_case.py --design
designs/lna.toml``), and the prediction with the wiring, which the goal holds, read -14.11 dB against the
extracted -14.03 dB at slow_hot and -12.45 dB against -13.18 dB at fast_cold. At tt it read 2.1 dB low
(-23.93 against -21.82 dB), far from the row.

Second design case
~~~~~~~~~~~~~~~~~~

``tests/cases/lna_wide.toml`` asks for the band 0.4 to 3.0 GHz with 130 fF on each output, and every other
target as the default, the layout's wiring inputs included. The sizer takes it without edits
(``test_the_wide_case_meets_the_gain_goal_at_the_ci_corners``): Q1 needs 20 units for the NF goal at the
first R_L1, and the gain search takes R_L1 from 266 Ohm in eleven steps to 456 Ohm (outp pole 2.34 GHz),
where Q2's source two units over its match (26 units) meets every binding goal. The first step's best
trial gave 14.87 dB at slow_hot_rc_bcs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Default design
     - Wide case
   * - band, load on each output
     - 0.3 to 2.4 GHz, 100 fF
     - 0.4 to 3.0 GHz, 130 fF
   * - Q1, M3
     - 15 units, 25 units
     - 20 units, 34 units
   * - R_L1, R_L2, Q2's source
     - 333 and 145 Ohm, 26 units (the match)
     - 456 and 157 Ohm, 26 units (two over the match)
   * - gain search
     - first step, balanced design
     - twelfth step, Q2's source offset
   * - supply current by design
     - 2.22 mA
     - 2.71 mA
   * - least predicted gain with the wiring
     - 17.05 dB at slow_hot_rc_bcs
     - 17.11 dB at slow_hot_rc_bcs
   * - highest predicted S11 with the wiring
     - -11.98 dB at fast_cold_rc_wcs
     - -11.19 dB at fast_cold_rc_wcs

Each design's schematic netlist on the project's benches at the CI corners, on its own band and loads
(``scripts/design_case.py --design F``, which sizes the file, netlists it and moves each bench's sweep to
the design's band). For the default design the script gives the schematic column of Figures at the CI
corners (below) to the printed digit. Bench, with the prediction of the same schematic in brackets:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - default tt
     - default slow_hot
     - default fast_cold
     - wide tt
     - wide slow_hot
     - wide fast_cold
   * - gain_db
     - 21.15 (21.14)
     - 19.32 (19.34)
     - 23.63 (23.61)
     - 21.14 (21.16)
     - 18.94 (19.00)
     - 23.94 (23.95)
   * - s11_db
     - -22.64 (-22.26)
     - -17.22 (-17.64)
     - -11.39 (-11.31)
     - -20.74 (-20.31)
     - -14.85 (-15.21)
     - -10.85 (-10.75)
   * - nf_db
     - 2.78 (2.61)
     - 3.47 (3.24)
     - 2.11 (1.99)
     - 2.23 (2.09)
     - 2.87 (2.68)
     - 1.67 (1.57)
   * - idd_ma
     - 2.18
     - 2.08
     - 2.25
     - 2.66
     - 2.52
     - 2.76
   * - imbalance_db (stretch)
     - 0.27 (0.41)
     - 0.80 (0.59)
     - 1.70 (1.77)
     - 1.05 (0.78)
     - 2.03 (1.74)
     - 2.00 (2.09)
   * - phase_error_deg (stretch)
     - 2.31 (2.28)
     - 1.84 (2.09)
     - 3.09 (2.98)
     - 7.28 (6.92)
     - 6.99 (6.54)
     - 7.02 (6.96)
   * - iip3_dbm (stretch)
     - -14.64
     - -12.15
     - -17.44
     - -14.21
     - -11.43
     - -17.21

Runs: ``.venv/bin/python scripts/design_case.py --design tests/cases/lna_wide.toml`` (68 s of sizing
and 15 ngspice runs in 155 s, two at once), and ``--design designs/lna.toml`` for the default design,
whose bench figures equal those of the signed-off schematic run. The wide case meets every binding row
on its schematic at the three corners. Its S11 at fast_cold, -10.85 dB, keeps only 0.85 dB under the row. The
sizer holds S11 with the layout's wiring, which predicts -11.80 dB there, and on the default design the
extracted S11 at fast_cold (-13.18 dB) was better than the schematic's (-11.39 dB). The wide case was not
laid out, so its figures after extraction are not known. Its imbalance at slow_hot and fast_cold (2.03
and 2.00 dB) misses the stretch row, as the default design's does at fast_cold. Its phase error, 7.0 to 7.3
degrees on the schematic, is read up to 0.45 degrees low by the prediction of the same schematic (R8 of
the review of the gain search).

Predictions
-----------

``cauldron_lna.predict`` solves the LNA's small-signal circuit at each frequency: every device at its
operating point from the tables, with each mirror copy at the ratio of the mirror tables for its drain
voltage and each replica's current carried to its device. It gives the gain of each path, the differential
gain, the imbalance, the input reflection and the noise figure with the source at 290 K (one adjoint solve
a frequency), and IIP3 from Q1's cubic term. The sizer predicts with the layout's capacitance that the
design file carries (Output balance, below); the agreement with the schematic netlist is tested without it.

The outn path is formed from the outp path and the path ratio that the shared balance function gives, with
the complex load impedances, Q1's and M4's effective transconductances into M3's drain, and the reciprocal
of the CG transconductance in place of R_s. In a correct tree that is the nodal solution's own outn (a test
holds the two equal), and the predicted imbalance rests on the same function that sized R_L2.

Known omissions, each argued in ``tests/test_agreement_ngspice.py``:

- the VBIC's parasitic pnp base resistance and the PSP's induced gate and flicker noise, so NF reads about
  0.2 dB low;
- the rppd's capacitance to the substrate, and the devices' capacitance read at 100 MHz;
- every nonlinearity but Q1's cubic term, so the predicted IIP3 (-6.2 dBm at tt) lies about 8 dB above the
  iip3 bench's figure.

Agreement with ngspice
----------------------

``pytest -s tests/test_agreement_ngspice.py`` on the default design, at tt unless named, each run in its
own folder with one thread:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Predicted
     - ngspice
     - Difference
     - Tolerance
   * - outp path at 0.3 GHz
     - 17.158 dB
     - 17.068 dB
     - 0.090 dB
     - 0.2 dB
   * - outn path at 0.3 GHz
     - 16.763 dB
     - 16.803 dB
     - -0.040 dB
     - 0.2 dB
   * - differential gain at 0.3, 1.0, 2.4 GHz
     - 22.98, 22.65, 21.14 dB
     - 22.96, 22.64, 21.15 dB
     - 0.03 dB at most
     - 1 dB
   * - abs(Gamma) at 0.3, 1.0, 2.4 GHz
     - 0.077, 0.064, 0.029
     - 0.074, 0.061, 0.037
     - 0.009 at most
     - 0.05
   * - NF at 0.3, 1.0, 2.4 GHz
     - 2.61, 2.38, 2.46 dB
     - 2.78, 2.55, 2.63 dB
     - -0.17 dB at most
     - 0.5 dB
   * - phase error at 2.4 GHz, tt and slow_hot
     - 1.51 and 2.09 degrees
     - 1.38 and 1.84 degrees
     - 0.25 degrees at most
     - 1 degree
   * - phase error at 2.4 GHz with the layout's capacitance, against the extracted netlist, tt and slow_hot
     - 4.34 and 5.28 degrees
     - 4.04 and 4.91 degrees
     - 0.37 degrees at most
     - 1 degree
   * - A_VM, abs(v(M) / v(X)) at 0.3 GHz, on the schematic
     - 3.068
     - 3.066
     - 0.1 %
     - 3 %

The planted faults shift the compared figures as their patches state. ``balance_term`` drops g_m4 from the
balance: M4 gives 6.5 % of the CS transconductance, so R_L2 comes out 7 % high and the predicted outn lies
about 0.6 dB under ngspice's. ``balance_factor`` writes the balance with the factor 2 of (9): R_L2 halves
and the predicted outn lies about 6 dB over. ``outn_overlap`` drops M3's gate-drain capacitance from the
prediction: the sizer then draws M3 in 29 units, and the predicted phase error at 2.4 GHz reads -7.8
degrees against 3.4 in ngspice at tt. signoff's faults check catches all three.

Output balance
--------------

The two outputs must keep the same time constant, or the phase error between them grows with frequency
whatever A_VM is. outp's pole is R_L1 against the load, Q2's collector and the wiring; outn's is R_L2
against the load, M3's drain overlap and junction, M3's drain bus and the wiring. Each two-finger M3 unit
brings about 5 fF of overlap and 1.8 fF of bus coupling to node M, so M3's unit count is the main lever on
outn.

The sizer predicts the phase error and the imbalance over the band at tt, slow_hot and fast_cold, with the
layout's capacitance that the design file carries (below), and:

- takes M3 at the NF optimum among the designs that hold the headroom at the cold, low-supply corners;
- cuts M3's units from there while the headroom holds, until the predicted phase error meets
  ``goals.phase_error_deg``, because fewer units also raise the gain;
- only then trims with a cmim from outp to vss in 10 fF steps, stopping where the worst imbalance would pass
  the greater of its goal and the untrimmed design's, or where the least gain would come within 0.5 dB of
  its goal;
- refuses a design whose phase error still misses its goal, naming the corner and what stopped the trim;
- reports the imbalance against ``goals.imbalance_db`` with its worst corner, and never refuses on it. At
  0.3 GHz the imbalance follows A_VM over temperature under fixed bias currents, which no sizing of the
  loads holds (finding 26 of the plan's review).

The gain goal also holds at two crossings, ss and hbt wcs with res and cap bcs at 1.14 V and 85 C, and ff and
bcs at 1.14 V and 85 C, where R_L1 is low. A design that passed the three CI corners lost 1.2 dB there
(O3 in the design review).

For the default design the NF optimum is M3 in 25 units, held there by the M3 gate source's kept-current
limit, and it meets the phase goal of 8 degrees without a cut or a trim. With 50 fF loads the sizer keeps M3
at 23 units and adds 20 fF of trim (``test_a_trim_within_its_bounds_where_the_cut_falls_short``).

Layout capacitance as design inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic carries no wiring, so the design file gives the capacitance that the whole layout's
extraction puts on each signal net, to ground and to other nets, which the prediction takes to ground:
``outp_wiring``, ``outn_wiring``, ``in_wiring``, ``m_wiring``, ``b1_wiring``, ``b2_wiring`` and
``g4_wiring``. M3's drain bus is apart, ``m3_bus`` a unit from outn to node M, so that it follows M3's unit
count. ``tests/test_extracted.py`` holds every input to the extracted ``lna`` within 3 fF, so a stale input
shows as a failed test before it shows as a miss in sign-off. The inputs are committed with the design, and
CI still builds from source in one pass.

To refresh them after a change to the design or the tiler:

#. ``make build`` and ``signoff extract signoff/lna.toml lna``;
#. ``.venv/bin/python -m pytest -s tests/test_extracted.py -k wired`` prints each net's extracted figure
   beside its input (outn's with the bus, node M's without it);
#. write the extracted figures into ``designs/lna.toml`` (``m3_bus`` is the outn-to-M figure over M3's
   units), and repeat from the first step until the test holds. The default design settled in one round.

.. list-table:: Extracted against the design inputs, fF (the committed design)
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - 
     - outp
     - outn
     - X (in)
     - M
     - b1
     - b2
     - g4
     - outn to M
   * - extracted
     - 12.4
     - 70.0
     - 69.6
     - 88.1
     - 74.6
     - 56.5
     - 50.4
     - 45.1
   * - design input
     - 12.0
     - 69.2
     - 70.0
     - 88.0
     - 75.0
     - 56.0
     - 50.0
     - 45.2

With these inputs the prediction reads the extracted netlist's phase error at 2.4 GHz to 0.4 degrees:
4.34 against 4.04 degrees at tt and 5.28 against 4.91 at slow_hot
(``test_phase_error_with_the_layout_wiring_at_2_4_ghz``). The phase goal of 8 degrees leaves room under the
10 degree row for what the prediction leaves out, the wire resistance and mismatch.

M3's gate
~~~~~~~~~

M3's gate follows its drain and source through c_gd and c_gs, so any resistance between the gate and its
decoupler lags the CS path. In the first whole layout the decoupler stood on the bottom shelf and M3's
gate reached it through about 90 Ohm, 13 Ohm of it in the gate strap's Metal1 along 41 units. That alone
took the extracted phase error at tt from about 12 to 21.3 degrees and the imbalance to 4 dB (G1 in the
design review). The decoupler now stands on the shelf over M3, the route from M3's gate to it is 4 um wide,
and every MOS row carries a 2 um Metal2 bar over its gate strap, joined to it at every unit. M3's gate is
now 4 Ohm from its decoupler.

Study
~~~~~

Each lever swept alone on the sized design, with every other value as sized (so the M3 rows are the lever
alone, not re-sized designs), on the schematic netlist with the project's ac and noise benches at the CI
corners. Run: ``scripts/balance_study.py --sizing build/lna/sizing.json`` on the committed design, 126
ngspice runs in 50 s. Phase error and gain at tt / slow_hot, worst imbalance at tt / slow_hot / fast_cold,
worst NF at slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 24 10

   * - Lever
     - Phase, degrees
     - Gain, dB
     - Imbalance, dB
     - NF, dB
   * - as sized (M3 25 x 2 fingers, no trim, cg3 4 pF)
     - 2.31 / 1.84
     - 21.15 / 19.32
     - 0.27 / 0.80 / 1.70
     - 3.47
   * - M3 in 16 / 20 units
     - 3.89 / 4.01, 1.90 / 1.39
     - 21.83 / 20.05, 21.51 / 19.71
     - 0.88 / 0.59 / 2.31, 0.56 / 0.73 / 1.99
     - 3.47
   * - M3 in 32 / 41 units
     - 5.04 / 5.91, 9.27 / 10.59
     - 20.67 / 18.79, 20.09 / 18.14
     - 0.05 / 0.80 / 1.47, 0.21 / 0.98 / 1.50
     - 3.47, 3.51
   * - M3 as one 50-finger device
     - 1.92 / 1.36
     - 21.36 / 19.59
     - 0.16 / 1.05 / 1.58
     - 3.47
   * - trim of 20 / 40 fF
     - 2.82 / 3.01, 6.64 / 7.17
     - 20.96 / 19.09, 20.75 / 18.84
     - 0.31 / 1.29 / 1.68, 0.71 / 1.80 / 1.67
     - 3.47
   * - the layout's capacitance added (the inputs above)
     - 4.20 / 5.03
     - 20.23 / 18.36
     - 0.01 / 0.82 / 1.40
     - 3.69
   * - cg3 of 1 / 8 pF
     - 3.11 / 2.34, 2.30 / 2.59
     - 21.60 / 19.65, 21.06 / 19.25
     - 1.59 / 0.58 / 3.22, 0.17 / 1.00 / 1.35
     - 3.47
   * - 10 / 30 Ohm between M3's gate and g3
     - 3.25 / 3.55, 6.63 / 6.62
     - 21.20 / 19.37, 21.33 / 19.50
     - 0.28 / 0.64 / 1.73, 0.61 / 0.55 / 2.11
     - 3.47
   * - R_L2 at 0.9 / 1.1 of its value
     - 1.98 / 1.44, 3.26 / 3.83
     - 20.81 / 18.99, 21.45 / 19.60
     - 1.02 / 0.21 / 2.45, 0.46 / 1.31 / 1.03
     - 3.49, 3.46

What the sweeps show:

- Outp leads the inverted outn over the whole band in the sized design, and the bench takes the worst
  unsigned error. Past the point where the lead at 2.4 GHz crosses zero the error grows again, so a 20 fF
  trim already overshoots here, and 16 M3 units read more than 20. The lead at 0.3 GHz, about 2 degrees,
  is a floor that no load pole moves.
- Fewer M3 units raise the gain (0.3 dB a 4 units at slow_hot) and leave NF flat down to 16 units, but the
  M3 gate source holds M3 at 25 units.
- Drawing M3 as fewer, longer devices cuts the per-instance overlap: one 50-finger device gives 0.5 degrees
  less at slow_hot and 0.27 dB more gain, for 0.25 dB more imbalance at slow_hot. The sizer keeps the
  tables' two-finger unit, so the unit form is not yet a sizer lever.
- The trim costs 0.2 dB of gain a 20 fF and raises slow_hot's imbalance by 0.5 dB, which is why it acts
  last and within bounds.
- The gate decoupler and R_L2 move the imbalance at fast_cold and at slow_hot in opposite directions, as
  the plan's finding 26 says of the temperature under fixed bias.
- Resistance between M3's gate and its decoupler adds phase error steadily (4.3 degrees for 30 Ohm at tt),
  which is the layout finding above.

We keep the design as sized: it meets the phase goal with the most gain margin the headroom allows, and a
trim would only trade its imbalance at slow_hot for phase it does not need.

Layout
------

The tiler (``cauldron_lna.layout.lna``) draws the whole ``lna`` cell from the sizing record to
``build/gds/lna.gds``. It never reads the netlist, so its own table of nets and array terminals is what LVS
compares with the netlister's instances.

.. image:: lna_layout.png
   :width: 600

The picture, of the committed design, is made by ``scripts/layout_picture.py`` from ``build/gds/lna.gds``.
The cell is 412.5 by 394.5 um (162,731 um2 of bounding box). It grew from 123,516 um2 when M3's 4 pF gate
decoupler moved beside C_2, which widened that shelf, and the gate bars added 1.3 um to every MOS row.

- Every array is the tiler's own array cell, with its dummies and its ptap1 ring, so each device has a guard
  ring and its vss is that ring. pMOS arrays also carry their n-well tie.
- Arrays stand on shelves, 16 um apart, that leave room for the landings and the routes. The bias line
  decouplers form the bottom shelf, the replicas and bias resistors the next, and the pMOS mirrors the top
  three. M3's gate decoupler stands beside C_2 on the shelf over M3 (M3's gate, below).
- The core is drawn round the pins. An npn13G2 array's base and emitter leave downwards and its collector
  upwards, and a cmim's plates leave at its bottom and top. C_1's bottom plate, R_b and C_4's bottom plate
  therefore land beside Q2's emitter, in the channel below their shelf, and Q1 stands over C_1, so that its
  base lands beside C_1's top plate. M4 and M3 stand over Q1 with node M's landings in the gap between them,
  over Q1's collector, and C_2 stands over that gap. R_L1 stands over Q2 and R_L2 beside M3's drain. A
  trim, where the sizer adds one, stands beside R_L1.
- Each terminal leaves its array through the ring on its own side (an escape) and lands 3.5 to 4.5 um outside
  it, where a via stack reaches Metal3 or Metal4. MOS drains and sources run out on their Metal2 buses, gates
  and n-well ties on Metal2 from a Via1. Every MOS row's gate strap carries a 2 um Metal2 bar joined to it at
  every unit, so the row's gate resistance stays small from the middle, where the gate leaves. rppd ends and the rings leave on Metal2. An npn13G2's base leaves
  through a Metal3 plate under the middle half of the first row, its collector through a Metal4 plate over
  the middle half of the last, and its emitters through a Metal5 plate under the whole first row, each fed
  at its middle. cmim plates leave on Metal5 and TopMetal1.
- A grid router (1 um pitch) joins the landings of each net on Metal3, which runs up, and Metal4, which runs
  across, with Via3 between. Routes pass over an array only on a metal it does not use, and never under C_1,
  C_2 or C_4. X, Q1's base, node M and M3's gate are 4 um wide, b2, g4 and the supplies 2 um and the rest
  1 um. A bias resistor's end, and the M3 gate line's source and replica, join their net with a 1 um
  route. If a net finds no way, it goes first and every net is
  routed again, up to 12 times.
- The ports are labelled with pins on the landings of Q2's emitter (in), R_L1 and R_L2 (outp, outn, vdd),
  the nMOS reference (iref) and Q1's emitter plate (vss). Magic puts an npn13G2's terminals on its net's
  named node, so b1, m and b2 are also named, without a pin, on the landings of Q1's and Q2's terminals.
  In an earlier draw with b1 unnamed, its node fell at R_B1's far end, 46 Ohm of route from C_1, and NF read
  4.85 dB at tt.

The tiler refuses a layout in which a wide metal keeps less than Mn.e from its neighbour, an array bar or
via falls short of its stated current, or an npn13G2 terminal's wiring with its escape reaches a tenth of
the array's r_b + r_e. With its escapes, Q1's base, collector and emitter wiring reads 0.57, 0.53 and
0.55 Ohm against 0.975 Ohm (``tests/test_lna_layout.py``), and a Q1 of 20 units lays out inside its
0.682 Ohm.

Extraction
~~~~~~~~~~

The ``lna`` cell is extracted with ``parasitics = "rc"``. Wire resistance is what moves the noise figure:
in the first whole layout, with 1 um routes and C_1 two arrays away from Q1, 46 Ohm between C_1 and Q1's
base and 22 Ohm between the input and C_1's bottom plate took NF at tt from 2.88 to 5.55 dB, while "c"
would have shown none of it. Magic gives no resistance to the wiring inside an npn13G2 array, which the
effective-resistance tests cover instead (``brief:pex:npn_wire_resistance`` in ``signoff/pending``).

Operating point of the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two clean builds of one commit draw the same layout (their GDS files differ only in the timestamps), but
Magic numbers the extracted nodes and orders the elements differently from run to run. We ran Magic on one
flattened GDS three times with signoff's own extraction script: two runs with address-space randomisation
turned off (``setarch -R magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
extract.tcl``) wrote the same ``.ext``, ``.res.ext`` and SPICE files byte for byte, and the third, with it on
as usual, wrote different ones from the first step (``extract all``) on. So Magic's output order follows the
memory addresses that it gets, which change from run to run. We did not trace where in Magic's source. This
is Magic's behaviour, not a fault of signoff, and sign-off must give the same verdict on every such order.
In three clean builds of one commit the device lines kept their order and their nets, and only the names of
the wire pieces and the order of the wire resistors and capacitors changed. ngspice draws each device's
mismatch in netlist order, so every build drew the same samples (gain 20.13 to 20.74 dB and NF 2.90 to
3.03 dB over the 20 samples at tt in all three, commit 2be82d6). The shuffles of the check below move the
devices as well, and with them the draws, which is more than Magic changes.

On one extraction of commit f880716 ngspice found no operating point for mismatch sample 15 at tt, and
sign-off failed. Probes of single kit devices and of the extracted netlist found two causes, both mended:

- Every npn13G2 dummy had its collector, base and emitter on vss. Alone in a deck, such a device is
  settled by ngspice's Newton iteration at 20 C and below but not at 27 C: with its self-heating it gives NaN
  on the first step ("The temperature limiting function received NaN"), and without it does not converge
  in 1000 iterations. The same holds with its base within 100 Ohm of its emitter. With its base open it
  settles up to 30 C, in 8 iterations at 27 C, and with its emitter open up to 60 C. At tt, where the
  mismatch samples run, every operating point of the LNA, the schematic's too, therefore fell back on gmin
  stepping, and on that extraction gmin stepping, source stepping and the transient operating point all
  failed. Each dummy's base is now left open (``doc/arrays.rst``). Its collector and emitter stay on vss,
  so no current can flow whatever the base does, and both junctions sit at zero bias. We also drew and ran
  dummies with the emitter open, clean in DRC and LVS: they took the LNA at tt to 31 Newton iterations and
  11 of 260 mismatch runs onto gmin stepping, against 19 and 5 with the base open (both without the shunt
  below), so the base stays open.
  The signed-off figures did not move in their printed digits. ``extracted.base_on_emitter`` finds every
  npn13G2 of a netlist whose base lies on its emitter's net: it names the ten dummies of the failing
  extraction and none of this commit's (``test_no_npn_of_the_extraction_has_its_base_on_its_emitter``).
  The planted fault ``npn_dummy_short`` (``tests/faults/npn_dummy_short.patch``) ties the dummies' bases to
  vss again in both views, so LVS still passes, and signoff's faults check sees that test fail on the
  extraction, naming the ten dummies.
- The benches feed ``iref`` from an ideal 50 uA source into the nMOS reference diode. ngspice starts every
  MOS (PSP, through OSDI) off, so the first Newton step drives iref far past vdd. With the dummies mended
  but nothing else, Newton iteration alone found none of the operating points of the extracted netlist,
  in any order. Every bench now starts iref at 0.8 V with ``.nodeset``, near the diode's 0.66 to 0.87 V
  over the corners. A nodeset only sets where the iteration starts. Where both paths converge, the supply
  current with and without it agreed to 3 nA in six orders.

A third limit is ngspice's and the kit model's, and stays. Above 60 C ngspice's Newton iteration cannot
start even one diode-connected npn13G2 fed with 100 uA (it converges at 60 C, fails at 65 C and 85 C, and
converges at 85 C with self-heating off or with its thermal node started 0.1 K up), so at slow_hot every
operating point is found by gmin stepping. Over 20 orders at the three hot corners and crossings, gmin
stepping always settled, with almost the same count (review of the repair, P6).
At 27 C about one mismatch draw in sixty also needs gmin stepping (4 of 260 runs). A nodeset on VB1 as well
made that worse (53 of 299 runs needed gmin stepping against 17), so the benches keep the one on iref alone.

``signoff/lna.toml`` gave ngspice a 1 TOhm shunt at every node for the same kind of failure (sample 9 at
tt). With the dummies mended the operating point no longer needs it: the grid below found every operating
point without it, 281 of 299 by Newton iteration alone against 282 with it. It stays for another measured
reason: it halves the iip3 bench's transient on the extracted netlist (562 s against 1077 s at fast_cold,
one thread each, IIP3 -16.860 against -16.859 dBm). We did not trace which nodes slow the transient without
it.

``scripts/op_orders.py`` runs the op bench on an LNA netlist at the three CI corners and the 20 mismatch
samples at tt, in the netlist's own order and in shuffled orders (fixed seeds 1, 2, 3 and on), with the
corner headers that signoff writes and ngspice's transient operating point turned off
(``optran 1 1 1 0 0 0``, ``itl1`` = 100, ``itl6`` = 20). Every run must find its operating point within
1000 iterations, and the runs without mismatch at 60 C or less, tt and fast_cold, by Newton iteration
alone. Where a netlist's structure leaves a node without a start, or a device that Newton iteration cannot
settle, those runs show it in every order. ``tests/test_op_orders_ngspice.py`` runs it in CI on the
extracted netlist in its own order and three shuffled ones (92 runs, about 30 s on 4 cores).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist and bench, 13 orders, 299 runs
     - Newton alone
     - gmin stepping
     - Verdict
   * - f880716's failing extraction, with f880716's op bench and 1 TOhm shunt
     - 0
     - 299 (119 to 626 iterations)
     - fails: tt and fast_cold need gmin stepping
   * - this commit's extraction and benches, with the 1 TOhm shunt
     - 282 (tt 19 and fast_cold 22 iterations in every order)
     - 17 (278 to 405 iterations): slow_hot in every order, 4 samples
     - passes
   * - the same, without the shunt
     - 281 (tt 19 and fast_cold 24 iterations in every order)
     - 18 (239 to 519 iterations): slow_hot in every order, 5 samples
     - passes

Runs: ``.venv/bin/python scripts/op_orders.py --shuffles 12`` on the extraction of this layout, with
``--netlist`` and ``--bench`` naming the failing extraction and f880716's op bench for the first row, and in
a copy of the tree without the ``[spice]`` option for the last.

With the shunt, every one of the 299 runs of the first row found its operating point, by gmin stepping. The
failure itself came in the ac bench's deck, whose other top-level elements order the matrix differently, and
only once in the two sign-off runs that found it (about 230 operating points). The check therefore holds
its cause, the fall back on gmin stepping at tt and fast_cold without mismatch. As CI runs it (the own order
and the first three shuffles of the first row), the check fails there on all eight runs at tt and fast_cold
without mismatch. Without the shunt it fails harder: of the 92 runs, 3 found no operating point, 8 took over
1000 iterations, and 5 of the runs at tt and fast_cold needed gmin stepping (770 s, two runs at once).

Three clean clones of commit 2be82d6, which ran without the shunt, each built and signed off on its own with
an empty HOME (one through the whole ``.ci/run``, 549 tests passed), extracted three different netlists and
all ended SIGNOFF PASS with the same figures to the printed digit, and signoff's faults check caught all
nine planted faults.

Parasitic capacitance of the signal nets in ``build/extracted/lna.spice`` (``python -m
cauldron_lna.extracted``), without the devices' own:

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Net
     - To ground
     - To other nets
     - Largest coupling
   * - in
     - 44.4 fF
     - 25.2 fF
     - 9.0 fF to b2
   * - outp
     - 9.6 fF
     - 2.7 fF
     - 2.0 fF to in
   * - outn
     - 8.2 fF
     - 61.8 fF
     - 45.1 fF to m
   * - m
     - 61.9 fF
     - 71.4 fF
     - 45.1 fF to outn
   * - b1
     - 59.4 fF
     - 15.2 fF
     - 6.5 fF to in
   * - b2
     - 32.3 fF
     - 24.2 fF
     - 9.0 fF to in

in includes C_1's and C_4's Metal5 bottom plates. The 45 fF between outn and m lies inside ``lna_m3``, between
its drain and source strips and buses, 1.8 fF a unit, which the sizer counts as ``m3_bus`` (Output balance).
``tests/test_extracted.py`` holds b2's figure, which is almost all router wire, to a hand calculation from its
drawn area and perimeter and the kit's Magic coefficients: 32.3 fF against 45.2 fF by hand, a ratio of 0.72
inside the 0.5 to 1.2 that the test argues.

Figures at the CI corners
-------------------------

Schematic: ``signoff sim signoff/lna.toml op ac noise sp iip3 --corner C --schematic --samples 0`` at each
corner. Extracted: ``signoff run signoff/lna.toml`` as ``.ci/run`` makes it on a clean clone of the
committed design, ending SIGNOFF PASS. Both with cload 100 fF and cpad 150 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Row, schematic / extracted
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - gain_db
     - 21.15 / 20.39
     - 19.32 / 18.51
     - 23.63 / 22.89
     - at least 16
   * - s11_db
     - -22.64 / -21.82
     - -17.22 / -14.03
     - -11.39 / -13.18
     - at most -10
   * - nf_db
     - 2.78 / 2.96
     - 3.47 / 3.79
     - 2.11 / 2.24
     - at most 4.5
   * - idd_ma
     - 2.18 / 2.12
     - 2.08 / 2.03
     - 2.25 / 2.18
     - at most 6
   * - iip3_dbm (stretch)
     - -14.64 / -14.18
     - -12.15 / -11.87
     - -17.44 / -16.86
     - at least -4, missed
   * - imbalance_db (stretch)
     - 0.27 / 0.61
     - 0.80 / 0.28
     - 1.70 / 2.04
     - at most 1, missed at fast_cold
   * - phase_error_deg (stretch)
     - 2.31 / 4.04
     - 1.84 / 4.91
     - 3.09 / 3.65
     - at most 10, met

After extraction the 20 mismatch samples at tt give gain of 20.05 to 20.82 dB and NF of 2.87 to 3.02 dB.
Every binding row holds at every CI corner.

The layout takes 0.74 to 0.81 dB of gain and adds 1.7 to 3.1 degrees of phase error at tt and slow_hot.
Both come with the layout's capacitance: the study's row with the design inputs added to the schematic
gives 20.23 and 18.36 dB and 4.20 and 5.03 degrees, within 0.2 dB and 0.2 degrees of the extracted
figures. Q1's base wiring against C_1 and node M's wiring take most of the gain. The imbalance at fast_cold
is set at the low band edge by A_VM at -40 C, as the plan's run found, and the layout adds 0.34 dB to it.

The four crossings, ``scripts/crossings.py`` on the schematic and extracted netlists of the committed
design, with every op node within 20 mV of the headroom module and every headroom check held:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Crossing, schematic / extracted
     - gain_db
     - s11_db
     - nf_db
     - phase_error_deg
   * - ss, wcs, 1.14 V, -40 C
     - 23.21 / 22.48
     - -15.69 / -18.20
     - 2.25 / 2.41
     - 2.01 / 4.02
   * - ff, bcs, 1.14 V, 85 C
     - 19.18 / 18.41
     - -22.75 / -16.79
     - 3.31 / 3.55
     - 2.79 / 4.61
   * - ss and hbt wcs, res and cap bcs, 1.14 V, 85 C
     - 18.02 / 17.26
     - -17.39 / -13.88
     - 3.86 / 4.04
     - 2.79 / 5.61
   * - ff and hbt bcs, res and cap wcs, 1.26 V, -40 C
     - 24.94 / 24.18
     - -11.20 / -12.73
     - 1.86 / 2.02
     - 2.00 / 3.02

The imbalance reaches 1.80 / 2.07 dB at the last crossing and 0.78 / 1.08 dB at the first. The least gain
and the highest NF are both at ss with res and cap bcs, hot, where R_L1 is low, not at the fast, hot
crossing.

Known weaknesses
----------------

- The lv nMOS CG fallback is sized and netlisted, but the sizer refuses its design
  (``tests/cases/lna_high_x.toml``, whose phase goal is 5 degrees). The R_L1 that meets the gain goal takes
  the phase error over 5 degrees at fast_cold (5.70 degrees in the nearest design), and the designs that
  meet the phase goal miss the gain (``test_the_nmos_cg_design_misses_the_phase_goal``).
  That test takes about 2 minutes, because every Q1 count tries the npn first.
- Q1's count is chosen for NF at the first R_L1 of the gain search, and is not revisited once the search
  raises R_L1, which also lowers the NF. A version of the sizer that tried fewer Q1 units after the search
  (not kept, because it moved the signed-off default design and left each NF within 0.02 dB of its goal)
  took the wide case from Q1 in 20 units and 2.72 mA to 13 units, R_L1 of 611 Ohm and 2.02 mA, and the
  default design to 14 units, 350 Ohm and 2.13 mA.
- Q2's offsets beside its match are tried on each step's balanced design only, not with M3 cut.
- The S11 goal is held on the prediction with the layout's wiring, which reads about 1 dB better than the
  schematic at fast_cold. Sized with Q2's offsets, the wide case and a design file of 0.3 to 2.0 GHz with
  120 fF loads keep only 0.85 and 0.71 dB under the -10 dB row on their schematics at fast_cold
  (``scripts/design_case.py``). Neither was laid out.
- The layout's bounding box is 162,731 um2 against the 25,000 um2 stretch row. The cmim decouplers, C_1 and
  the pMOS mirrors, each a single row, take about 22,000 um2 alone, and the shelves keep 16 um channels.
- M3's unit form is not a sizer lever: the tables hold the two-finger unit, and one 50-finger device would
  give 0.5 degrees less phase error and 0.27 dB more gain at slow_hot (Output balance, Study).
- The prediction leaves out the rppd's capacitance to the substrate, which grows with the load segments: on
  a design with 50 fF loads its phase error at 2.4 GHz read 1.5 degrees over ngspice's (O6 in the design
  review). The agreement test runs on the default design only.
- The imbalance at the low band edge follows A_VM over temperature under fixed bias currents, and reaches
  2.04 dB at fast_cold after extraction against the 1 dB stretch row.
- The sign-off netlist carries no wire resistance inside the npn13G2 arrays, which Magic leaves out
  (``brief:lna:layout:npn_wiring_netlist``).
- At slow_hot every operating point, and at tt about one mismatch draw in sixty, is found by ngspice's gmin
  stepping, because its Newton iteration cannot start a self-heating npn13G2 above 60 C or from some draws.
  Gmin stepping settled in every run tried (Operating point of the extracted netlist).
- The iip3 bench takes about 15 minutes a corner on the extracted netlist, so a whole ``signoff run``
  takes about 13 minutes for the rows on 8 cores, and several times that on 2.
