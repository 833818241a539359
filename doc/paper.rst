The paper's equations and two checks
====================================

The sizing tool codes the equations of Wang, Zhang and Yu, "A Wideband Inductorless LNA With Local Feedback
and Noise Cancelling for Low-Power Low-Voltage Applications", in ``cauldron_lna.paper``, one function each,
named in whole words with the equation number in its docstring. Before the tool is trusted it recomputes two
results of the paper, which ``cauldron-lna paper`` prints and ``tests/test_paper.py`` holds.

Equations
---------

.. list-table::
   :header-rows: 1
   :widths: 22 40

   * - Equation
     - Function
   * - (6)
     - ``matching_transconductance``, ``input_resistance``
   * - (7), (9)
     - ``voltage_gain``, ``balanced_gain``
   * - (8), (A11)
     - ``balance_error`` (signed), and ``balanced_load`` and ``imbalance_db``, which call it
   * - (4), (12), (13)
     - ``local_loop_gain`` (with g_mb3 and g_ds3), ``local_loop_gain_from_steering``,
       ``local_loop_gain_from_currents``, ``local_loop_gain_from_matching``, ``common_gate_current``
   * - (5), (C12)
     - ``node_m_capacitance``, ``node_m_bandwidth``
   * - (A1), (C3)
     - ``loop_transmission``, ``loop_transmission_at``
   * - (A5), (A10), (A16), (A19)
     - ``cs_noise_transfer``, ``cg_noise_transfer``, ``cascode_noise_transfer``, ``signal_transfer``
   * - (10), (B5)
     - ``noise_terms``, ``noise_factor``; (3) as ``resistor_noise`` and ``resistor_noise_bound``
   * - (C1), (C2)
     - ``cg_noise_transfer_at``, ``cascode_noise_transfer_at``, and ``path_phase_difference`` from the two
       terms of (C1)
   * - (C4) to (C7), (C9)
     - ``source_impedance``, ``cascode_admittance``, ``degenerated_transconductances``
   * - (C10) to (C15)
     - ``phase_difference`` (corrected, a check only), ``node_x_bandwidth``, ``bond_wire_bandwidth``,
       ``outp_bandwidth``, ``outn_bandwidth``
   * - (14)
     - ``optimum_local_loop_gain``, a search over a fixed grid

Every balance goes through ``balance_error``: the loads it balances and the imbalance it predicts come from
the same lines, so a fault planted there moves both.

Our copy of the paper has three misprints in Appendix C, and the tool keeps the corrected forms:

- (C10) gives the load poles as + phi_L1 - phi_L2, where (C1) gives phi_L2 - phi_L1. The tool takes the
  phase from the complex (C1) and (C2). The corrected (C10) is kept only as a check, and
  ``test_corrected_c10_against_c1_at_2_4_ghz`` holds it to the phase of (C1) at 2.4 GHz with the plan's
  first cut (``tests/cases/first_cut.toml``): both give 21.2 degrees, while the printed signs miss by more
  than 20 degrees.
- (C15) repeats C_dbM3 where C_gdM3 is meant.
- (C14) names M5, which we leave out, so outp sees the device at outp instead.

A nodal solution of the same small-signal circuit (``nodal_output``) checks the appendix. (C1) equals it at
every frequency, with and without bond wires. (C2) equals it only without C_M: the nodal solution also carries
j w C_M / y_m3 Z_L2 on the outn side, the part of M3's noise current that C_M returns, which (C2) leaves out.
At 2.4 GHz with the first cut that changes the magnitude by more than 10 %. Both forms are tested, and the
optimum below is given with each.

The SG13G2 form of the noise factor
-----------------------------------

``cauldron_lna.noise`` gives F - 1 term by term for the LNA with Q1 an npn13G2 array, at any frequency, with
the source at 290 K and the devices at the corner's temperature. Q1's input network is solved node by node:
C_1 from X to the base pin, R_B1 to its decoupled replica, r_b, r_pi with C_pi and C_mu (Miller factor
1 + A_VM), and r_e. Its noise sources are R_B1, r_b, r_e, base and collector shot noise. Each reaches the
output through Q1's collector current into node M and through the current it pushes into node X by way of
C_1. G_CS is Q1's transconductance through the divider of C_1 plus g_m4, and the local loop gain counts
g_m3 + g_mb3 + g_ds3. With Q1 made ideal the form gives (10) exactly (``test_reduces_to_the_papers_noise_factor``).

