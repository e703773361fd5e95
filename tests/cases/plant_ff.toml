# Plant parameters of the logic bench and the bring-up at ff (read by benches/logic.py; format below).
# These are stand-ins typed from the first loop's figures as the plan and the design review quote them, until the
# lead replaces them with the model bench's fits (same keys, same units). Where each number comes from:
#   bands: fout_low 5.9286 GHz, the README results table's least (taken as ff), and fout_high 6.6084 GHz at ff (worst);
#          Kvco 190-230 MHz/V over the bands (Woolatch architecture, Loop table: the first loop at ff),
#          taken linear in the band, band 0 the fastest; f0 at 0.60 V evenly spaced between those ends
#          (step 41.1 MHz, the plan's "about 55 MHz").
#   codes: Kd 1.16-4.58 ns/V over the codes at 0.60 V (the plan's Kd row for ff), linear in the code;
#          Kd at 0.45 and 0.75 V x0.83 and x0.91 of that (the middle code at tt: 1.37 / 1.65 / 1.50 ns/V, review R3);
#          line delay at 0.60 V = Kd / 0.70 /V: assumed (no figure quoted at ff); between tt's 0.66 and a faster corner's shorter line;
#          delay at 0.45 / 0.75 V from the delay at 0.60 V and the mean Kd over each half (trapezoid).
#   Icp/C_lf +25 % at ff (bias notes in doc/failures.md) with cap_cmim -10 %: 422 uA, 3.6 pF; divider latency 1.0 ns (the controller's default);
#   pump offset e_off: the first loop's settled error at ff, 24 ps; near window Tw 60 ps (the plan's Tw at tt); pump compliance 0.10-1.10 V.
# Format: scalars in SI units; per band and per code, arrays of 16 (index = band or code).
corner = "ff"
n = 32
icp_a = 0.000422
c_lf_f = 3.6e-12
t_div_s = 1.0e-9
e_off_s = 2.4e-11
tw_s = 60e-12
v_min = 0.10
v_max = 1.10
v0 = 0.60
k2_hz_per_v2 = 0.0

[band]
f0_mhz = [6573.90, 6532.78, 6491.66, 6450.54, 6409.42, 6368.30, 6327.18, 6286.06, 6244.94, 6203.82, 6162.70, 6121.58, 6080.46, 6039.34, 5998.22, 5957.10]
k1_mhz_per_v = [230.00, 227.33, 224.67, 222.00, 219.33, 216.67, 214.00, 211.33, 208.67, 206.00, 203.33, 200.67, 198.00, 195.33, 192.67, 190.00]

[code]
delay_lo_ns = [1.8164, 2.1734, 2.5304, 2.8874, 3.2444, 3.6014, 3.9584, 4.3154, 4.6724, 5.0294, 5.3864, 5.7434, 6.1004, 6.4574, 6.8145, 7.1715]
delay_mid_ns = [1.6571, 1.9829, 2.3086, 2.6343, 2.9600, 3.2857, 3.6114, 3.9371, 4.2629, 4.5886, 4.9143, 5.2400, 5.5657, 5.8914, 6.2171, 6.5429]
delay_hi_ns = [1.4910, 1.7840, 2.0771, 2.3701, 2.6632, 2.9562, 3.2493, 3.5423, 3.8354, 4.1285, 4.4215, 4.7146, 5.0076, 5.3007, 5.5937, 5.8868]
kd_lo_ns_per_v = [0.9628, 1.1520, 1.3413, 1.5305, 1.7198, 1.9090, 2.0982, 2.2875, 2.4767, 2.6660, 2.8552, 3.0444, 3.2337, 3.4229, 3.6122, 3.8014]
kd_mid_ns_per_v = [1.1600, 1.3880, 1.6160, 1.8440, 2.0720, 2.3000, 2.5280, 2.7560, 2.9840, 3.2120, 3.4400, 3.6680, 3.8960, 4.1240, 4.3520, 4.5800]
kd_hi_ns_per_v = [1.0556, 1.2631, 1.4706, 1.6780, 1.8855, 2.0930, 2.3005, 2.5080, 2.7154, 2.9229, 3.1304, 3.3379, 3.5454, 3.7528, 3.9603, 4.1678]
