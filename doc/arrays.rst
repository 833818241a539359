Unit arrays
===========

Every device of the LNA is an array of identical units, each placed as its own instance of the kit's PCell
and each wired in the top cell of its array. The netlister and the tiler read the same description,
``designs/arrays.toml``, and neither reads the other's output, so LVS compares two independent views.
Every array is signed off as a cell of its own in ``signoff/lna.toml``.

Construction
------------

- MOS units are the kit's nmos or pmos PCell with two fingers sharing the drain. The gates are joined by a
  poly strap above the row with a contact over each finger, and a 2 um Metal2 bar over the strap joins it
  through a Via1 at every unit, so that the gate's resistance from the row's middle to its ends stays small
  (M3's 41 units on the strap's Metal1 alone read about 13 Ohm). The drains are joined on a Metal2 bus over the
  upper half of the Activ and the sources on one over the lower half. A dummy at each end has its gate,
  source and drain on its rail (vss for nMOS, the n-well tie and vdd for pMOS). The pMOS row sits in one
  n-well with an ntap1 bar above it.
- npn13G2 units are the PCell with Nx=1 (le = 0.9 um, we = 0.07 um), never turned or mirrored. They stand in
  rows of at most eight, stacked so that the PCells' Activ rings share their walls (16 units are two rows of
  8, 20 units rows of 7, 7 and 6), with a dummy at each end of every row. A dummy's collector and emitter are
  tied to vss under one Metal1 plate and its base is left open, because ngspice's Newton iteration never
  settles an npn13G2 whose base sits on its emitter's node (``doc/lna.rst``, "Operating point of the extracted
  netlist"). The netlist gives each dummy's base a node of its own. Each row has a base bar on Metal2 with a
  Metal3 strap over it, an emitter bar on Metal2 over the PCells' own emitter metal, and a collector bar on
  Metal1 with a Metal4 strap over it. Every unit climbs from its own terminal to the strap of that terminal
  through a via stack of its own, so no via array carries a whole row. The emitters climb to Metal5 strips.
  Spines join the rows at the wall nearest the middle of the widest row, the base's on Metal3 left of it, the
  collector's on Metal4 right of it and the emitters' on Metal5 over it, and each pin sits on its spine. The
  level above reaches the pins there, so every bar is fed at its centre.
- rppd units are straight segments drawn with Calculate set to R, side by side at the pitch the salicide
  block rule sets. Parallel segments share a Metal1 bar at each end. Series segments are joined head to
  head, alternately at the top and bottom. Each joining bar is as high as its current needs. The dummy at
  each end has both heads on vss.
- cmim units are squares in a near-square block at the least MIM spacing, with no dummies. One Metal5
  sheet joins the bottom plates and one TopMetal1 sheet the top plates.
- A ring of ptap1 bars, joined on Metal1, surrounds each array and carries the pin vss.

Every port is labelled on metal in the top cell. The pins lie on the buses inside the ring, and the LNA's
tiler runs each one out through the ring to a landing of its own (``doc/lna.rst``, section "Layout"). The
emitter pin of an npn array is its own port, and Q1's is joined to vss in the LNA, where its port label
stands on the emitter's landing.

Values
------

An rppd segment is the sheet resistance times its squares over the effective width w + 0.012 um (6 nm in
the kit's subcircuit and 6 nm more from the r3_cmc model's xw), plus a contact head of 35 Ohm um / w at
each end. ``netlist.resistance`` gives it at res_typ, res_bcs and res_wcs (260, 234 and 286 Ohm a square)
and at any temperature, with the body's tc1 and tc2 and the heads' own tc1. The tests hold it to ngspice
runs of the subcircuits at the three corners and at -40, 27 and 85 C, for the first-cut arrays and for a
0.5 um wide series segment of about 16 kOhm like the base bias resistor of Q1 to come. All 36 pairs agree
within 3 ppm.

Current ratings
---------------

The description states the DC current of every terminal that carries one, in mA. The first-cut figures
come from the plan: up to 2 mA in Q1 (its base current stated for a beta as low as 40), 1.6 mA in M3 and
R_L2, 0.4 mA in M4 and 0.2 mA in Q2, R_L1 and R_b. The tiler sizes bars and via stacks from them, and
refuses a MOS bus that its fingers can't make wide enough. A stated current is the terminal's largest over
the corners, which the sizer is to write. The npn spines, fed at their middle, carry at most the rows on
one side of the feed and are sized for that.

While it draws, the tiler records each net's bars, via arrays, one tap a unit and the feed (the pin). From
the drawn geometry, ``wiring.solve`` builds the net's resistor network and solves it with each tap drawing
an equal share. Every bar segment is then held to the kit's 1 mA/um on Metal1 and 2 mA/um on Metal2 to
Metal5 for the current it really carries, and every via array to 0.4 mA a cut, counting the cuts drawn.
A bar that is recorded but not drawn, a tap or via off its bar, a net with no feed or a tap cut off from
it fails. ``cauldron-lna layout`` refuses to write a layout with any bar or via array short of its
current, and ``cauldron-lna ratings`` prints each net's figures. The contacts of the rppd heads and the
PCells' own metal are the kit's and are not rated here.

Wide-metal spaces
-----------------