The R_B1 term is held to a hand calculation at 0.3 GHz for 2 pF with 10 kOhm and for 1 pF with 5 kOhm
(``test_bias_resistor_through_c1_by_hand``): 0.121 and 0.901 with a Q1 of 16 table units at 0.1 mA and the
first cut's loop, against 0.10 and 0.68 in the review's estimate (finding 9). The rest of the network is held
at low frequency here, so node X's and node M's poles, the load poles and wiring are the predictor's work,
which is to be compared with ngspice in the agreement tests.

``test_first_cut_budget_against_the_plans_run`` sets the form to the conditions of the plan's schematic run
(tt, 0.3 GHz, Q1 at 1.56 mA, C_1 2 pF, R_B1 10 kOhm) with every device figure from the tables. It gives
G_CS = 52.0 mS and A_VM = 2.27.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term of F - 1 at tt, 0.3 GHz
     - This form
     - The plan's run
   * - Q1 collector shot noise
     - 0.214
     - 0.20
   * - Q1 r_b + r_e
     - 0.149
     - 0.20
   * - R_L1
     - 0.192
     - 0.20
   * - R_L2
     - 0.075
     - 0.08
   * - R_b
     - 0.052
     - 0.05
   * - M4
     - 0.035
     - 0.05
   * - Q1 base shot noise
     - 0.054
     - 0.05
   * - Q2 and M3
     - 0.000
     - 0.00
   * - R_B1 through C_1
     - 0.140
     - 0.14
   * - F - 1 (NF)
     - 0.909 (2.81 dB)
     - 0.98 (2.97 dB)

The form counts 25 % less for r_b + r_e than the run and 30 % less for M4, whose gamma/alpha is taken as 1
here. The cause of the first is not found yet, and the agreement tests against ngspice are to settle both.

The worked example of Section II-B
----------------------------------

With a 1.2 V supply, 0.2 V of overdrive, 0.3 V across each of the two stacked devices and 20 mS for matching,
``headroom.worked_example`` gives 2.00 mA in the CG stage, R_b + R_L1 of at most 300.0 Ohm, and F_res - 1 of at
least 0.667 by (3). The paper states 2 mA, 300 Ohm and 0.67 (``tests/fixtures/paper.toml``).

The optimum local loop gain
---------------------------

Section III-B finds the noise factor at 4 GHz least near A_VM = 2.5 (Fig. 11), with constant power and supply,
matched and balanced. Table I is lost from our copy, so the 0.13 um values were assumed, each with its reason,
in ``tests/cases/paper_0p13um.toml`` and committed (3e67f15) before the optimisation was first run. They have
not been changed since. The study takes:

- 1 V and 6 mW, A_VM = 1 + 2n by the current steering of (4) with equal overdrives of 0.2 V, I_2 from (13) and
  the rest of the current in M1;
- square-law widths at minimum length for the capacitances of (C11) and (C12), a 200 fF pad and 50 fF of
  buffer load at each output;
- R_L1's voltage from the 19 dB of the paper at the chosen A_VM, R_b taking the rest of the supply above
  M2's 0.3 V, R_L2 from (8);
- bond wires of 1 nH, three on ground and one on the supply, which gives the ratio 3 of (C8).

M2 and M3 reach the output through (C1) and (C2), and the source, the resistors, M1 and M4 through the nodal
solution of the same circuit, as the paper prints no complex form for those. The search runs from 1 to 6 in
steps of 0.01.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16

   * - Case (``cauldron-lna paper``, commit 3e67f15 values)
     - Optimum A_VM
     - NF at 4 GHz
   * - Phase terms of (C1) and (C2)
     - 2.11
     - 3.22 dB
   * - M3 from the nodal solution instead of (C2)
     - 2.12
     - 3.18 dB
   * - Without any capacitance or inductance
     - 6.00 (the top)
     - 1.35 dB

The optimum lies inside the band of 2.0 to 3.0 that ``test_optimum_local_loop_gain_near_2_5`` asks, 0.4 below
the paper's figure. The curve is flat near it: NF at A_VM = 2.5 is 0.03 dB above the least. With the phase terms
off the least noise factor runs to the top of the range, so the phase shift is what sets the optimum. The
rising terms are M2 (0.18 at A_VM = 2 to 0.30 at 4) and M1, whose share grows as node X's Miller capacitance
takes the source's signal.
