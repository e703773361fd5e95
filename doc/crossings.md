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
| every crossing | pump, vcdl | see the next sections (issue 15) | - |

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

The divide-by-32 check (the osc bench's div32_bands_failing, design review D7) came after these runs and has not been
run at the crossings: "divider /2 in every run" above is the CML stage alone. At slow-cold the whole chain (cml_div2,
c2c and four tspc_div2 behind the tank, wired as in spice/pll.spice) fails to divide by 32 in the fastest bands at the
top of the pump's window: band 0 at 0.85 V fails, and band 8 from 0.80 V, the first tspc_div2 dropping edges (hand runs
of issue 32). Band 8 at vpre_hi, the band search's trial there, divides, and the search keeps band 8, so no row is
missed; but band 8 above 0.80 V, or a band forced with BAND_OVR, takes the tank past what the chain divides. It stands
in signoff/pending (div32-slow-cold).

## The pump bench at the crossings (issue 15)

Run: `make crossings CROSSING_BENCHES=pump`, one crossing after another, on the pump bench of commit 775aea1
(cells as on main since 08cbf59). Figures: `build/crossings/figures.txt` and each run's
`spec/pump/*/command.log`; verdicts are signoff's own lines in `build/crossings/NAME-pump.log`. The pump bench's
rows: pump_mismatch_narrow (at most 2 %), pump_mismatch_wide (at most 5 %), detector_min_pulse (at most 250 ps),
pump_clf (3.5-5.0 pF), hold_drift (at most 5 mV) and the locked static_phase_error_corners (at most 40 ps).

| crossing | --corner, --at | mismatch narrow % | mismatch wide % | min pulse ps | C_lf pF | hold drift mV | spe ps | rows |
|---|---|---|---|---|---|---|---|---|
| slow-cold | ss, temp=-40, vdd=1.14 | 0.047 | 0.153 | 224.45 | 4.614 | 0.0030 | 6.67 | the bench stopped (below); with its mend, 6 of 6 met |
| fast-hot low | ff, temp=125, vdd=1.14 | 0.530 | 2.861 | 152.90 | 3.798 | 0.0034 | 3.09 | 6 of 6 met |
| fast-hot high | ff, temp=125, vdd=1.26 | 0.391 | 1.534 | 132.81 | 3.784 | 0.0033 | 2.07 | 6 of 6 met |
| passives wcs | tt, passives=1 | 0.149 | 0.430 | 169.89 | 4.600 | 0.0013 | 3.72 | 6 of 6 met |
| passives bcs | tt, passives=-1 | 0.139 | 0.325 | 169.88 | 3.795 | 0.0021 | 4.55 | 6 of 6 met |

Beside its rows the bench printed:

| crossing | Icp DC uA | Icp incremental at 0.60 V uA | Tw ps | up/dn current skew ps | spe at 0.45 / 0.60 / 0.75 V ps | CPU-min |
|---|---|---|---|---|---|---|
| slow-cold (mended bench) | 362.0 | 439.8 | 79 | -35.66 | 3.83 / 5.45 / 6.67 | 1.06 |
| fast-hot low | 310.6 | 430.1 | 53 | -10.04 | -0.72 / -1.49 / -3.09 | 1.31 |
| fast-hot high | 325.9 | 448.0 | 47 | -9.15 | 1.32 / 0.05 / -2.07 | 1.35 |
| passives wcs | 369.3 | 462.0 | 61 | -13.90 | 3.72 / 3.63 / 2.78 | 1.41 |
| passives bcs | 306.1 | 387.5 | 61 | -13.73 | 4.55 / 3.65 / 2.16 | 1.38 |

