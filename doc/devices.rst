Device data
===========

The tool takes its small-signal and DC device figures from tables that ``scripts/characterise.py`` makes with
ngspice and the kit's models, and ``cauldron_lna.devices`` reads. The tables sit in
``src/cauldron_lna/data/``, one CSV file a device kind, and their first line names the generator. They are
committed, and ``test_regenerated_slice_ngspice`` reruns one slice and holds it equal to the committed rows.

Tables
------

Every table covers each process corner of its library and -40, 27 and 85 C. Lookups interpolate linearly in
temperature and terminal voltage and in the logarithm of the current, and refuse anything outside the table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 30

   * - File
     - Device
     - Sweep
     - Figures
   * - ``npn13g2.csv``
     - npn13G2 Nx=1 unit, hbt_typ, bcs, wcs
     - V_CE 0.45 and 0.9 V, 0.01 to 1 mA
     - V_BE, beta, g_m, r_b, r_e, C_pi, C_mu, C_cs, g_o
   * - ``nmos.csv``
     - lv nMOS unit, 2 x 5 um by 0.13 um, five MOS corners
     - V_SB 0 and 0.45 V, V_DS 0.3 to 0.8 V, 5 uA to 0.5 mA
     - V_GS, g_m, g_mb, g_ds, C_gs, C_gd, C_db, C_sb, C_gb, V_dsat
   * - ``pmos.csv``
     - lv pMOS unit of the same size, source and n-well at 1.2 V
     - V_SD 0.5 to 0.9 V, 5 uA to 0.5 mA
     - V_SG, g_m, g_ds, C_gs, C_gd, C_db, C_gb, V_dsat
   * - ``rppd.csv``
     - rppd segments as the netlister writes them
     - widths 0.5 to 2 um, lengths 1 to 20 um
     - resistance
   * - ``cmim.csv``
     - cmim squares as the netlister writes them
     - sides 5 to 30 um
     - capacitance
   * - ``nmirror.csv``
     - the bias mirror's nMOS unit, 2 x 1 um by 4 um, at 25 uA, five MOS corners
     - the copy's V_DS 0.05 to 0.9 V
     - copy over reference current, and the reference's V_GS
   * - ``pmirror.csv``
     - the bias mirror's pMOS unit, 2 x 5 um by 2 um, at 3.125 uA, source at 1.2 V
     - the copy's V_SD 0.05 to 0.9 V
     - copy over reference current, and the reference's V_SG

Each operating point is set by its current: a DC loop drives the base or gate through a 1 GH choke until the
output current meets its target within 0.1 %, and the AC source enters through 1 F, so the loop is open at
the 100 MHz of the small-signal runs. The conductances and capacitances come from the admittances with one
terminal driven at a time. The MOS loops sense the source current, because a loop on the drain current has a
second solution where GIDL carries the current with the gate far below the source. V_dsat is the PSP's own
``vdss``. The VBIC's inner nodes cannot be read in ngspice, so r_b is rbx at the device's temperature plus
1/gx (the inner rbi/qb), and r_e is what remains of V_BE over I_E. A whole run takes about 7 s on six workers,
one ngspice thread each.

Checks of the tables
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 16 28 20

   * - Figure (one unit at 0.1 mA, hbt_typ, 27 C, V_CE 0.45 V unless named)
     - Table
     - Hand calculation or second simulation
     - Test in ``tests/test_devices.py``
   * - npn13G2 g_m
     - 3.293 mS
     - 3.425 mS from nf V_T / I_C + r_e + r_b / beta; I/V_T gives 3.866 mS
     - ``test_npn_transconductance_against_hand_value``
   * - npn13G2 r_e
     - 28.50 Ohm
     - 28.52 Ohm, re of the card
     - ``test_npn_resistances_against_model_card``
   * - npn13G2 r_b
     - 93.88 Ohm
     - 92.3 Ohm as rbx + rbi / qb (qb = 1.236); the card's rbx + rbi is 108 Ohm
     - ``test_npn_base_resistance_with_base_charge``
   * - npn13G2 C_pi, C_mu
     - 3.672, 2.020 fF
     - 3.727, 2.020 fF from the card's junction, overlap and transit-time terms
     - ``test_npn_capacitances_against_model_card``
   * - M3's gate, 30 units at 1.2 mA, source 0.45 V, drain 0.99 V, ss, -40 C
     - 1.045 V
     - the plan's table: about 1.06 V
     - ``test_m3_gate_voltage``
   * - The same at tt, 27 C
     - 0.951 V
     - the plan's table: about 0.97 V
     - ``test_m3_gate_voltage``
   * - M3 of 30 separate units at 1.2 mA, tt: V_GS, g_m, C_gs + C_gd
     - 0.4952 V, 20.28 mS, 352.7 fF
     - a direct ngspice run of the array: 0.4947 V, 20.23 mS, 352.4 fF
     - ``test_m3_array_against_table_ngspice``
   * - rppd segments and cmim squares of the design
     - within 0.3 %
     - the netlister's stated values
     - ``test_rppd_against_netlister``, ``test_cmim_against_netlister``

The model's base resistance falls with bias, as VBIC divides rbi by the base charge qb. Its reverse Early
voltage (ver = 5.3 V) puts q1 near 1.17 at an inner V_BE of 0.79 V, and high injection adds about 5 %, so r_b at
0.1 mA is 13 % under the card's sum. The tool uses the table's value. The table's r_e at hbt_bcs is 0.73 of the
typical one and its r_b 0.88, and a swapped bcs and wcs fails both tests.

Notes on the kit
----------------

- The kit turns the npn13G2's self-heating on (selft = 1). A unit's thermal resistance is about 11.3 kK/W, so
  it runs 5 K hot at 1 mA and 0.45 V, and the tables include that rise. Its thermal pole lies near 30 MHz, so
  at the 100 MHz of the admittance runs part of the electrothermal response still shows in y_cc: g_o turns
  negative in 36 rows and C_cs grows with current, from 1.3 fF at 0.01 mA (the junction) to 2.3 fF at 0.1 mA,
  7.0 fF at 0.3 mA and 33 fF at 1 mA (hbt_typ, 27 C, V_CE 0.45 V). Q1 and Q2 sit near 0.1 mA a unit, where about
  1 fF of the table's C_cs is thermal. g_o and C_cs are therefore not junction figures at higher currents.
- In a probe of one unit at 1 mA, a DC step in V_CE at fixed V_BE gave +153 uS of output conductance, while the
  AC admittance at 1 kHz gave -130 uS. The electrothermal term of ngspice's small-signal VBIC therefore seems
  to carry the wrong sign. It matters only below the thermal pole, far under the LNA's band.
- The npn13G2's thermal node starts undefined, and an operating point at 80 C and above meets a NaN and needs
  gmin stepping. The characterisation decks set ``.nodeset v(xq.t)=0``.
- The cap_bcs and cap_wcs corners scale only the area term of a cmim, not its edge term.
