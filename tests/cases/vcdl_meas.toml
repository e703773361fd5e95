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
