# Plant parameters of the logic bench and the bring-up at ss (read by benches/logic.py; format below).
# These are stand-ins typed from the first loop's figures as the plan and the design review quote them, until the
# lead replaces them with the model bench's fits (same keys, same units). Where each number comes from:
#   bands: fout_low 6.1774 GHz at ss (README results table, worst) and fout_high 7.1957 GHz, that table's greatest (taken as ss);
#          Kvco 289-363 MHz/V over the bands (Woolatch architecture, Loop table: the first loop at ss),
#          taken linear in the band, band 0 the fastest; f0 at 0.60 V evenly spaced between those ends
#          (step 61.4 MHz, the plan's "about 55 MHz").
#   codes: Kd 0.66-2.72 ns/V over the codes at 0.60 V (the plan's Kd row for ss), linear in the code;
#          Kd at 0.45 and 0.75 V x0.83 and x0.91 of that (the middle code at tt: 1.37 / 1.65 / 1.50 ns/V, review R3);
#          line delay at 0.60 V = Kd / 0.53 /V: the top code's 2.72 ns/V on a 5.14 ns line at ss (design review L4, P3);
#          delay at 0.45 / 0.75 V from the delay at 0.60 V and the mean Kd over each half (trapezoid).
#   Icp/C_lf -19 % at ss (bias notes in doc/failures.md) with cap_cmim +10 %: 334 uA, 4.4 pF; divider latency 1.0 ns (the controller's default);
#   pump offset e_off: the first loop's settled error at ss, 28 ps; near window Tw 60 ps (the plan's Tw at tt); pump compliance 0.10-1.10 V.
# Format: scalars in SI units; per band and per code, arrays of 16 (index = band or code).
corner = "ss"
n = 32
icp_a = 0.000334
c_lf_f = 4.4e-12
t_div_s = 1.0e-9
e_off_s = 2.8e-11
tw_s = 60e-12
v_min = 0.10
v_max = 1.10
v0 = 0.60
k2_hz_per_v2 = 0.0

[band]
f0_mhz = [7141.25, 7079.88, 7018.52, 6957.15, 6895.78, 6834.42, 6773.05, 6711.68, 6650.32, 6588.95, 6527.58, 6466.22, 6404.85, 6343.48, 6282.12, 6220.75]
k1_mhz_per_v = [363.00, 358.07, 353.13, 348.20, 343.27, 338.33, 333.40, 328.47, 323.53, 318.60, 313.67, 308.73, 303.80, 298.87, 293.93, 289.00]

[code]
delay_lo_ns = [1.3359, 1.6138, 1.8918, 2.1698, 2.4477, 2.7257, 3.0037, 3.2816, 3.5596, 3.8376, 4.1156, 4.3935, 4.6715, 4.9495, 5.2274, 5.5054]
delay_mid_ns = [1.2453, 1.5044, 1.7635, 2.0226, 2.2818, 2.5409, 2.8000, 3.0591, 3.3182, 3.5774, 3.8365, 4.0956, 4.3547, 4.6138, 4.8730, 5.1321]
delay_hi_ns = [1.1507, 1.3902, 1.6296, 1.8691, 2.1085, 2.3480, 2.5874, 2.8269, 3.0663, 3.3058, 3.5452, 3.7846, 4.0241, 4.2635, 4.5030, 4.7424]
kd_lo_ns_per_v = [0.5478, 0.6618, 0.7758, 0.8898, 1.0037, 1.1177, 1.2317, 1.3457, 1.4597, 1.5737, 1.6877, 1.8017, 1.9156, 2.0296, 2.1436, 2.2576]
kd_mid_ns_per_v = [0.6600, 0.7973, 0.9347, 1.0720, 1.2093, 1.3467, 1.4840, 1.6213, 1.7587, 1.8960, 2.0333, 2.1707, 2.3080, 2.4453, 2.5827, 2.7200]
kd_hi_ns_per_v = [0.6006, 0.7256, 0.8505, 0.9755, 1.1005, 1.2255, 1.3504, 1.4754, 1.6004, 1.7254, 1.8503, 1.9753, 2.1003, 2.2253, 2.3502, 2.4752]
