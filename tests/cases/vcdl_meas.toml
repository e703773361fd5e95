# Synthetic signals with known answers for meas/vcdl_meas.py (written for the project).

[[delay]]
about = "second of two 200 MHz pulses delayed 3.37 ns, 30 % duty, power-up edge on the output"
period_s = 5e-9
duty = 0.3
pulses = 2
delay_s = 3.37e-9
index = 1
powerup_edge = true

[[delay]]
about = "first of three pulses delayed 0.81 ns, 50 % duty"
period_s = 5e-9
duty = 0.5
pulses = 3
delay_s = 0.81e-9
index = 0
powerup_edge = false

[[kd]]
about = "delay falls 0.16 ns over +-25 mV"
d_low = 4.08e-9
d_high = 3.92e-9
dv = 0.025
expect = 3.2e-9

[[kd]]
about = "reversed: delay rises 0.06 ns, negative gain"
d_low = 2.00e-9
d_high = 2.06e-9
dv = 0.025
expect = -1.2e-9

[[flat]]
about = "unequal values in increasing order"
values = [2.0, 2.5, 3.5]
expect = 31.25

[[flat]]
about = "the same values unsorted"
values = [3.5, 2.0, 2.5]
expect = 31.25

[[ring]]
about = "ring of 7.31 ns through a divide-by-16 prescaler starting in an odd state"
period_s = 7.31e-9
ratio = 8
cycles = 40
phase = 0.37
t_start = 20e-9

[[ring]]
about = "ring of 2.9 ns, prescaler started at phase 0.85"
period_s = 2.9e-9
ratio = 8
cycles = 60
phase = 0.85
t_start = 10e-9

# Share of a vctrl step on the next edge: the stepped copy's delays are the reference's until the trigger edge k,
# then fall by share * change on edge k+1 and approach the full change geometrically (ratio r a period).
[[share]]
about = "code 15 at ss: 4.6 ns line, 54 % on the next edge, 25 ps settled change"
period_s = 5e-9
delay_s = 4.6e-9
change_s = -25e-12
share = 0.54
ratio = 0.2
k = 3
settle = 5

[[share]]
about = "code 8 at tt: 2.2 ns line, 95 % on the next edge, 26 ps settled change"
period_s = 5e-9
delay_s = 2.2e-9
change_s = -26e-12
share = 0.95
ratio = 0.05
k = 2
settle = 4

[[share]]
about = "a line longer than the period: 5.4 ns, 40 %, step triggered 30 ps after the edge"
period_s = 5e-9
delay_s = 5.4e-9
change_s = -18e-12
share = 0.40
ratio = 0.1
k = 4
settle = 6
trigger_after_s = 30e-12

# Kd_eff over the codes from trim counts (meas/vcdl_meas.py code_steps). Counts per code j: c_mid = mid0 + dmid j
# (+ jump from jump_code on), d = d0 + dd j (less dip at dip_code), c_lo = c_mid + d, c_hi = c_mid - d; E from the
# rule's arithmetic in floating point (the test's e_float), at u = 0, 128, 256 and kv = 1 (a flat band) and kv_max.
[[steps]]
about = "Kd rising by 8 counts a code, counts rising 100 a code: every step rises"
d0 = 40
dd = 8
mid0 = 3000
dmid = 100
kv_max = 22016
falls = 0

[[steps]]
about = "the same with kv = 1 alone: the least step is the top one, 8 of 160 counts"
d0 = 40
dd = 8
mid0 = 3000
dmid = 100
flat_only = true
falls = 0
step_min = 0.05
worst_code = 14

[[steps]]
about = "code 9's Kd 16 counts low: it falls from code 8 at every u and both kv ends"
d0 = 40
dd = 8
mid0 = 3000
dmid = 100
dip_code = 9
dip = 16
kv_max = 22016
falls = 6

[[steps]]
about = "code 15's count 2000 higher (a long delay): E falls at the steepest band only, at every u"
d0 = 40
dd = 8
mid0 = 3000
dmid = 100
jump_code = 15
jump = 2000
kv_max = 22016
falls = 3

[[steps]]
about = "every code the same: no step rises (15 steps, 3 u, 2 kv)"
d0 = 40
dd = 0
mid0 = 3000
dmid = 0
kv_max = 22016
falls = 90
step_min = 0.0
