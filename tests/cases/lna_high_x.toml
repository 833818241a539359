# A test case of the design targets; see tests/test_sizing.py.
kit = "ihp-sg13g2"

[band]
low = 0.3e9   # Hz
high = 2.4e9  # Hz

[supply]
least = 1.14    # V
nominal = 1.2
most = 1.26

[load]
source = 50.0     # ohm
output = 100e-15  # F on each output
input = 150e-15   # F of pad and ESD at in

[budget]
current_ma = 6.0    # supply current and reference together
reference_ua = 50.0

# predicted, worst over the band at tt, slow_hot and fast_cold
[goals]
nf_db = 3.5
gain_db = 17.0
phase_error_deg = 5.0
imbalance_db = 1.0
# with 1 dB of room under the -10 dB row, as the NF and gain goals have, for what the wiring inputs leave out
# and for mismatch (the LNA design note, Gain search)
s11_db = -11.0

[choices]
q1_unit_ma = 0.1          # Q1's current a unit
q1_least_units = 12
q1_most_units = 40
q1_replica_units = 1
q2_units = 2
m4_share = 0.25           # I_4 / I_1
m4_unit_ma = 0.1
x_level = 0.25            # V, high enough that the npn13G2 base leaves its source too little room
outp_pole = 4.0e9         # Hz, R_L1 against the outp capacitance at the first step of the gain search
outp_wiring = 12e-15      # F, wiring and R_L1 at outp
outn_wiring = 24e-15      # F, wiring and R_L2 at outn, outside M3's array
m3_bus = 1.81e-15         # F a unit, outn to node M inside M3's array
in_wiring = 70e-15        # F, node X's wiring and R_b
m_wiring = 80e-15         # F, node M's wiring beside M3's drain bus
b1_wiring = 68e-15        # F, Q1's base and R_B1's end
b2_wiring = 56e-15        # F, Q2's base and R_B2's end
g4_wiring = 50e-15        # F, M4's gate and R_B4's end
r_b1_term = 0.08          # most F - 1 from R_B1 through C_1 at the low band edge, res and cap bcs
c_1_least = 2e-12         # F
r_b1_least = 20e3         # ohm
c_2 = 1e-12               # F, node M to Q2's base
c_4 = 1e-12               # F, node X to M4's gate
r_b2 = 10e3               # ohm, Q2's base feed
r_b4 = 10e3               # ohm, M4's gate feed
decoupler = 2e-12         # F, on each bias line
gate_decoupler = 4e-12    # F, on M3's gate
replica_bypass = 0.5e-12  # F across the Q1 replica's base resistor
node_m = 0.45             # V at the nominal supply
node_m_replica_share = 0.1  # V of node M's replica set by the replica current, the rest by the divider
