# pll_ctrl: registers, sequence and arithmetic

The controller of Woolatch (Woolatch architecture, Logic), in `rtl/`, top `pll_ctrl`. clk = fref/2 = 100 MHz;
asynchronous active-low reset `rst_n` into the safe outputs (hold = 1, ring = 0, pd = 1, locked = 0, lol = 0,
vsel = 01, b = t = 0). The rule it applies is also `model/rule.py`, in the same integer arithmetic. The detector's
near comes in at the port `near_in` (asynchronous): `near` is a common C++ word, which Verilator's -Wall reports
(SYMRSVDWORD) and its C++ model renames (`__SYM__near`). The Woolatch architecture's pin lists keep the name near for
the detector's pin and the top level's; only the controller's port is renamed.

| file | what |
|---|---|
| `pll_ctrl.sv` | top: wiring; a stopped clk forces hold = 1, locked = 0, lol = 1 from the fb domain |
| `pll_fb_dom.sv` | fb_cnt domain: 4-bit Gray counter of fb_cnt edges; watchdog on the clk domain's heartbeat |
| `pll_sync.sv` | two-flop synchronisers (Gray count, near_in, clk_dead); edges per clk cycle; fb_cnt watchdog; heartbeat |
| `pll_meas.sv` | one count (trim or band); dropped, with no result, on RESTART or RUN = 0 |
| `pll_seq.sv` | the state machine, the band search, and the counting of each trial code the trim asks for |
| `pll_code.sv` | the trim: its setup from the band's counts, each trial code's arithmetic, the search by successive approximation and its decision; it keeps the chosen code's three counts |
| `pll_regs.sv` | APB3 slave and the registers |

Version 2 of the controller (ID 0x5702): the trim by successive approximation after the band search (design review
D9, K10). Version 1 counted all 16 codes' rings at the three presets before the band search, into a table of 48
counts (`pll_kd_table.sv`, registers KD_INDEX and KD_TABLE), and chose the code from it in a state CODE; the table,
its registers and CODE are gone, and the chosen code's three counts are registers of their own.

## APB3 and the register map

