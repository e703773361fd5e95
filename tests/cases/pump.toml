# Synthetic signals with known answers for the pump bench's measurements in meas/wave.py (written for the project).

[[pulse]]
about = "200 MHz pulses at 30 % duty, 20 ps edges: 1.5 ns wide, the first whole one rising at 2.0 ns"
f_hz = 200e6
duty = 0.3
delay_s = 2.0e-9
window_s = [1.0e-9, 7.0e-9]
expect_width_s = 1.5e-9
expect_rise_s = 2.0e-9

[[pulse]]
about = "the window opens inside a pulse: the first whole pulse is the next one, at 7.0 ns"
f_hz = 200e6
duty = 0.3
delay_s = 2.0e-9
window_s = [2.5e-9, 12.0e-9]
expect_width_s = 1.5e-9
expect_rise_s = 7.0e-9

[[mismatch]]
about = "up 2 % above down at 0.45 V, down 3 % above up at 0.75 V, 10 % at 0.85 V, 20 % at 0.30 V (outside both)"
v      = [0.30,  0.35,  0.45,  0.60,  0.75,  0.85]
i_up   = [110.0, 100.0, 101.0, 100.0, 98.5,  95.0]
i_dn   = [90.0,  100.0, 99.0,  100.0, 101.5, 105.0]
expect_narrow_pct = 3.0
expect_wide_pct = 10.0

[[mismatch]]
about = "the largest inside the window is up above down (4 %), the other sign smaller (1 %)"
v      = [0.35,  0.45,  0.60,  0.75,  0.85]
i_up   = [100.0, 99.5,  102.0, 100.0, 100.0]
i_dn   = [100.0, 100.5, 98.0,  100.0, 100.0]
expect_narrow_pct = 4.0
expect_wide_pct = 4.0

[[departure]]
about = "0.60 V with a 3 mV ripple and a 7 mV step held from 40 to 42 ns"
v_ref = 0.6
ripple_v = 3e-3
step_v = 7e-3
step_s = [40e-9, 42e-9]
t_end_s = 100e-9
expect_all_v = 10e-3          # ripple peak on top of the step (the ripple peaks at 40.25 ns, inside it)
window_before_step_s = [0.0, 39e-9]
expect_before_v = 3e-3

[[zero_charge]]
about = "down slope 400 uA, up slope 350 uA, +2 fC at zero offset: the zero at -5 ps on the down side"
i_dn = 400e-6
i_up = 350e-6
q0 = 2e-15
d_s = 20e-12
expect_s = -5e-12
expect_slope = 400e-6

[[zero_charge]]
about = "-1.75 fC at zero offset: the zero at +5 ps on the up side"
i_dn = 400e-6
i_up = 350e-6
q0 = -1.75e-15
d_s = 20e-12
expect_s = 5e-12
expect_slope = 350e-6

[[zero_charge]]
about = "+12 fC at zero offset: the zero at -30 ps, past the outer point, on the down slope"
i_dn = 400e-6
i_up = 350e-6
q0 = 12e-15
d_s = 20e-12
expect_s = -30e-12
expect_slope = 400e-6
