# Device and circuit values assumed for recomputing the optimum local loop gain of Section III-B and Fig. 11
# of "A Wideband Inductorless LNA With Local Feedback and Noise Cancelling for Low-Power Low-Voltage
# Applications". Table I (the design values) is lost from our copy, so each value not stated in the text is
# assumed here with its reason. These values were written and committed before the optimisation was first
# run on them, and they are not adjusted afterwards.

# CONDITIONS FROM THE TEXT
supply = 1.0                 # V, Section III-B: "Under a 1-V supply voltage, a 6-mW power constraint"
power = 6e-3                 # W, the same sentence; the whole budget is the LNA's supply current
source_resistance = 50.0     # ohm, (6)
frequency = 4e9              # Hz, Fig. 11
gain_db = 19.0               # Abstract and Section V; with (9), R_L1 = 10^(19/20) R_s / 2 = 223 ohm at the chosen A_VM
chosen_local_loop_gain = 2.5 # Section III-B; only fixes the voltage across R_L1 (below), which then stays constant
cg_drain_source = 0.3        # V across M2, the drain-source voltage of the Section II-B example
gnd_bond_wires = 3           # Section V: three GND bond wires degenerate M1
vdd_bond_wires = 1           # Section V: one VDD bond wire degenerates M4

# OPERATING POINT
# One overdrive for all four transistors: (12) and (13) write g_m = 2 I / V_ov, and (12) takes A_VM as the current
# ratio (I_1 + I_4) / I_3, which assumes equal overdrives. 0.2 V is the overdrive of the Section II-B example.
overdrive = 0.2              # V
# gamma/alpha of every transistor: (11) merges the M1 and M4 terms assuming gamma_1/alpha_1 = gamma_4/alpha_4, and
# a value near 1 is the usual figure for short-channel MOSFETs of the 0.13 um class in saturation.
noise_ratio = 1.0

# RESISTOR VOLTAGES
# Each resistor keeps its voltage as A_VM moves, as (11) writes R = V_R / I_R under a constant supply. R_L1 keeps
# the voltage it has at the chosen A_VM with the 19 dB gain. R_b takes what the supply leaves below M2's drain-source
# voltage and R_L1's drop. R_L2 follows from the balance (8).

# 0.13 UM DEVICES (public figures of the process class)
gate_length = 0.13e-6                # m, every transistor at the minimum length of the process
oxide_capacitance = 12e-3            # F/m2, an electrical oxide thickness near 2.9 nm
nmos_current_factor = 300e-6         # A/V2, mu_n C_ox with an effective electron mobility near 250 cm2/Vs
pmos_current_factor = 100e-6         # A/V2, mu_p C_ox with an effective hole mobility near 85 cm2/Vs
overlap_capacitance = 0.3e-9         # F/m of gate width, gate-drain (and gate-source) overlap and fringe
junction_capacitance = 0.5e-9        # F/m of gate width, drain-bulk junction of a fingered, shared drain
# Widths follow the square law, W = 2 I L / (k' V_ov^2), and C_gs = 2/3 W L C_ox + W C_ov, C_gd = W C_ov,
# C_db = W C_j. The device at outp of (C14) is taken as the size of M2.

# PARASITICS
pad_capacitance = 200e-15            # F, C_esd+pad of (C11): a pad with ESD diodes (Section IV); the input pi network
                                     # of bond wire and external capacitor is not given, so it is left out
load_capacitance = 50e-15            # F at each output: the source-follower buffer's input (Section IV) and wiring
bond_wire_inductance = 1e-9          # H per wire, about 1 nH per mm of a wire near 1 mm long; parallel wires
                                     # without mutual coupling, so L_gnd = 1/3 nH and L_vdd = 1 nH, the ratio 3 of (C8)

# SEARCH
# With equal overdrives A_VM = 1 + 2n for the steering ratio n = I_4 / I_3 >= 0 of (4), so the search starts at 1.
search_low = 1.0
search_high = 6.0
search_step = 0.01