What they show: every row is met at every crossing. The closest are detector_min_pulse at slow-cold (224.45 ps
against 250) and the wide mismatch at fast-hot 1.14 V (2.86 % against 5 %); the static phase error stays within
6.7 ps of zero (limit 40). C_lf follows the capacitor corner (4.60-4.61 pF at wcs, 3.78-3.80 pF at bcs), and the DC
Icp follows it through the switched-capacitor reference. The near window Tw is 47 ps at fast-hot 1.26 V, 2 ps over
the plan's 45 ps (design review R2). The up/dn current skew, which has no row, is -35.7 ps at slow-cold and about
-13.8 ps at the passives crossings against the plan's 10 ps; design review P2 lists it at the nominal corners.

**Slow-cold stopped the bench, not the pump.** At ss, -40 °C, 1.14 V the window deck's operating point failed
(ngspice gave up at the bias cell's pnp); signoff takes no figure from a bench that exits 1, so its six rows read
"not measured". Hand runs of that deck with `op` showed the cause: with hold low at DC and ref and fbd at 0 the
detector's flip-flops have no defined state; with hold high it converged. Mend (benches/pump.py, in this issue):
hold is high through the operating point and released 1 ns before the first reference edge, so the detector starts
cleared as after the controller's hold. Rerun with it: slow-cold, all six rows met (`signoff sim ... pump --corner ss
--at temp=-40 --at vdd=1.14 --samples 0`, 1.06 CPU-minutes), and passives wcs, every figure within 0.01 ps of the
run before the mend. The other three crossings were not rerun with the mend; CI runs the mended bench at tt, ss and ff.
No row was missed at these crossings, so no row with `at` was added.

## The vcdl bench at the crossings (issue 15)

Run: `make crossings CROSSING_BENCHES=vcdl` on the repaired line of this issue (every device of the DC part, the
fast chain, the stages and the output inverter four times in m from the same 50 uA ib_vcdl, RNF and RPF2 about
2.6 kohm; the bench's sweep step ceiling 25 ps), one crossing after another. Figures: `build/crossings/figures.txt`.

| crossing | corner, at | kd_sign (≥ 0.1 ns/V) | kd_flat (≤ 20 %) | kd_span (≥ 3.5) | pulse | one ring edge | share_min, codes 8-15 | line power | CPU-min |
|---|---|---|---|---|---|---|---|---|---|
| slow-cold | ss, -40 °C, 1.14 V | met 0.566 | **missed 46.9** | **missed 3.16** | met | met | 94.7 % | 1462 uW | 13.6 |
| fast-hot low | ff, 125 °C, 1.14 V | met 0.415 | **missed 29.2** | met 4.49 | met | met | 94.3 % | 1905 uW | 12.0 |
| fast-hot high | ff, 125 °C, 1.26 V | met 0.522 | **missed 24.2** | met 4.35 | met | met | 93.7 % | 2201 uW | 17.5 |
| passives wcs | tt, res and cap wcs | met 0.845 | met 14.8 | met 3.60 | met | met | 96.7 % | 1645 uW | 12.0 |
| passives bcs | tt, res and cap bcs | met 0.649 | met 15.4 | met 3.86 | met | met | 94.2 % | 1947 uW | 12.1 |

What the misses are: at slow-cold Kd at 0.45 V is about 0.43 of Kd at 0.60 V on every code (code 15: 1.72 / 4.07 /
3.92 ns/V at 0.45 / 0.60 / 0.75 V): the fast chain's V-to-I is near its knee at 0.45 V at -40 °C on ss transistors,
and kd_span, read at 0.60 V, falls to 3.16. At fast-hot Kd falls with vctrl on the low codes (code 0: 0.73 / 0.61 /
0.42 ns/V at 1.14 V): at 125 °C the fast chain saturates early towards 0.75 V. The line before this issue's repair
misses them as well (hand runs of the bench's sweep deck with the crossing's header, 25 ps ceiling: slow-cold code
15 at 42.8 %, fast-hot low code 0 at 25.7 %); the repair adds 3-4 points. The vcdl bench had never been run at the
crossings before. These three crossings are not mended in this issue: they stand in `signoff/pending`
(vcdl-crossings). The model bench was not run at the crossings, so the margin there is not known.
