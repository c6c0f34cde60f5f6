# Worked by hand from eqs. 9, 14, 20, 29 and 32 and the general first-order condition.
# sqrt(sigma*m) = 1.25 was picked so that 1 - 1/sqrt(sigma*m) = 0.2.

[coefficients]
k_mun = -0.005
k_munmun = 1.5e-5
k_vtn = -0.002
k_vtnvtn = -4.0e-6
k_mup = -0.005
k_mupmup = 2.0e-5
k_r = -0.0025
k_rr = -1.0e-6
beta_p_unit = 1.0e-6

# M1 unit at two currents: current, V_GS1, k_V, k_VV, gamma
[grid]
rows = [
    [1.0e-6, 0.50, -0.0045, 1.56e-5, 0.1],
    [4.0e-6, 0.60, -0.0045, 0.56e-5, 0.1],
]

[sizing]
i1_target = 4.0e-6
output_unit_current = 0.16e-6
m_target = 1.0

# k_V - k_R = -0.002 = 0.2*(k_mup + 2k_R), so sigma*m = 1.5625
# k_mm = 0.25/3.125*1e-4 + 0.2*(2e-5 - 2e-6) = 8e-6 + 3.6e-6
# residual k_VV - k_mm - k_RR = +5e-6 and -5e-6, so the root is midway in log current
# eq. 9 ratio = (-0.005 - 0.004)/(-0.005 - 0.005 - 0.004) = 9/14
# corrected eq. 16 = 1.5e-5 - 8e-6 + 0.009*(-0.0025 + 3.62e-5/(-0.014))
[expected]
k_m = -0.002
k_mm = 1.16e-5
sigma_m = 1.5625
unit_current = 2.0e-6
vgs1 = 0.55
strong_ratio = 0.642857
strong_residual = -3.8771e-5
m1_units = 2
i1 = 4.0e-6
m3_units = 25
m4_units = 16
sigma = 1.5625
m = 1.0
r3 = 25.0e3
r1 = 137.5e3
