# Plant parameters of the logic bench and the bring-up at tt (read by benches/logic.py; format below).
# These are stand-ins typed from the first loop's figures as the plan and the design review quote them, until the
# lead replaces them with the model bench's fits (same keys, same units). Where each number comes from:
#   bands: fmin and fmax over 0.45-0.75 V at tt as the second review's case C1 row quotes them (6.0815 / 6.9301 GHz);
#          Kvco 236-289 MHz/V over the bands (Woolatch architecture, Loop table: the first loop at tt),
#          taken linear in the band, band 0 the fastest; f0 at 0.60 V evenly spaced between those ends
#          (step 51.3 MHz, the plan's "about 55 MHz").
#   codes: Kd 0.95-3.66 ns/V over the codes at 0.60 V (the plan's Kd row for tt), linear in the code;
#          Kd at 0.45 and 0.75 V x0.83 and x0.91 of that (the middle code at tt: 1.37 / 1.65 / 1.50 ns/V, review R3);
#          line delay at 0.60 V = Kd / 0.66 /V: the middle code's 1.65 ns/V on a 2.49 ns line (vcdl bench at tt, design review R3 row);
#          delay at 0.45 / 0.75 V from the delay at 0.60 V and the mean Kd over each half (trapezoid).
#   Icp 375 uA and C_lf 4.0 pF, the plan's first cut; divider latency 1.0 ns (the controller's default);
#   pump offset e_off: the first loop's settled error at tt, 23 ps; near window Tw 60 ps (the plan's Tw at tt); pump compliance 0.10-1.10 V.
# Format: scalars in SI units; per band and per code, arrays of 16 (index = band or code).
corner = "tt"
n = 32
icp_a = 0.000375
c_lf_f = 4e-12
t_div_s = 1.0e-9
e_off_s = 2.3e-11
tw_s = 60e-12
v_min = 0.10
v_max = 1.10
v0 = 0.60
k2_hz_per_v2 = 0.0

[band]
f0_mhz = [6886.75, 6835.43, 6784.10, 6732.78, 6681.46, 6630.13, 6578.81, 6527.49, 6476.16, 6424.84, 6373.52, 6322.19, 6270.87, 6219.55, 6168.22, 6116.90]
k1_mhz_per_v = [289.00, 285.47, 281.93, 278.40, 274.87, 271.33, 267.80, 264.27, 260.73, 257.20, 253.67, 250.13, 246.60, 243.07, 239.53, 236.00]

[code]
delay_lo_ns = [1.5698, 1.8683, 2.1668, 2.4654, 2.7639, 3.0625, 3.3610, 3.6595, 3.9581, 4.2566, 4.5551, 4.8537, 5.1522, 5.4507, 5.7493, 6.0478]
delay_mid_ns = [1.4394, 1.7131, 1.9869, 2.2606, 2.5343, 2.8081, 3.0818, 3.3556, 3.6293, 3.9030, 4.1768, 4.4505, 4.7242, 4.9980, 5.2717, 5.5455]
delay_hi_ns = [1.3033, 1.5512, 1.7990, 2.0469, 2.2947, 2.5426, 2.7904, 3.0383, 3.2862, 3.5340, 3.7819, 4.0297, 4.2776, 4.5254, 4.7733, 5.0212]
kd_lo_ns_per_v = [0.7885, 0.9385, 1.0884, 1.2384, 1.3883, 1.5383, 1.6882, 1.8382, 1.9881, 2.1381, 2.2880, 2.4380, 2.5879, 2.7379, 2.8878, 3.0378]
kd_mid_ns_per_v = [0.9500, 1.1307, 1.3113, 1.4920, 1.6727, 1.8533, 2.0340, 2.2147, 2.3953, 2.5760, 2.7567, 2.9373, 3.1180, 3.2987, 3.4793, 3.6600]
kd_hi_ns_per_v = [0.8645, 1.0289, 1.1933, 1.3577, 1.5221, 1.6865, 1.8509, 2.0153, 2.1798, 2.3442, 2.5086, 2.6730, 2.8374, 3.0018, 3.1662, 3.3306]
