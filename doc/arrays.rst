Unit arrays
===========

Every device of the LNA is an array of identical units, each placed as its own instance of the kit's PCell
and each wired in the top cell of its array. The netlister and the tiler read the same description,
``designs/arrays.toml``, and neither reads the other's output, so LVS compares two independent views.
Every array is signed off as a cell of its own in ``signoff/lna.toml``.

Construction
------------

- MOS units are the kit's nmos or pmos PCell with two fingers sharing the drain. The gates are joined by a
  poly strap above the row with a contact over each finger. The drains are joined on a Metal2 bus over the
  upper half of the Activ and the sources on one over the lower half. A dummy at each end has its gate,
  source and drain on its rail (vss for nMOS, the n-well tie and vdd for pMOS). The pMOS row sits in one
  n-well with an ntap1 bar above it.
- npn13G2 units are the PCell with Nx=1 (le = 0.9 um, we = 0.07 um), never turned or mirrored. Emitters
  are joined on a Metal2 bar over the PCells' own emitter metal, bases on a second Metal2 bar below it, and
  collectors on a Metal1 bar above. The dummies at the ends are tied to vss under one Metal1 plate.
- rppd units are straight segments drawn with Calculate set to R, side by side at the pitch the salicide
  block rule sets. Parallel segments share a Metal1 bar at each end. Series segments are joined head to
  head, alternately at the top and bottom. The dummy at each end has both heads on vss.
- cmim units are squares in a near-square block at the least MIM spacing, with no dummies. One Metal5
  sheet joins the bottom plates and one TopMetal1 sheet the top plates.
- A ring of ptap1 bars, joined on Metal1, surrounds each array and carries the pin vss.

Every port is labelled on metal in the top cell. The pins lie on the buses inside the ring, so the level
above reaches them from a higher metal.

First-cut arrays
----------------

The stated values are the netlister's, at the typical corner. The resistances and the capacitance are held
to a hand calculation and to an ngspice run of the subcircuit in the tests. Area and wiring capacitance are
signoff's figures from the run of ``signoff run signoff/lna.toml`` inside ``.ci/run`` on a clean clone of
main on 2026-12-23.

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
     - 2
     - npn13G2, Nx=1
     - 16 emitters
     -
     - 1269.9
     - 38.2
   * - q2_array
     - Q2
     - 2
     - 2
     - npn13G2, Nx=1
     - 2 emitters
     -
     - 330.4
     - 3.8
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
     - 280.9 Ohm
     - 280.1 Ohm
     - 300.1
     - 16.7
   * - rl2_array
     - R_L2
     - 4 in parallel
     - 2
     - rppd, 2 x 3.1 um
     - 109.2 Ohm
     - 108.9 Ohm
     - 189.1
     - 8.6
   * - rb_array
     - R_b
     - 4 in series
     - 2
     - rppd, 2 x 1.66 um
     - 1000.6 Ohm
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

The sum of the array areas is about 5,060 um2, against the 25,000 um2 stretch row for the whole LNA.
