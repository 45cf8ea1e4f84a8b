# Synthetic device for the fit tests, with the laws' own parameters

[grid]
low_v = -0.2
high_v = 2.0
step_v = 0.05

# Two widths at one length, enough for mu and I_dsat
[sizes]
widths_um = [1, 2]
length_um = 0.15
idsat_size_um = [2, 0.15]

# V_T(V_SB) = V_T0 + gamma (sqrt(phi + V_SB) - sqrt(phi)) at each drain
[body]
vt0_v = {lin = 0.70, sat = 0.60}
gamma = 0.35
phi_v = 0.75

# Alpha-power law, K per um of width
[alpha_power]
alpha = 1.3
k_per_um = 2.5e-4
vd0_v = 0.6
lambda_per_v = 0.2
vt_v = 0.65

# Terminal charges linear in V_GS and V_DS, per um of width
[charge]
cg_f_per_um = 1.2e-15
cgd_f_per_um = 0.25e-15
cd_f_per_um = 0.7e-15
cgso_f_per_um = 0.24e-15
cgdo_f_per_um = 0.24e-15

# The PMOS tables are the NMOS ones with the current scaled, so mu is this ratio exactly
[pmos]
current_ratio = 0.25

# Damage done to one table: a current field with a letter O for a zero, and rows cut off the end
[damage]
garbled_row = 1000
garbled_field = "3.1e-O5"
truncated_rows = 10
