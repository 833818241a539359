Headroom
========

``cauldron_lna.headroom`` computes the DC budget of each of the LNA's branches at any corner and checks every
device against its limits. A corner is a process corner of each of cornerMOSlv, cornerHBT, cornerRES and
cornerCAP, a supply of 1.14, 1.2 or 1.26 V and a temperature of -40, 27 or 85 C, which makes 1215 corners.
``headroom.corners()`` yields them all, and ``headroom.worst`` runs a sizing over every one in a few seconds.
cornerCAP moves no DC level, so its three corners give equal budgets, and they are kept so that the set is whole.

Branches
--------

The branch currents are set by the bias replicas, each at the share of its current that its bias source
keeps at the corner (see Bias sources below). The voltages follow the device tables and the resistors'
corner and temperature, scaled from an rppd segment of 2 by 5 um.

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
     - share of its current that the pMOS source keeps with vdd less the node it feeds across it
     - at least 0.92 (``kept_least``)
   * - M4 gate sink
     - share of its current that the nMOS sink of M4's replica keeps with M4's gate voltage across it
     - at least 0.92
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

Node M is held at 0.45 V for the first cut. A sizing gives node M's replica as a divider from vdd to vss
that also carries the M3 replica's current. The module then computes the divider's level at each corner
from its resistors there, the supply and the replica's current, puts M3's gate one replica V_GS above it
(the replica's V_DS is its V_GS), and finds node M one V_GS of M3 at its own V_DS under the gate, about 8 mV
above the divider at tt.

Bias sources
------------

Every bias source is a copy of one of the sizer's mirror units, and the mirror tables give the share of its
reference's current that a copy keeps at each drain voltage, mos corner and temperature. The module reads
each source's share at its own voltage and carries it into what the source feeds:

- Q2's base source sets Q2's current, and the Q1 replica source sets Q1's.
- The M3 gate source sets the M3 replica's current on node M's divider.
- The sink under M4's replica sets M4's current.

Less current lowers Q2's base (less drop on R_b and less V_BE), the Q1 replica and M3's gate, and it
raises M4's gate (less V_SG), so a source that loses current gains room. The module finds the shares and
the nodes together, each share by a secant step after a first step of three quarters of what the tables
ask, to within 1e-3 of a share (under a millivolt at its node). Plain substitution alternates in sign, and
far under a source's knee, as at an nMOS CG design's Q2 base source with 75 mV, it swings for ever; a
corner that has not settled in 40 rounds fails. At ss, wcs, -40 C, 1.14 V the first
cut's Q2 base source keeps 0.920, and Q2's base sits 17 mV under its level at the designed current. M3's
gate and the Q1 replica sit 2 mV lower, because Q1 and M3 lose about 3 % of their current
(``test_lost_current_lowers_the_fed_nodes_by_a_few_mv``). With node M held, as in the first cut, the M3
gate source's share moves no node, and that check reads the source at the gate that M3's own current sets.

The limit of 0.92 comes from the pMOS mirror unit (2 x 5 / 2 um at 3.125 uA) at ss, -40 C, where the
sources sit closest to vdd. The unit keeps 0.934 of its current with 125 mV across it and 0.92 with about
115 mV. Under that its current falls steeply, to 0.90 at 100 mV and 0.82 at 75 mV. The share moves by
0.13 % a mV between 100 and 125 mV but by 0.32 % a mV between 75 and 100 mV. A source that keeps 0.92 is
therefore above the knee, where a few mV of supply or V_BE move its current by well under a percent. It takes
8 % off the device it feeds, which is less than one sigma of the npn13G2's area spread. The kit's mismatch
model gives every npn13G2 instance an area of 1 with a sigma of 0.1, and the replicas of Q1 and Q2 are single
units, so the design already carries a spread of 10 % from each of them into its device.

The module used to hold every source to a fixed drop of 125 mV, with which the pMOS unit keeps 0.934 at
ss, -40 C. The knee moves with corner and temperature, and the same drop keeps other shares elsewhere. The
voltage at which the pMOS copy keeps 0.92, and its share at 125 mV, read from the mirror tables:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - V_SD for a share of 0.92
     - Share at 125 mV
   * - tt, 27 C
     - 120.3 mV
     - 0.930
   * - ss, -40 C
     - 114.7 mV
     - 0.934
   * - ss, 85 C
     - 132.4 mV
     - 0.910
   * - ff, 85 C
     - 125.5 mV
     - 0.919

The fixed drop asked about 10 mV more than needed at ss, -40 C, where the sources sit closest to vdd. At
85 C it asked less than needed, but there the first cut leaves every pMOS source at least 169 mV.

For the nMOS sink under M4's replica (the 2/4 um unit at 25 uA) the fixed drop meant little. That copy
keeps only 0.54 of its current with 125 mV at ss, -40 C, and it needs 317 mV for 0.92 there and 449 mV at
ss, 85 C.

``tests/test_op_ngspice.py`` holds the module's node voltages for the sized LNA to an ngspice operating
point within 20 mV at tt and at ss, wcs, -40 C, 1.14 V. It refuses the module reading more than 2 mV under
ngspice at Q2's base, M3's gate or the Q1 replica, because that would overstate a source's room. At the
cold corner that test's printout has the module 1 to 3 mV above ngspice at those three nodes.

The first cut over every corner
-------------------------------

With the plan's first cut (Q1 1.6 mA in 16 units, Q2 0.17 mA in 2, M4 0.4 mA in 4, M3 in 30, R_b 1 kOhm,
R_L1 280 Ohm, R_L2 110 Ohm, R_B1 20 kOhm, node M at 0.45 V) every check holds at every corner but the M3
gate source (``test_first_cut_misses_only_its_m3_gate_source_over_every_corner``). The least margins and
the corners that give them (``pytest -s tests/test_headroom.py``):

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Check
     - Value
     - Margin
     - Corner
   * - M3 gate source
     - 0.889
     - -0.031
     - ss, hbt bcs, res wcs, 1.14 V, -40 C
   * - Q2 base source
     - 0.920
     - 0.0003
     - ss, hbt wcs, res wcs, 1.14 V, -40 C
   * - M4 gate sink
     - 0.961
     - 0.041
     - ss, 1.14 V, 85 C
   * - Q1 V_CE
     - 0.450 V
     - 50 mV
     - any (node M is held)
   * - Q1 replica source
     - 0.971
     - 0.051
     - ss, hbt wcs, res wcs, 1.14 V, -40 C
   * - Q2 V_BE
     - 0.717 V
     - 67 mV
     - ss, hbt bcs, res wcs, 1.14 V, 85 C
   * - Q1 V_BE
     - 0.724 V
     - 74 mV
     - ss, hbt bcs, res wcs, 1.14 V, 85 C
   * - M3 V_DS
     - 0.544 V
     - 387 mV
     - ff, hbt bcs, res wcs, 1.14 V, 85 C

At the slow, cold, low-supply corner (ss, wcs, -40 C, 1.14 V) Q2's base sits at 1.025 V and M3's gate at
1.043 V, 115 and 97 mV under the supply. Their sources keep 0.920 and 0.891 of their current, and these two
are the tightest checks there (``test_cold_corner_has_q2_base_and_m3_gate_tightest``). At the designed
currents the two nodes would sit at 1.042 and 1.045 V, and the plan's table gives 1.06 V for both. M3's gate
source misses the limit at that corner, and Q2's base source holds it by 0.03 % of its current
(``test_the_first_cut_at_the_cold_corner_starves_its_m3_gate_source``). M3 leaves saturation at that corner
once R_L2 passes 453 Ohm (``test_an_outn_drop_just_past_saturation_fails``).

The worked example of Section II-B also lives here as ``headroom.worked_example``, and ``doc/paper.rst``
gives its figures.
