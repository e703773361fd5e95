# Synthetic signals with known answers for meas/wave.py (written for the project).

[[frequency]]
about = "6.4 GHz sine, 50 samples a cycle, uneven steps"
f_hz = 6.4e9
amplitude = 0.5
offset = 0.6
cycles = 40
samples_per_cycle = 50
jitter_steps = 0.3     # each step varied by up to 30 %, as an adaptive time step does
expect_rel = 1e-4

[[frequency]]
about = "200 MHz square with 20 ps edges"
f_hz = 200e6
amplitude = 0.6
offset = 0.6
cycles = 10
samples_per_cycle = 400
jitter_steps = 0.0
square = true
expect_rel = 1e-5

[[offset]]
about = "feedback edges 37 ps late against the reference"
f_hz = 200e6
delay_s = 37e-12
cycles = 8

[[offset]]
about = "feedback edges 120 ps early"
f_hz = 200e6
delay_s = -120e-12
cycles = 8

[[charge]]
about = "375 uA pulses of 150 ps up and 180 ps down each 5 ns cycle: net -30 ps of Icp"
icp = 375e-6
up_s = 150e-12
dn_s = 180e-12
period_s = 5e-9
cycles = 6
expect_ps = -30.0

[[overlap]]
about = "three bands, 100 MHz span, 70 MHz step: 30 % overlap"
fmin = [6.20e9, 6.27e9, 6.34e9]
fmax = [6.30e9, 6.37e9, 6.44e9]
expect_pct = 30.0

[[overlap]]
about = "a 10 MHz gap between two bands: -10 %"
fmin = [6.20e9, 6.31e9]
fmax = [6.30e9, 6.41e9]
expect_pct = -10.0
