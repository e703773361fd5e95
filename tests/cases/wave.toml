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

# Design review L8: cases that tell the band overlap's mutations apart (min and max swapped, no sort, the upper
# band's span in place of the lower's). Spans differ from band to band, and the bands come unsorted.
[[overlap]]
about = "unequal spans, unsorted: lower band 6.30-6.42 (120 MHz), upper 6.39-6.45 (60 MHz): 25 % of the lower span"
fmin = [6.39e9, 6.30e9]
fmax = [6.45e9, 6.42e9]
expect_pct = 25.0

[[overlap]]
about = "the same two bands in the other order"
fmin = [6.30e9, 6.39e9]
fmax = [6.42e9, 6.45e9]
expect_pct = 25.0

[[overlap]]
about = "four bands given high to low, spans 80/100/50/120 MHz, overlaps 20/10/30 MHz (25/10/60 %): least 10 %"
fmin = [6.37e9, 6.35e9, 6.26e9, 6.20e9]
fmax = [6.49e9, 6.40e9, 6.36e9, 6.28e9]
expect_pct = 10.0

# L8: pulse widths off 50 % duty, so that a rise/fall swap shows
[[pulse]]
about = "200 MHz, 30 % duty: high pulses of 1.5 ns"
f_hz = 200e6
duty = 0.30
expect_s = 1.5e-9

[[pulse]]
about = "100 MHz, 70 % duty: high pulses of 7 ns"
f_hz = 100e6
duty = 0.70
expect_s = 7.0e-9
