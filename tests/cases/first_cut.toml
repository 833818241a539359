# The plan's first cut at tt as the paper's small-signal circuit (SI units), for checks of the phase terms.
# G_CS of about 52 mS at A_VM near 2.5: Q1's 16 units give about 44 mS through the divider of C_1, M4 about 8 mS.
g_m1 = 44e-3
g_m4 = 8e-3
g_m3 = 18e-3        # with g_mb3 and g_ds3 about 15 % more, so A_VM near 2.5
g_m2 = 5.7e-3       # (6) at A_VM 2.5
R_s = 50.0
R_L1 = 280.0
R_L2 = 110.0
C_X = 300e-15       # 150 fF of pad, Q1's input through C_1 and M4's gate
C_M = 450e-15       # M3's C_gs at 300 um, Q1's C_cs and C_mu, M4's drain
C_out_p = 140e-15   # 100 fF load and about 40 fF of device and wiring
C_out_n = 200e-15   # 100 fF load and M3's drain