16-bit registers at word addresses (`paddr[1:0]` = 0), no wait states (`pready` = 1). A reserved or unaligned
address answers `pslverr` = 1 in the access phase and reads 0; a write there changes nothing. Writes to read-only
fields are ignored. W1C: write 1 to clear; a new event in the same cycle wins.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x0003 | [0] RUN (0: RESET state, pd = 1); [1] AUTO (search again after loss of lock: band search and trim); [2] BAND_OVR (use BAND[11:8], no band search); [3] TRIM_OVR (use TRIM[11:8], no trim search: below); [4] RESTART (write 1: start again from BIAS; reads 0). RESTART and RUN = 0 abort any count or trim calculation in progress (below) |
| 0x04 | STATUS | RO / W1C | 0x0000 | [3:0] STATE (below); [4] LOCKED; [5] LOL (W1C); [6] DONE (calibration finished); [7] ERR; [10:8] ERR_CAUSE (below); [11] NEAR_BAND (the search ended on a band that does not bracket the target); [12] WD_CLK (W1C: clk was seen stopped); [13] WD_FB (W1C: fb_cnt was seen stopped where it must run: during a count, or in ACQUIRE and LOCKED with hold = 0) |
| 0x08 | BAND | RO / RW | 0x0000 | [3:0] band found (the band in use); [11:8] BAND_OVR_VAL (RW) |
| 0x0C | TRIM | RO / RW | 0x0000 | [3:0] code chosen (the code in use); [4] KD_POS: that code's Kd_eff > 0 by the rule's arithmetic (E > 0); [5] ABOVE: its zeta at or above the target (5 G E^2 >= the target, below); [11:8] TRIM_OVR_VAL (RW). KD_POS and ABOVE are 0 for an override code that was not evaluated (after a setup error, below); after a search KD_POS is always 1 |
| 0x10 | - | reserved | - | (KD_INDEX in version 1) |
| 0x14 | - | reserved | - | (KD_TABLE in version 1) |
| 0x18 | KVCO_COUNT | RO | 0x0000 | n_hi - n_lo of the band found (the secant; the trim takes the slope at the lock voltage, below) |
| 0x1C | BAND_NLO | RO | 0x0000 | n_lo: fb_cnt edges of the band found at vpre_lo |
| 0x20 | BAND_NHI | RO | 0x0000 | n_hi: the same at vpre_hi |
| 0x24 | LOCK_CFG | RW | 0xC880 | [7:0] LOCK_N (128; 0 is taken as 1); [11:8] LOL_N (8; 0 as 1); [15:12] K_LOCK (12; clamped to 6..15) |
| 0x28 | CAL_CFG | RW | 0x41F8 | [3:0] K_TRIM (8; clamped to 4..10); [7:4] K_BAND (15; clamped to 8..15); [11:8] LOCK_TOL (1); [15:12] WAIT in 16 clk cycles (4: 64 cycles; 0 as 1) |
| 0x2C | LOOP_CFG | RW | 0x33AA | [7:0] G_Q8 = g x 256, g = Icp Tref / C, Icp the pump's incremental gain, C the pump's C_lf with the varactors' load (170: 0.664 V, the model bench's mean on the drawn block's extraction); [15:8] TDIV_Q8 = divider latency x fref x 256 (51: 0.199 Tref, 1.0 ns at 200 MHz) |
| 0x30 | ZETA_CFG | RW | 0x009A | [9:0] ZETA2_Q8 = target zeta^2 x 256 (154: zeta 0.776) |
| 0x34 | TIME_CFG | RW | 0x1040 | [7:0] BIAS_WAIT in 16 clk cycles (64: 1024 cycles, 10.24 us; 0 is taken as 1: 16 cycles); [15:8] ACQ_TIMEOUT in 256 clk cycles (16: 4096 cycles, 41 us; 0 as 1: 256 cycles). A 0 written reads back as 1 |
| 0x38 | LOCK_TIME | RO | 0x0000 | clk cycles from the end of the calibration's last count (the last trial code's count at vpre_hi) to LOCKED: that code's evaluation and the decision, ACQUIRE's WAIT and the acquisition. It does not hold the band search or the trim's counts before it (below). Without AUTO an acquisition after a loss of lock has no calibration, and it counts from the start of that acquisition (saturates at 0xFFFF) |
| 0x3C | ID | RO | 0x5702 | Woolatch controller, version 2 |
| 0x40 | ULOCK | RO | 0x0000 | [8:0] u: expected lock voltage, 0..256 over 0.45..0.75 V, of the last trim whose setup succeeded (taken when the trim ends in ACQUIRE; 0 until the first; a trim aborted by RESTART, or ended in ERROR, leaves it) |
| 0x44 | BAND_NMID | RO | 0x0000 | n_mid: fb_cnt edges of the band found at vpre_mid (counted once more after the search) |
| 0x48 | TRIM_CLO | RO | 0x0000 | the trim count of the code chosen (TRIM[3:0]) at vpre_lo (written, with TRIM's code, KD_POS and ABOVE, when a trim chooses a code; a trim that ends in ERROR leaves them) |
| 0x4C | TRIM_CMID | RO | 0x0000 | the same at vpre_mid |
| 0x50 | TRIM_CHI | RO | 0x0000 | the same at vpre_hi |
| other | reserved | - | - | pslverr = 1, reads 0 |

STATE: 0 RESET, 1 BIAS, 2 TRIM, 3 BAND, 5 ACQUIRE, 6 LOCKED, 7 ERROR (4 is not used: it was CODE in version 1; the
other states keep their numbers). The order is RESET, BIAS, BAND, TRIM, ACQUIRE, LOCKED.
ERR_CAUSE: 1 no band brackets the target or is near it; 2 a zero count (fb_cnt stopped during calibration), or the
band found saturated (0xFFFF) at vpre_mid; 3 no trim code can be chosen: neither of the search's two candidates has
Kd_eff > 0, or the band's count does not rise from n_lo through n_mid to n_hi, or its slope at the lock voltage is
not positive (the trim's setup); 4 a trim count saturated (0xFFFF); 5 fb_cnt stopped after calibration, without
AUTO; 6 clk stopped after calibration, without AUTO; 7 no lock (an acquisition timed out twice in a row with AUTO, or
once without).

## Sequence and its timings (reset values)

| state | outputs | what happens | time |
|---|---|---|---|
| RESET | pd = 1, hold = 1 | while CTRL.RUN = 0; otherwise one cycle | - |
| BIAS | pd = 0, hold = 1, vsel = mid | waits BIAS_WAIT | 1024 cycles (10.24 us) |
| BAND | ring = 0, hold = 1, vsel = lo / hi, then mid | the band search below; each count after WAIT cycles, over 2^K_BAND cycles | 11 counts of 32 832 cycles: 3.6 ms |
| TRIM | b = the band found, hold = 1; ring = 0 during the setup and for 8 cycles at each code change, else 1; t = the trial code; vsel = lo, mid, hi | the trim below: pll_code's setup from the band's three counts; then for each trial code it asks for: ring = 0 for 8 cycles with the new code (the line's input held static, second review case 3), ring = 1; at vpre_lo, vpre_mid, vpre_hi: WAIT cycles (64: 640 ns, longer than the ring's 15-19 ns start timer, the slowest line and the preset's settling through the hold switch), then clk cycles from one prescaled ring edge until 2^K_TRIM more (design review R4); then pll_code evaluates the code and asks for the next or decides | setup 25 cycles (at most 36); four or five trial codes, each 3 counts of 1200-3900 cycles and 22 cycles of arithmetic: 230-350 us on the logic bench's plants (version 1 counted all 16 codes, 48 counts: about 1.4 ms at tt) |
| ACQUIRE | b, t, vsel = the preset nearest u (u < 64: lo, u > 192: hi, else mid; mid when u is not known) | hold = 1 for WAIT cycles, then hold = 0; near (two-flop synchronised) on LOCK_N cycles in a row: LOCKED. ACQ_TIMEOUT cycles without: lol, and with AUTO one more band search and trim (a second timeout in a row: ERROR) | ACQUIRE begins 25 clk edges after the edge that takes the last trial code's count at vpre_hi (that code's evaluation, 23, the decision and the sequencer's step), the preset reaches the pins one edge later and hold = 0 WAIT + 2 edges after ACQUIRE begins (91 edges after the last count). LOCK_TIME 234-252 cycles (2.3-2.5 us) in the logic bench's cases that lock from a calibration (`make logic` on this change): the 25, WAIT, LOCK_N and the acquisition |
| LOCKED | locked = 1, hold = 0 | near missing on LOL_N cycles in a row, or a window of 2^K_LOCK cycles whose fb_cnt count differs from 2^(K_LOCK-3) by more than LOCK_TOL: lol; with AUTO the band is searched again and then the trim (the band may change, and the code depends on it), without it ACQUIRE again (LOCK_TIME counts from there) | window 40.96 us |
| ERROR | hold = 1, ring = 0, ERR = 1 | until CTRL.RESTART (BIAS again, ERR and ERR_CAUSE cleared) or CTRL.RUN = 0 (RESET; ERR and ERR_CAUSE are cleared when RUN = 1 starts BIAS) | - |

The loop cannot start before the code is chosen, so the calibration (band search and trim, about 3.9 ms) is spent
with the loop held, and LOCK_TIME counts from the end of the calibration's last count. In version 1 it counted from
the end of the band search, through CODE's 332 cycles; the trim's counts came before the band search there. This
register now counts from the trim's last count, after the band search and the trim's 230-350 us of counts. With the
trim after the band search, the specification's lock_time row ("lock within 10 us of the end of band search") is not
met (signoff/pending, lock-time-start).

RESTART (with RUN = 1; with RUN = 0 the controller stays in RESET), or RUN = 0, in any state (design review K9): in
the cycle the sequencer obeys it (BIAS, or RESET), the count in progress in `pll_meas` and the trim's work in
`pll_code` (its setup, a trial's evaluation, or its wait for a trial's counts) are cancelled: both go idle with no
done and no result, and no count is taken in that cycle, so the next calibration's counts are all its own; a new
start of `pll_code` clears its search. BAND, TRIM (with KD_POS and ABOVE), TRIM_CLO/CMID/CHI, BAND_NLO/NMID/NHI,
KVCO_COUNT and ULOCK hold what was last written (by the aborted calibration too, if it got that far) until the new
one writes them.

In ACQUIRE and LOCKED, fb_cnt stopped (64 clk cycles without an edge) or clk stopped (seen by the fb domain)
set lol, and then AUTO searches again (a band search on a stopped fb_cnt ends in ERROR, cause 2, hold = 1) or,
without AUTO, ERROR (cause 5 or 6). While clk is stopped the clk domain cannot act: the fb domain's flag clk_dead
forces hold = 1, locked = 0 and lol = 1 at the pins, asynchronously (design review R9).

### Clock domains
- fb_cnt domain: a 4-bit counter of fb_cnt rising edges, registered as Gray code (one bit changes an edge); its reset
  is asserted with rst_n and released through two fb_cnt flip-flops.
- clk domain: the Gray count through two flip-flops, back to binary; the difference from the last cycle is the
  edges of that cycle (fb_cnt runs at 5-20 MHz against clk at 100 MHz, so at most one).
- Watchdog on fb_cnt (clk domain): 64 cycles (640 ns) without an edge; fb_cnt's period is 50-200 ns. Its flag is 1
  whenever fb_cnt has been still that long, also where fb_cnt stops on purpose (pd = 1 in RESET, ring = 0 during the
  trim's setup and between trial codes). It is armed only where fb_cnt must run (design review K12): while
  `pll_meas` counts (a trim count waiting for its first edge or running, a band count running) and in ACQUIRE and
  LOCKED once hold = 0; WD_FB is set only while it is armed, so RUN = 0 and a start from it leave WD_FB clear.
- Watchdog on clk (fb domain): the clk domain's heartbeat toggles every 32 cycles (320 ns); sampled at fb_cnt
  (50-200 ns) it changes within 8 samples; 15 fb_cnt edges without a change set clk_dead (about 1.2 us at lock).
- near: two flip-flops; it must be seen on LOCK_N cycles in a row to lock and missing on LOL_N cycles in a row to
  lose lock.

## Counts

- Trim: c = clk cycles over 2^K_TRIM prescaled ring periods = 2^K_TRIM x 16 x Tring x fref/2 = 2^(K_TRIM+4) x line
  delay x fref (Tring = 2 x line delay). One count over a half span (0.15 V) is 1 / (2^(K_TRIM+4) x 0.15 V x fref)
  of Kd: 0.0081 ns/V at 200 MHz.
- Band: n = fb_cnt edges over 2^K_BAND clk cycles = fout x 2^K_BAND / (256 fref); at lock (fout = 32 fref) the
  target T = 2^(K_BAND-3) = 4096 whatever fref is. One count is 1/4096 of the frequency (1.6 MHz).

## Band search (design review R6, second review case 1)

Band 0 is the fastest. Every band is counted at vpre_lo, then at vpre_hi.
1. Successive approximation on the four band bits, MSB first: a trial band t = b | bit is kept (b = t) while
   n_lo + n_hi >= 2T (its centre is still at or above the target, so a slower band may still reach it).
2. The last two bands are b and b + 1 (b alone when b = 15); the one that the last trial did not count is counted.
3. Of that pair, those whose counts bracket the target (n_lo <= T <= n_hi); of two, the one whose centre is nearer
   (|n_lo + n_hi - 2T|; ties to the lower band). If neither brackets, the band nearer the target (distance from T
   to [n_lo, n_hi]; ties to the lower band) is kept, with NEAR_BAND, when the target lies within a third of its
   preset span beyond it (3 x distance <= n_hi - n_lo: the lock voltage within 0.35-0.85 V); otherwise ERROR.
4. The band kept (bracketing or NEAR_BAND) is counted once more, at vpre_mid (BAND_NMID): the trim takes the lock
   voltage and Kvco from the band's curve through the three counts, not from the secant (design review K6).
A zero count ends the search in ERROR, and so does a saturated count at vpre_mid. With BAND_OVR the override band
alone is counted, judged by step 3 and counted at vpre_mid (`rule.band_search` with its `override`).

## Trim (design review R5, C2, L4, K6, D9, K10)

Relative units: kd_rel = Kd x fref (1/V); kv_rel = Kvco / (N fref) = dn(u) / (T x 0.30 V), dn(u) the band's slope
at the expected lock voltage in counts per 0.30 V (n_hi - n_lo on a straight band);
g = Icp Tref / C_lf (V); tau x fref = (line delay + divider latency) x fref;
kd_eff_rel = kd_rel - (tau fref) kv_rel; zeta = (kd_eff_rel / 2) sqrt(g / kv_rel).

### Setup and one code's arithmetic

The band's curve is not straight, so the lock voltage and the slope there are taken from its two halves (n_lo to
n_mid, n_mid to n_hi), not from the secant over the presets. In integers (K = K_TRIM, KB = K_BAND), as `pll_code.sv`
and `rule.trim_setup` and `rule.code_eval` do it:

| step | integer | meaning |
|---|---|---|
| band halves (setup) | m1 = n_mid - n_lo, m2 = n_hi - n_mid; either <= 0: no code (ERR_CAUSE 3) | the band's count must rise across the presets |
| lock position (setup) | T <= n_mid: u = floor(128 (T - n_lo) / m1), clamped to 0..128; else u = 128 + floor(128 (T - n_mid) / m2), clamped to 128..256 (7-step restoring division) | v_lock = 0.45 + 0.30 u / 256 V, on the line through the two counts of the half that holds T |
| Kvco at u (setup) | KV = 256 dn1 + (dn2 - dn1)(2u - 128), dn1 = 2 m1, dn2 = 2 m2; KV <= 0: no code (ERR_CAUSE 3) | 256 dn(u): each half's slope (counts per 0.30 V) at its centre, 0.525 and 0.675 V, taken linearly to v_lock as for Kd; exact on a quadratic curve |
| target (setup) | rhs = (3 ZETA2_Q8 KV) << (2K+18-KB) | 5 G E^2 = rhs where zeta^2 = ZETA2_Q8 / 256 |
| trim halves | d1 = c_lo - c_mid, d2 = c_mid - c_hi | one code's counts over 0.45-0.60 V and 0.60-0.75 V |
| line at u | cl = 128 c_lo - d1 u (u <= 128), else 128 c_mid - d2 (u - 128) | 128 x the ring count at v_lock |
| Kd at u | S = 256 d1 + (d2 - d1)(2u - 128) | the slope of the half spans, d1 at 0.525 V and d2 at 0.675 V, taken linearly to v_lock: S = kd_rel x 2.4 x 2^(K+8) |
| latency | L = (cl >> 3) + (TDIV_Q8 << K) | tau x fref x 2^(K+8) (16 x count = 2^(K+8) x line delay x fref) |
| Kd_eff | E = S - ((L KV) >> (KB + 2)), held in 24 bits signed | kd_eff_rel x 2.4 x 2^(K+8), since kv_rel x 2.4 = 8 dn(u) / T = KV / 2^(KB+2) |
| zeta^2 | 5 G E^2 / (3 KV 2^(2K+26-KB)) | from zeta^2 = kd_eff_rel^2 g / (4 kv_rel), G = G_Q8 |
| metric | \|5 G E^2 - rhs\|, for a code with E > 0 (a candidate) | zeta^2's distance from ZETA2_Q8 / 256: squares compared, no root |
| above | E > 0 and 5 G E^2 >= rhs | zeta at or above the target; a code with E <= 0 (no proportional gain) is below |

On a straight band with n_mid = (n_lo + n_hi) / 2, u is floor(256 (T - n_lo) / (n_hi - n_lo)) and KV = 256 (n_hi -
n_lo): the secant rule's, bit for bit (tests/test_rule.py checks it).

### The search by successive approximation

On the band found, from b = 0 (`rule.trim_search`):
1. Four trials on the code bits, MSB first: the trial code b | bit is counted at the three presets and evaluated.
   Above clears the bit (b unchanged) and makes the trial the upper candidate; not above keeps it (b = trial) and
   makes it the lower candidate.
2. The pair is b and b + 1: b + 1 is always the last cleared trial and b the last kept one. If no bit was kept
   (b = 0), code 0 is counted and evaluated as a fifth trial and is the lower candidate whatever its answer; if every
   bit was kept (b = 15), there is no upper candidate.
3. Of the candidates with E > 0, the smaller metric, ties to the lower code; none: ERROR, ERR_CAUSE 3.
A zero or saturated trim count ends the trim at once in ERROR (cause 2 or 4), and a setup error ends it before any
code is counted (cause 3). So four or five codes are counted, not sixteen, and no table of counts is kept.

Where zeta rises with the code (and the codes with E <= 0, if any, lie below those with E > 0), the pair straddles the
target and the search's code is the exhaustive rule's, the code of least metric among all 16 (`rule.choose_code`,
kept as the reference). tests/test_trim_search.py holds the two equal on the ring periods and band curves recorded
in tests/cases/plant_{tt,ss,ff}.toml at 195, 200 and 205 MHz (and with other K_TRIM and ZETA2_Q8), where zeta rises
strictly with the code at every case (its smallest step 0.004, at ff and 200 MHz between codes 3 and 4); the search
counts codes 8, 12, 14, 13 at tt and ss and 8, 12, 10, 11 at ff.

With TRIM_OVR there is no search: the override code alone is counted, evaluated (when the setup succeeded), and
taken whatever its E (KD_POS shows whether it has proportional gain); its counts are in TRIM_CLO/CMID/CHI and u in
ULOCK for the preset. A setup error is then no ERROR: the override code is counted but not evaluated (KD_POS = ABOVE
= 0), ULOCK keeps its value, and ACQUIRE takes the middle preset.

### Sequencing

The arithmetic runs on one unsigned 26 x 8 multiplier (design review K10): the slopes are sums of the three counts
times coefficients of u (0..192, 8 bits), S = 2 c_lo (192 - u) + 4 c_mid (u - 128) - 2 c_hi (u - 64) and KV likewise
from the band's counts, and the wide products (L KV, 5 E^2, G 5 E^2, the target) are taken in 8-bit limbs into a
58-bit accumulator, one pass a cycle, each pass's operands, product and sum in registers. The setup: after the
division, 9 steps give KV and the target's product and 2 K + 7 - KB doublings its shift, 25 cycles from the start at
the reset values (at most 36). A trial's evaluation: 22 cycles from the cycle that takes its counts to the next
request, 23 to the decision after the last. Every 5 G E^2 is below 2^57, so a target of 2^57 or more gives the same
answers and orders the candidates as 2^57 does, ties included: the target is clamped there and the metric fits 58
bits. tests/test_code_rtl.py runs `pll_code` alone in Verilator, driven as `pll_seq` drives it, against
`rule.trim_search` and `rule.code_eval` on 3000 random and edge-case sets of counts and configurations (a tenth with
the override): the same codes asked for in the same order, each trial's E > 0, E, metric and above bit for bit, and
the same code, counts, u and error on every one; every vector is held to the cycle counts above.

Widths (counts < 2^16, 4 <= K <= 10, 8 <= KB <= 15): 0 < m1, m2 < 2^16, so 0 < KV < 2^26; 0 <= cl < 2^23,
|S| < 2^26, L < 2^21, L KV < 2^47 and (L KV) >> (KB + 2) < 2^37, E in 24 bits signed (a candidate's in
1..2^23 - 1), 5 G E^2 < 2^57, the target < 2^68 with its lowest 11 bits zero.

At the reset values one trim count is about 0.3 % of a middle code's Kd, and a band holds 35-61 counts over the
presets (24 on the logic bench's half-slope bands), 12-31 over each half: one count is 3-8 % of a half's slope, about
twice its share of the secant, the price of taking the slope where the loop locks; v_lock is known to one count,
5-9 mV.

## What the logic bench runs

`make logic` (or `signoff sim signoff/woolatch.toml logic`): `benches/logic.py` builds the Verilator model with
`tb/logic/harness.cpp` and runs 47 cases on the plants of `tests/cases/plant_{tt,ss,ff}.toml` (one, curved_tt, with
the bands curved by k2 = -250 MHz/V^2), each a line `case NAME: pass|FAIL reason`, then `failures = N`. Every
calibration a case runs (a band search and the trim after it, to ACQUIRE or ERROR) is replayed through model/rule.py
on the counts the sequencer took (the harness logs a count in the cycle the sequencer takes it, never one that ends
elsewhere or is aborted): `rule.band_search` on the band counts, then `rule.trim_search` on the trial codes' counts
in the order taken; the controller must have counted the same bands and codes in the same order and reach the same
band, n_lo, n_mid, n_hi, status, code, its three counts, KD_POS, ABOVE and u, or the same ERROR and cause. The
registers read at the end must hold the last calibration's results, and ACQUIRE must begin 25 clk edges after the
last trim count (3 after an override's count that is not evaluated). After the first lock STATUS must show no LOL,
ERR, WD_CLK or WD_FB. The harness starts the trim ring's prescaler output low at every ring start, and the
oscillator's prescaled output low one edge after BAND begins, so a count depends on its code or band, its preset
and the clk cycles since its calibration began alone, and the restart cases compare count for count.

Cases of the trim's search (bench run of this change, `make logic`: 47 cases, failures = 0):
- the nine lock cases (tt, ss, ff at 195, 200, 205 MHz) count codes 8, 12, 14, 13 at tt and ss and 8, 12, 10, 11 at
  ff and take codes 12 (tt), 14 (ss) and 11 (ff), zeta estimates 0.74-0.83.
- fifth_trial_tt (ZETA_CFG = 4: every code above the target; codes 8, 4, 2, 1, then 0, taken), all_kept_tt
  (ZETA_CFG = 1023: every bit kept, code 15, no upper candidate), kd_eff_nonpos_tt (bands of 15 times the slope:
  codes 0-11 have Kd_eff <= 0 and keep their bits; code 15), no_code_tt (20 times: no code has Kd_eff > 0, ERROR
  cause 3), override_kd_eff_nonpos_tt (the override code 0 with Kd_eff <= 0, taken, KD_POS = 0): one calibration
  each, to ACQUIRE, the loop not judged.
- setup_error_tt (fb_cnt stopped 2000 cycles in the chosen band's count at vpre_mid, so that the count falls from
  vpre_lo to vpre_mid: ERROR cause 3, WD_FB) and override_setup_error_tt (the same with TRIM_OVR: the override code
  counted, not evaluated, taken; locked).
The cases of design review K9, K11 and K12 and of its minor points:
- clean_start_tt: CTRL = 0x0002 for 200 cycles, then 0x0003; STATUS in BAND and in TRIM is the state alone, and
  clean after lock.
- restart_trim_tt (14 RESTARTs over TRIM, most of them 20, 400 or 1200 cycles into the count in progress),
  restart_band_tt (8 over BAND, likewise), restart_code_tt (15, at 2, 12 and 22 cycles into pll_code's setup and
  into each trial's evaluation), run0_trim_tt (4) and run0_band_tt (3: RUN = 0 for 100 cycles): one clean run, then
  each trial from reset with its RESTART or RUN = 0; pll_meas and pll_code must be idle in the first cycle of the
  new calibration, and each trial must end locked with the clean run's counts, every one in the same order, band,
  BAND_NLO/NMID/NHI, TRIM, TRIM_CLO/CMID/CHI and ULOCK, and a clean STATUS.
- restart_from_error_tt: the no-band plant to ERROR cause 1, then the plant back and RESTART: BIAS, ERR and
  ERR_CAUSE 0 at once, BAND after BIAS, and lock.
- w1c_tt: LOL and WD_CLK by a 5 us clk stop, WD_FB by a 100-cycle fb_cnt stop; locked again, writing 0 (and 1 to
  every other STATUS bit) keeps all three, writing 1 to each clears that one alone, and they stay clear 5000 cycles.
- wd_fb_band_{0,5,10}_tt and wd_fb_trim_{0,4,8,11}_tt: fb_cnt stopped 100 cycles inside a count of the band search
  (its first, sixth and eleventh) or of the trim (its first, fifth, ninth and twelfth): WD_FB set; a band count loses
  edges and the search goes on with it (the rule on the same counts), a trim count ends at 0: ERROR cause 2, then
  RESTART, WD_FB cleared, and lock.
- near_limit_in_tt / near_limit_out_tt: bands at 0.3 of their slope (14 counts over the presets), the target 4 and 5
  counts beyond band 9's top: 3 x 4 <= 14 ends NEAR_BAND and locked, 3 x 5 > 14 ends in ERROR cause 1, both as
  model/rule.py's band_search, and each must be one count from the limit.
- relock_no_auto_tt: without AUTO, near missing LOL_N + 6 cycles in LOCKED: lol, ACQUIRE again without a band
  search, LOCKED with LOCK_TIME between LOCK_N and LOCK_N + 16.
- registers: also ID 0x5702, 0x10 and 0x14 reserved, TRIM_CLO/CMID/CHI read only, TRIM's code, KD_POS and ABOVE read
  only, ULOCK 0 after reset, TIME_CFG 0 read back as 0x0101, and BIAS_WAIT 0 giving 16 cycles of BIAS. The bench
  writes TIME_CFG so that BIAS lasts 256 cycles instead of 1024; every count window is at its reset value (K_TRIM 8,
  K_BAND 15, K_LOCK 12).
