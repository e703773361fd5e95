# Crossings

`make crossings` runs each block's shortest bench once at each crossing, outside CI (Woolatch architecture,
Benches and views; design review P1), through `signoff sim signoff/woolatch.toml BENCH --corner C --at ...
--samples 0 --out build/crossings/NAME-BENCH`, and gathers every printed figure in `build/crossings/figures.txt`.

| crossing | corner and conditions |
|---|---|
| slowcold | ss transistors (res, cap, hbt wcs), 1.14 V, -40 °C |
| fasthot_lo | ff transistors (res, cap, hbt bcs), 1.14 V, 125 °C |
| fasthot_hi | ff transistors (res, cap, hbt bcs), 1.26 V, 125 °C |
| passives_wcs | tt transistors, res and cap at wcs, 1.2 V, 27 °C |
| passives_bcs | tt transistors, res and cap at bcs, 1.2 V, 27 °C |

signoff's `--at` sets vdd, temperature and parameters only: a name other than vdd and temp becomes a `.param` in
the header, and the header's resistor and capacitor sections stay the corner's. So the passives go as the
parameter `passives` (`--at passives=1` for wcs, `--at passives=-1` for bcs; a word such as wcs would be written
as `.param passives=wcs`, which ngspice refuses), and `benches/spicerun.py` (`header()`) gives its decks a copy of
the header with the `res_` and `cap_` sections set to wcs or bcs. A run without the parameter includes signoff's
header unchanged.

## What was run

Only the osc bench was run, at every crossing, one crossing at a time (`make crossings CROSSING_BENCHES=osc
CROSSINGS="..."`), on the schematics and bench of commit 261f1b5 (the later commits change comments, documents,
tests and the condition of the tuning plot only): wire loads in, vvar from bias. The pump and vcdl benches belong to
other blocks that were being changed at the same time and were not run at any crossing here. The osc bench takes
about 17 CPU-minutes a crossing (7-13 minutes on three cores); `make crossings` with all three benches takes that
plus the pump's and the delay line's own times, five times over.

The rows' limits: fout_low ≤ 6.24 GHz, fout_high ≥ 6.56 GHz, band_overlap ≥ 10 %; the plan's margin (design
review L3, P1) asks for fmin ≤ 6.19 GHz and fmax ≥ 6.61 GHz, and aims at 30 % overlap (R6).

| crossing | bench | figures | met |
|---|---|---|---|
| slowcold | osc | fmin 6.1785 GHz, fmax 7.2028 GHz, overlap 23.6 %; Kvco 276-351 MHz/V (bands 0-15); pushing -879 MHz/V, vlock_shift 0.163 V; startup_gm_ratio 1.80; vco 2.92 mW; divider /2 in every run | rows met; fmin keeps 61.5 MHz (≥ 50); overlap under the 30 % aim; vlock_shift over 0.1 V (L5, pending); start-up under the plan's 3× |
| fasthot_hi | osc | fmin 5.9812 GHz, fmax 6.6839 GHz, overlap 26.2 %; Kvco 203-239 MHz/V; pushing -445 MHz/V, vlock_shift 0.128 V; startup_gm_ratio 4.38; vco 5.03 mW; divider /2 in every run | rows met; fmax keeps 124 MHz (≥ 50); overlap under the 30 % aim; vlock_shift over 0.1 V (L5, pending) |
| passives_wcs | osc | fmin 6.0280 GHz, fmax 6.9450 GHz, overlap 14.3 %; Kvco 236-266 MHz/V; pushing -480 MHz/V, vlock_shift 0.115 V; startup_gm_ratio 3.60; vco 3.70 mW; divider /2 in every run | rows met with their margins; overlap under the 30 % aim; vlock_shift over 0.1 V (L5, pending) |
| passives_bcs | osc | fmin 6.1603 GHz, fmax 6.9456 GHz, overlap 29.6 %; Kvco 237-283 MHz/V; pushing -847 MHz/V, vlock_shift 0.197 V; startup_gm_ratio 4.06; vco 4.04 mW; divider /2 in every run | rows met; fmin keeps 80 MHz (≥ 50); vlock_shift over 0.1 V (L5, pending) |
| fasthot_lo | osc | fmin 6.0374 GHz, fmax 6.7826 GHz, overlap 36.2 %; Kvco 246-296 MHz/V; pushing -780 MHz/V, vlock_shift 0.166 V; startup_gm_ratio 4.08; vco 4.09 mW; divider /2 in every run | rows met with their margins; vlock_shift over 0.1 V (L5, pending) |
| every crossing | pump, vcdl | not run | - |

For comparison, the three corners (`signoff sim signoff/woolatch.toml osc --corner C --samples 0`, same commit):

| corner | fmin (GHz) | fmax (GHz) | overlap (%) | Kvco, bands 0-15 (MHz/V) | pushing (MHz/V) | vlock_shift (V) | startup | vco (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.0900 | 6.9414 | 22.3 | 233-276 | -668 | 0.159 | 3.82 | 3.89 |
| ss | 6.1681 | 7.1959 | 28.0 | 298-366 | -729 | 0.127 | 2.51 | 3.02 |
| ff | 5.9638 | 6.6374 | 13.0 | 170-187 | -539 | 0.191 | 5.34 | 4.90 |

The frequency rises with temperature at ff: fast-hot at 1.26 V (6.6839 GHz) is not the bound of fout_high; the ff
corner itself (-40 °C, 1.26 V, passives at bcs) is, with 27 MHz over the 50 MHz margin. Slow-cold does bound
fout_low (6.1785 GHz against 6.1681 at ss), with 11.5 MHz over the margin. The passives move band 15 most (the
bank's MIM): 6.03 GHz with cap at wcs, 6.16 GHz at bcs, while band 0 (devices and wires) stays at 6.945 GHz. No row was missed at these crossings,
so no row with `at` was added to signoff/woolatch.toml.
