# The known band, code and preset of the loop bench's checks (benches/loop.py check and sign: the wrong hand-over's and
# the swapped pump's own tests, run at tt only). Written by hand from the model bench at tt (bench run of this issue,
# `signoff sim signoff/woolatch.toml model --corner tt`): at 200 MHz the rule chose band 9 (searched 8, 12, 10, 9) and
# code 12 with u = 130, so the controller releases vctrl from the middle preset. The loop bench itself measures these
# in every run; the checks take them as given so that they need no measurement. Should the circuits move them, the
# check runs at a band and code the rule no longer picks: update this file from the model bench.
[tt]
band = 9
code = 12
preset_v = 0.60
# the band's slope at 200 MHz's lock point (the model bench's kvco_mhz_per_v_f200, 249.7): it carries the check's
# frequency from the preset to the held vctrl, some mV away
kvco_mhz_per_v = 250
