Headroom
========

``cauldron_lna.headroom`` computes the DC budget of each of the LNA's branches at any corner and checks every
device against its limits. A corner is a process corner of each of cornerMOSlv, cornerHBT, cornerRES and
cornerCAP, a supply of 1.14, 1.2 or 1.26 V and a temperature of -40, 27 or 85 C, which makes 1215 corners.
``headroom.corners()`` yields them all, and ``headroom.worst`` runs a sizing over every one in under a second.
cornerCAP moves no DC level, so its three corners give equal budgets, and they are kept so that the set is whole.

Branches
--------

The branch currents are set by the bias replicas and stay fixed over the corners. The voltages follow the
device tables and the resistors' corner and temperature, scaled from an rppd segment of 2 by 5 um.

- The CG branch runs from vdd through R_L1 (outp), Q2 and R_b. X is Q2's emitter current times R_b, and Q2's
  base is X plus Q2's V_BE at its current and V_CE.
- The CS branch runs from vdd through R_L2 (outn) and M3 to node M, then Q1 to vss, with M4 feeding node M from
  vdd. Node M is held at its design level by the replica that sets M3's gate, so M3's gate is node M plus V_GS
  with its source at node M. M4's gate is vdd less V_SG.
- Q1's base is fed from a diode-connected replica through R_B1. The replica carries a scaled copy of R_B1, so its
  collector sits Q1's base current times R_B1 above Q1's V_BE, and its pMOS source has that much less room.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Check
     - Value
     - Limit
   * - Q2 base source, M3 gate source, Q1 replica source
     - vdd less the node each pMOS source feeds
     - at least the source drop, 125 mV by default
   * - M4 gate sink
     - M4's gate voltage, across the nMOS sink of its replica
     - at least the source drop
   * - M3 V_DS, M4 V_SD
     - drain-source voltage
     - at least the PSP's V_dsat at that point
   * - Q1 V_CE, Q2 V_CE
     - collector-emitter voltage
     - at least 0.4 V, the npn13G2 model's range
   * - Q1 V_BE, Q2 V_BE
     - terminal base-emitter voltage
     - 0.65 to 0.96 V, the model's range
   * - Q1 and Q2 unit current
     - collector current a unit
     - under 3 mA, the model's range

The source drop of 125 mV is the drop with which the bias mirror's pMOS unit keeps 93 % of its current at
ss, -40 C (``pmirror.csv``). The plan's 80 mV kept only 84 %, and the review of the LNA's bias plan found
that it hid a source out of saturation. The first cut below is held to the plan's 80 mV, and misses 125 mV
at the cold corner (``test_the_first_cut_misses_a_125_mv_source_drop_at_the_cold_corner``).

Node M is held at 0.45 V for the first cut. A sizing gives node M's replica as a divider from vdd to vss
that also carries the M3 replica's current. The module then computes the divider's level at each corner
from its resistors there and the supply, puts M3's gate one replica V_GS above it (the replica's V_DS is its
V_GS), and finds node M one V_GS of M3 at its own V_DS under the gate, about 8 mV above the divider at tt.

The module takes every bias current as designed. ``tests/test_op_ngspice.py`` holds its node voltages for
the sized LNA to an ngspice operating point within 20 mV at tt and at ss, wcs, -40 C, 1.14 V. At that cold
corner the pMOS sources give about 7 % less than designed, which lowers X, node M, Q2's base and M3's gate
by 7 to 12 mV in ngspice, so the module errs toward less room there; the test refuses it reading more than
2 mV under ngspice at Q2's base, M3's gate or the Q1 replica.

The first cut over every corner
-------------------------------

With the plan's first cut (Q1 1.6 mA in 16 units, Q2 0.17 mA in 2, M4 0.4 mA in 4, M3 in 30, R_b 1 kOhm,
R_L1 280 Ohm, R_L2 110 Ohm, R_B1 20 kOhm, node M at 0.45 V) every check holds at every corner. The least
margins and the corners that give them (``pytest -s tests/test_headroom.py``):

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Check
     - Value
     - Margin
     - Corner
   * - M3 gate source
     - 95 mV
     - 15 mV
     - ss, res wcs, 1.14 V, -40 C
   * - Q2 base source
     - 98 mV
     - 18 mV
     - hbt wcs, res wcs, 1.14 V, -40 C
   * - Q1 V_CE
     - 0.450 V
     - 50 mV
     - any (node M is held)
   * - Q2 V_BE
     - 0.718 V
     - 68 mV
     - hbt bcs, 85 C
   * - Q1 V_BE
     - 0.724 V
     - 74 mV
     - hbt bcs, 85 C
   * - Q1 replica source
     - 238 mV
     - 158 mV
     - hbt wcs, res wcs, 1.14 V, -40 C
   * - M3 V_DS
     - 0.544 V
     - 387 mV
     - ff, res wcs, 1.14 V, 85 C

At the slow, cold, low-supply corner (ss, wcs, -40 C, 1.14 V) the Q2 base sits at 1.042 V and M3's gate at
1.045 V, 98 and 95 mV under the supply, and these two are the tightest checks there
(``test_cold_corner_has_q2_base_and_m3_gate_tightest``). The plan's table gives 1.06 V for both. M3 leaves
saturation at that corner once R_L2 passes 440 Ohm (``test_an_outn_drop_just_past_saturation_fails``).

The worked example of Section II-B also lives here as ``headroom.worked_example``, and ``doc/paper.rst``
gives its figures.