The kit's DRC deck, as signoff runs it, flags no M1.e or Mn.e error (220 and 240 nm beside metal wider
than 0.3 and 0.39 um over a run of more than 1 um) even where one is plain to see, so the tiler holds these
rules itself. ``layout/spacing.py`` reads them from the kit's rule table, and ``cauldron-lna layout``
refuses a layout that breaks one. The npn spines are sized to keep Mn.e from the units' pads, which allows
a spine of up to 1.61 um.

Wiring resistance
-----------------

The same solution gives each net's effective resistance, the mean drop at the taps for 1 A into the feed,
with the high-end sheet and cut resistance of the kit's Magic extraction rules (135 mOhm a square on
Metal1, 103 on Metal2 to Metal5, 20 Ohm a Via cut). For an npn array it is held under a tenth of the
array's own r_b + r_e, which is 136.5 Ohm a unit (rbx + rbi + re of the typical model card at Nx=1) over
the unit count, 0.853 Ohm for Q1. A test compares the solver with a hand value for a bar fed at one end,
and a second test simulates Q1 in ngspice with each net's network between its feed and the 16 units:
the emitter network's change of g_m, the base network's change of the input noise resistance at 1 GHz and
the collector network's mean drop agree with the effective resistance within 0.3 %.

With ``parasitics = "rc"`` Magic joins every npn13G2 terminal straight to its port node, so none of this
resistance appears between a unit and its pin in the extracted netlist. Its wire resistors on
``q1_array`` lead only to pieces of strap that carry capacitance, while each rppd segment of
``rl2_array`` stands behind resistors of its own. These figures stand in for the extraction there (a
``tool:`` row in ``signoff/pending``).

.. list-table:: Q1's wiring, from ``cauldron-lna ratings`` on the committed description
   :header-rows: 1

   * - Net
     - One row of 16, fed at one end (before)
     - Same row, fed at its centre
     - Two rows of 8, stacks at every unit (now)
     - Limit
   * - base
     - 3.10 Ohm (bar 9.16 Ohm end to end)
     - 0.96 Ohm
     - 0.597 Ohm
     - 0.853 Ohm
   * - emitter
     - 1.92 Ohm (bar 5.89 Ohm)
     - 0.52 Ohm
     - 0.517 Ohm
     - 0.853 Ohm
   * - collector
     - 2.61 Ohm (bar 8.00 Ohm)
     - 0.70 Ohm
     - 0.548 Ohm
     - 0.853 Ohm

The two earlier columns come from the same solver on the bars of the first tiler. The planted fault
``npn_end_feed`` puts Q1 back in one row fed at the first unit's wall and must fail the limit test (1.9,
1.5 and 1.3 Ohm), and ``rppd_thin_bar`` draws R_L2's bars at their least height and must fail the rating
test.

The straps and stacks cost capacitance. Magic's extraction of ``q1_array`` (``signoff extract`` at commit
3eca5e8, with the first tiler's at 7b3c8e1 in brackets) gives 4.4 fF from base to collector (0.4 fF),
19.7 fF from collector to emitter (5.4 fF), 13.9 fF from collector to vss (10.8 fF) and 15.0 fF from base
to emitter (8.7 fF). The collector is node M and the emitter is vss in the LNA, so about 17 fF more sits
on node M, a few percent of M3's own capacitance there. The base and collector spines stand on either side
of the middle wall so that neither lies over the other, and the collector stacks start above the PCell's
collector strip. Earlier drafts of this layout without those two measures gave 11.8 fF from base to
collector and 31.9 fF from collector to emitter.

First-cut arrays
----------------

The stated values are the netlister's, at the typical corner. The resistances and the capacitance are held
to a hand calculation and to an ngspice run of the subcircuit in the tests. Area and wiring capacitance are
signoff's figures from the run of ``signoff run signoff/lna.toml`` inside ``.ci/run`` on a clean clone of
main at commit 3eca5e8 on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Units
     - Dummies
     - Unit
     - Stated value
     - ngspice, typical
     - Area (um2)
     - Wiring (fF)
   * - q1_array
     - Q1
     - 16
     - 4
     - npn13G2, Nx=1
     - 16 emitters
     -
     - 1126.5
     - 68.3
   * - q2_array
     - Q2
     - 2
     - 2
     - npn13G2, Nx=1
     - 2 emitters
     -
     - 330.4
     - 7.5
   * - m3_array
     - M3
     - 30
     - 2
     - lv nMOS, 2 x 5 um, L 0.13 um
     - W 300 um
     -
     - 637.3
     - 90.0
   * - m4_array
     - M4
     - 4
     - 2
     - lv pMOS, 2 x 5 um, L 0.13 um
     - W 40 um
     -
     - 187.4
     - 13.5
   * - rl1_array
     - R_L1
     - 4 in parallel
     - 2
     - rppd, 2 x 8.4 um
     - 280.1 Ohm
     - 280.1 Ohm
     - 300.1
     - 16.7
   * - rl2_array
     - R_L2
     - 4 in parallel
     - 2
     - rppd, 2 x 3.1 um
     - 108.9 Ohm
     - 108.9 Ohm
     - 231.0
     - 9.5
   * - rb_array
     - R_b
     - 4 in series
     - 2
     - rppd, 2 x 1.66 um
     - 998.1 Ohm
     - 998.1 Ohm
     - 158.9
     - 6.3
   * - c1_array
     - C_1
     - 4 in parallel
     - 0
     - cmim, 18.2 um square
     - 1999.1 fF
     - 1999.1 fF
     - 1990.5
     - 28.4

The sum of the array areas is about 4,960 um2, against the 25,000 um2 stretch row for the whole LNA.
