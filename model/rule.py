"""The controller's calibration rule, in the integer arithmetic of rtl/ (pll_ctrl): band search, then the trim by
successive approximation on the chosen band.

The model applies this rule to its measured blocks (model/trim.py) and the logic bench checks that pll_ctrl reaches
the same band, code and lock position on the counts it took. Every step below has its line in rtl/pll_seq.sv (band
search) or rtl/pll_code.sv (the trim's setup, each trial code's evaluation, the search and its decision); keep them
in step:
  band_search          BAND: the band and its counts n_lo, n_mid, n_hi
  trim_setup           TRIM's start: u (the expected lock voltage) and KV (the band's slope there)
  code_eval            one trial code's arithmetic: E (Kd_eff), the metric |5 G E^2 - rhs| and above / below
  trim_search          the four trials on the code bits, MSB first, then the last two trials decide
  choose_code          the exhaustive rule over all 16 codes, which the search must equal where zeta rises with the
                       code (tests/test_trim_search.py on the recorded plants); kept as that reference

Counts (clk = fref/2):
  trim:  clk cycles over 2^K_TRIM periods of the ring through the divide-by-16 prescaler,
         c = 2^K_TRIM * 16 * Tring * fref/2 = 2^(K_TRIM+3) * Tring * fref; Tring is the ring's period, about
         2 x the line's delay and the closing gates (measured per code and preset: every code by the vcdl
         bench, the codes the search visits by the model bench).
  band:  fb_cnt edges (fout / (N*16)) over 2^K_BAND clk cycles; at lock that is the target T = 2^(K_BAND-3)
         whatever fref is.

Relative units (Woolatch architecture, Logic; doc/registers.md):
  kd_rel = Kd*fref (1/V), kv_rel = Kvco/(N*fref) = dn(u)/(T * 0.30 V), g = Icp*Tref/C_lf (V),
  zeta = (kd_eff_rel/2) * sqrt(g/kv_rel), kd_eff_rel = kd_rel - (tau*fref)*kv_rel,
  tau*fref = (line delay at the lock voltage + divider latency) * fref,
  dn(u) = the chosen band's slope at the expected lock voltage, in counts per 0.30 V (on a straight band, n_hi - n_lo).
The band is counted at vpre_lo, vpre_mid and vpre_hi (n_lo, n_mid, n_hi). Its curve is not straight, so the lock
voltage and the slope there come from the two halves of the preset span (design review K6), not from the secant.
Scaled integers used below (u is the expected lock voltage, 0..256 over 0.45..0.75 V):
  u  = piecewise linear through (n_lo, 0), (n_mid, 128), (n_hi, 256), clamped to 0..256
  KV = 256 * dn(u) = 256 dn1 + (dn2 - dn1)(2u - 128),  dn1 = 2 (n_mid - n_lo), dn2 = 2 (n_hi - n_mid)
                                       (each half's slope, counts per 0.30 V, at its centre 0.525 / 0.675 V, carried
                                        linearly to u as S is)
  S  = kd_rel   * 2.4 * 2^(K_TRIM+8)   (Kd from the counts, interpolated to u)
  L  = tau*fref * 2^(K_TRIM+8)         (= 16 * count at u + TDIV_Q8 * 2^K_TRIM)
  E  = S - (L * KV) >> (K_BAND+2)      (= kd_eff_rel * 2.4 * 2^(K_TRIM+8): 2.4/0.30 = 8 = 2^3, KV = 256 dn(u))
  zeta^2 = 5 E^2 G / (3 KV 2^(2 K_TRIM + 26 - K_BAND)),  G = g * 256
so zeta^2 = ZETA2_Q8/256 compares 5 E^2 G with (3 ZETA2_Q8 KV) << (2 K_TRIM + 18 - K_BAND): squares, no root.
On a straight band with n_mid = (n_lo + n_hi)/2, u and KV = 256 (n_hi - n_lo) are those of the secant rule exactly.
Widths (counts < 2^16, K_TRIM <= 10, 8 <= K_BAND <= 15): 0 < KV < 2^26, L < 2^21, L KV < 2^47, (L KV) >> (K_BAND+2)
< 2^37, E held in 24 bits signed, 5 G E^2 < 2^57, (3 ZETA2_Q8 KV) << (2 K_TRIM + 18 - K_BAND) < 2^68.
"""
import math

# Configuration fields and their reset values (registers CAL_CFG, LOOP_CFG, ZETA_CFG, LOCK_CFG, TIMING_CFG).
DEFAULT_CFG = {
    "N": 32,            # feedback division (fixed by the divider, not a register)
    "PRESCALE": 16,     # ring / fb_cnt prescaler (fixed)
    "K_TRIM": 8,        # trim window: 2^K_TRIM prescaled ring periods (4..10)
    "K_BAND": 15,       # band window: 2^K_BAND clk cycles (8..15); target count 2^(K_BAND-3)
    "K_LOCK": 12,       # lock monitor window: 2^K_LOCK clk cycles, expected 2^(K_LOCK-3) fb_cnt edges (6..15)
    "LOCK_TOL": 1,      # lock monitor: a window's count may miss its expected value by this much (0..15)
    "G_Q8": 170,        # g = Icp*Tref/C in V, times 256 (170 -> 0.664 V): Icp the pump's incremental gain from
                        # the switched-capacitor reference, C the pump's C_lf with the varactors' load (the model
                        # bench's g_v on the drawn block's extraction: 0.591-0.784 V over the corners and 195-205
                        # MHz, mean 0.665, bench runs of issue 23: the extracted detector's charge gain is 1.54-1.61
                        # times the pump's DC current, 1.24-1.31 on the schematic; 134 (0.523 V) on the schematic in
                        # issue 22, 115 (0.449 V) before; design review K6, D1)
    "TDIV_Q8": 51,      # divider latency in Tref/256 (51 -> 0.199 Tref, 1.0 ns at 200 MHz)
    "ZETA2_Q8": 154,    # target zeta^2 times 256 (154 -> zeta 0.776, the middle of design review L4's 0.65-0.9: the
                        # rule's zeta reads up to 11 % above the model's at ss, Kd_eff from the ring counts)
    "WAIT": 64,         # clk cycles of settling before each count (ring start timer, line delay, presets)
    "RING_OPEN": 8,     # clk cycles with ring = 0 at each code change (line input held static)
    "BIAS_WAIT": 1024,  # clk cycles in BIAS
    "LOCK_N": 128,      # clk cycles of near in a row for LOCKED
    "LOL_N": 8,         # clk cycles without near that make loss of lock
    "ACQ_TIMEOUT": 4096,  # clk cycles in ACQUIRE without lock before lol
    "FB_WD": 64,        # clk cycles without an fb_cnt edge: fb stopped
}

COUNT_MAX = 0xFFFF      # counters saturate here; a saturated trim count is out of range
E_MAX = (1 << 23) - 1   # E is held in 24 bits, signed; larger values saturate


def trim_count(ring_period_s, fref_hz, cfg=DEFAULT_CFG):
    """clk cycles (fref/2) over 2^K_TRIM prescaled ring periods, floor, as an ideal counter reads them."""
    c = math.floor((1 << cfg["K_TRIM"]) * cfg["PRESCALE"] * ring_period_s * fref_hz / 2 + 1e-9)
    return min(c, COUNT_MAX)


def band_count(fout_hz, fref_hz, cfg=DEFAULT_CFG):
    """fb_cnt edges (fout/(N*16)) over 2^K_BAND clk cycles (fref/2), floor."""
    window_s = (1 << cfg["K_BAND"]) * 2 / fref_hz
    n = math.floor(fout_hz / (cfg["N"] * cfg["PRESCALE"]) * window_s + 1e-9)
    return min(n, COUNT_MAX)


def band_target(cfg=DEFAULT_CFG):
    return 1 << (cfg["K_BAND"] - 3)


def _dist(n_lo, n_hi, t):
    """Distance of the target from a band's [n_lo, n_hi] (0 when it brackets)."""
    if t < n_lo:
        return n_lo - t
    if t > n_hi:
        return t - n_hi
    return 0


def band_search(count_at, cfg=DEFAULT_CFG, override=None):
    """The RTL's band search, step by step. count_at(band, preset) -> count, preset in ('lo', 'mid', 'hi').

    1. Successive approximation on the 4 band bits, MSB first (band 0 is the fastest): a trial band t = b | bit is
       measured at vpre_lo then vpre_hi and kept (b = t) while n_lo + n_hi >= 2T (its centre is still at or above
       the target, so a slower band may still reach it).
    2. The last two bands are b and b + 1 (b alone when b = 15): the one of them that the last trial did not measure
       is measured (lo, then hi).
    3. Of the pair, those whose counts bracket the target (n_lo <= T <= n_hi) qualify; of two, the one whose centre
       is nearer the target (|n_lo + n_hi - 2T|, ties to the lower band). If neither brackets, the band nearer the
       target (distance from T to [n_lo, n_hi], ties to the lower band) is taken with status 'near' when the target
       lies within a third of its preset span beyond it (3 * dist <= n_hi - n_lo: the lock voltage inside
       0.35-0.85 V), else 'error'.
    4. The band taken ('ok' or 'near') is counted once more, at vpre_mid (n_mid: the curve between the presets).
    A zero count ends the search at once with 'error', and so does a zero or saturated n_mid.
    override: a band (CTRL.BAND_OVR): that band alone is counted (lo, then hi), judged by step 3 and counted at
    vpre_mid (step 4).
    Returns (band, n_lo, n_mid, n_hi, status); n_mid is 0 when the search ended before step 4."""
    t = band_target(cfg)
    seen = {}

    def measure(band):
        lo = count_at(band, "lo")
        if lo == 0:
            return None
        hi = count_at(band, "hi")
        if hi == 0:
            return None
        seen[band] = (lo, hi)
        return lo, hi

    def mid_count(band, lo, hi, status):
        mid = count_at(band, "mid")
        if mid == 0 or mid >= COUNT_MAX:
            return band, lo, mid, hi, "error"
        return band, lo, mid, hi, status

    if override is not None:
        if measure(override) is None:
            return override, 0, 0, 0, "error"
        pair = [override]
        return _decide(pair, seen, t, mid_count)
    b = 0
    last = None
    for bit in (8, 4, 2, 1):
        trial = b | bit
        r = measure(trial)
        if r is None:
            return trial, 0, 0, 0, "error"
        last = trial
        if r[0] + r[1] >= 2 * t:
            b = trial
    pair = [b] if b == 15 else [b, b + 1]
    for band in pair:
        if band != last:
            r = measure(band)
            if r is None:
                return band, 0, 0, 0, "error"
    return _decide(pair, seen, t, mid_count)


def _decide(pair, seen, t, mid_count):
    """band_search's steps 3 and 4 on the pair (or the override band alone)."""
    best = None
    for band in pair:  # bracketing bands, nearest centre, ties to the lower band
        lo, hi = seen[band]
        if lo <= t <= hi:
            d = abs(lo + hi - 2 * t)
            if best is None or d < best[0]:
                best = (d, band)
    if best is not None:
        band = best[1]
        lo, hi = seen[band]
        return mid_count(band, lo, hi, "ok")
    best = None
    for band in pair:  # none brackets: the nearer band
        lo, hi = seen[band]
        d = _dist(lo, hi, t)
        if best is None or d < best[0]:
            best = (d, band)
    d, band = best
    lo, hi = seen[band]
    if hi > lo and 3 * d <= hi - lo:
        return mid_count(band, lo, hi, "near")
    return band, lo, 0, hi, "error"


def lock_position(n_lo, n_mid, n_hi, cfg=DEFAULT_CFG):
    """Expected lock voltage u, 0..256 over vpre_lo..vpre_hi (0.45..0.75 V), on the line through the band's counts
    at vpre_lo and vpre_mid (u <= 128) when the target is at or below n_mid, else on the line through n_mid and n_hi;
    floor, clamped to the presets (a 7-step division on either half)."""
    t = band_target(cfg)
    if t <= n_mid:
        num, den, base = t - n_lo, n_mid - n_lo, 0
    else:
        num, den, base = t - n_mid, n_hi - n_mid, 128
    if num <= 0:
        return base
    if num >= den:
        return base + 128
    return base + (num << 7) // den


def u_to_volts(u):
    return 0.45 + 0.30 * u / 256


def trim_setup(n_lo, n_mid, n_hi, cfg=DEFAULT_CFG):
    """The start of TRIM (pll_code's setup), from the chosen band's counts at the three presets: the expected lock
    voltage u (0..256 over vpre_lo..vpre_hi), its volts, and KV = 256 dn(u), the band's slope there.
    status 'error' (ERR_CAUSE 3 in the RTL) when the band's count does not rise from n_lo through n_mid to n_hi
    (u None, kv None) or its slope carried to u is not positive (u known, kv <= 0)."""
    out = {"u": None, "v_lock": None, "kv": None, "status": "error"}
    if n_mid <= n_lo or n_hi <= n_mid:         # no rising count across the presets: no slope to take (pll_code)
        return out
    u = lock_position(n_lo, n_mid, n_hi, cfg)
    out["u"], out["v_lock"] = u, u_to_volts(u)
    dn1 = 2 * (n_mid - n_lo)                   # the band's slope over vpre_lo..vpre_mid, counts per 0.30 V
    dn2 = 2 * (n_hi - n_mid)                   # over vpre_mid..vpre_hi
    kv = 256 * dn1 + (dn2 - dn1) * (2 * u - 128)   # slope at u, x256 (at 0.525 V: dn1, at 0.675 V: dn2)
    out["kv"] = kv
    if kv > 0:                                 # else the halves' slopes carried past 0.525 / 0.675 V crossed zero
        out["status"] = "ok"
    return out


def target_rhs(kv, cfg=DEFAULT_CFG):
    """(3 ZETA2_Q8 KV) << (2 K_TRIM + 18 - K_BAND): 5 G E^2 equals it where zeta^2 = ZETA2_Q8 / 256."""
    return (3 * cfg["ZETA2_Q8"] * kv) << (2 * cfg["K_TRIM"] + 18 - cfg["K_BAND"])


def code_eval(c_lo, c_mid, c_hi, u, kv, cfg=DEFAULT_CFG):
    """One code's arithmetic (pll_code's evaluation of a trial code) from its trim counts at the three presets, the
    lock position u and KV of trim_setup. Returns dict(E, metric, zeta, above):
      E       Kd_eff x 2.4 x 2^(K_TRIM+8), held in 24 bits signed
      metric  |5 G E^2 - rhs|, the distance of zeta^2 from the target (None when E <= 0: not a candidate)
      zeta    the same zeta in floating point (None when E <= 0)
      above   E > 0 and 5 G E^2 >= rhs: zeta at or above the target (a lower code is wanted); E <= 0 is below
              (no proportional gain: a higher code is wanted)."""
    k, kb = cfg["K_TRIM"], cfg["K_BAND"]
    g, tdiv = cfg["G_Q8"], cfg["TDIV_Q8"]
    d1 = c_lo - c_mid                          # counts over vpre_lo..vpre_mid (delay falls as vctrl rises)
    d2 = c_mid - c_hi                          # counts over vpre_mid..vpre_hi
    if u <= 128:                               # ring count at the lock voltage, times 128
        cl = 128 * c_lo - d1 * u
    else:
        cl = 128 * c_mid - d2 * (u - 128)
    s = 256 * d1 + (d2 - d1) * (2 * u - 128)   # slope interpolated to u (at 0.525 V: d1, at 0.675 V: d2)
    el = (cl >> 3) + (tdiv << k)               # tau*fref * 2^(K_TRIM+8)
    p = (el * kv) >> (kb + 2)
    e = max(-E_MAX - 1, min(E_MAX, s - p))
    if e <= 0:                                 # no proportional gain left: not a candidate
        return {"E": e, "metric": None, "zeta": None, "above": False}
    lhs = 5 * g * e * e
    rhs = target_rhs(kv, cfg)
    return {"E": e, "metric": abs(lhs - rhs), "zeta": math.sqrt(lhs / (3 * kv * 2.0 ** (2 * k + 26 - kb))),
            "above": lhs >= rhs}


def _bad_count(counts):
    """The RTL's ERROR for a trim count, in the order counted (lo, mid, hi): 'zero' (ERR_CAUSE 2) or 'saturated'
    (ERR_CAUSE 4) for the first count that is 0 or 0xFFFF, else None; the counts after it are not looked at."""
    for c in counts:
        if c == 0:
            return "zero"
        if c >= COUNT_MAX:
            return "saturated"
    return None


def choose_code(kd_counts, n_lo, n_mid, n_hi, cfg=DEFAULT_CFG):
    """The exhaustive rule, kept as the reference that trim_search is compared with: of all 16 codes, the one whose
    zeta^2 (with Kd_eff and Kvco at the expected lock voltage) is nearest ZETA2_Q8/256 (code_eval's metric over the
    codes with E > 0, ties to the lower code).

    kd_counts[code] = (c_lo, c_mid, c_hi) for code 0..15 (trim counts at the three presets); n_lo, n_mid, n_hi the
    chosen band's counts at the three presets.
    Returns (code, details); code is None when no code can be chosen (details['status'] = 'error')."""
    details = {"u": None, "v_lock": None, "kv": None, "zeta": [None] * 16, "metric": [None] * 16, "E": [None] * 16,
               "above": [None] * 16, "status": "ok"}
    flat = [c for row in kd_counts for c in row]
    # zero or saturated counts end TRIM and BAND in ERROR in pll_seq; a band whose count does not rise from vpre_lo
    # through vpre_mid to vpre_hi has no slope to take (pll_code)
    if any(c == 0 or c >= COUNT_MAX for c in flat + [n_mid]):
        details["status"] = "error"
        return None, details
    setup = trim_setup(n_lo, n_mid, n_hi, cfg)
    details.update(u=setup["u"], v_lock=setup["v_lock"], kv=setup["kv"])
    if setup["status"] != "ok":
        details["status"] = "error"
        return None, details
    best = None
    for code in range(16):
        ev = code_eval(*kd_counts[code], setup["u"], setup["kv"], cfg)
        for key in ("E", "metric", "zeta", "above"):
            details[key][code] = ev[key]
        if ev["metric"] is not None and (best is None or ev["metric"] < best[0]):
            best = (ev["metric"], code)
    if best is None:
        details["status"] = "error"
        return None, details
    return best[1], details


def trim_search(count_code, n_lo, n_mid, n_hi, cfg=DEFAULT_CFG, override=None):
    """The RTL's trim by successive approximation (pll_seq TRIM with pll_code), step by step.

    count_code(code) -> (c_lo, c_mid, c_hi): the trial code's trim counts at vpre_lo, vpre_mid, vpre_hi, asked once
    per trial in the RTL's order. n_lo, n_mid, n_hi: the chosen band's counts.
    1. Setup (trim_setup): u and KV; an error ends the search (ERR_CAUSE 3), before any code is counted.
    2. Four trials on the code bits, MSB first, from b = 0: trial = b | bit is counted and evaluated (code_eval);
       'above' (zeta at or above the target) clears the bit (b unchanged) and makes the trial the upper candidate;
       not above (below, or E <= 0) keeps it (b = trial) and makes it the lower candidate.
    3. The pair is b and b + 1: b + 1 the last cleared trial, b the last kept one. If no trial was kept (b = 0),
       code 0 is counted and evaluated as a fifth trial and is the lower candidate whatever its answer; if every
       trial was kept (b = 15) there is no upper candidate.
    4. Of the candidates with E > 0, the smaller metric, ties to the lower code; none: error (ERR_CAUSE 3).
    A trim count of 0 or 0xFFFF ends the search at once in error (ERR_CAUSE 2 or 4), as in the RTL.
    Under zeta rising with the code (and the codes with E <= 0 below those with E > 0), the pair straddles the target
    and this is choose_code's code on the same counts.

    override: a code (CTRL.TRIM_OVR): no search; that code alone is counted, and evaluated when the setup succeeded;
    it is the code whatever its E (status 'ok' unless a count is 0 or saturated; a setup error is kept in
    details['setup']).

    Returns (code, details): code None on error; details: u, v_lock, kv, setup ('ok' or 'error'), status ('ok' or
    'error'), cause (None, 'setup', 'zero', 'saturated', 'no_code'), visited (codes in the order counted), counts
    {code: (c_lo, c_mid, c_hi)}, E, metric, zeta, above {code: value} for each code evaluated, lower and upper (the
    candidates' codes, None where there is none), chosen_counts (the chosen code's counts, None on error)."""
    setup = trim_setup(n_lo, n_mid, n_hi, cfg)
    d = {"u": setup["u"], "v_lock": setup["v_lock"], "kv": setup["kv"], "setup": setup["status"], "status": "ok",
         "cause": None, "visited": [], "counts": {}, "E": {}, "metric": {}, "zeta": {}, "above": {}, "lower": None,
         "upper": None, "chosen_counts": None}

    def fail(cause):
        d["status"], d["cause"] = "error", cause
        return None, d

    def trial(code, evaluate=True):
        """Count and evaluate one code; False on a zero or saturated count."""
        counts = tuple(count_code(code))
        d["visited"].append(code)
        d["counts"][code] = counts
        bad = _bad_count(counts)
        if bad:
            d["cause"] = bad
            return False
        if evaluate:
            ev = code_eval(*counts, setup["u"], setup["kv"], cfg)
            for key in ("E", "metric", "zeta", "above"):
                d[key][code] = ev[key]
        return True

    if override is not None:
        if not trial(override, evaluate=setup["status"] == "ok"):
            return fail(d["cause"])
        d["lower"], d["chosen_counts"] = override, d["counts"][override]
        return override, d
    if setup["status"] != "ok":
        return fail("setup")
    b, lower, upper = 0, None, None
    for bit in (8, 4, 2, 1):
        t = b | bit
        if not trial(t):
            return fail(d["cause"])
        if d["above"][t]:
            upper = t                          # the bit cleared
        else:
            b = lower = t                      # the bit kept
    if lower is None:                          # b = 0 never kept: code 0 is the lower candidate
        if not trial(0):
            return fail(d["cause"])
        lower = 0
    d["lower"], d["upper"] = lower, upper
    best = None
    for code in (lower, upper):                # the lower first: a tie keeps it
        if code is not None and d["metric"][code] is not None and (best is None or d["metric"][code] < best[0]):
            best = (d["metric"][code], code)
    if best is None:
        return fail("no_code")
    d["chosen_counts"] = d["counts"][best[1]]
    return best[1], d


def trim_search_override(count_code, code, n_lo, n_mid, n_hi, cfg=DEFAULT_CFG):
    """CTRL.TRIM_OVR: trim_search with override=code."""
    return trim_search(count_code, n_lo, n_mid, n_hi, cfg, override=code)


def zeta_float(kd_s_per_v, kvco_hz_per_v, tau_s, fref_hz, g_v, n=32):
    """The same zeta in floating point, from physical quantities (for tests and printing)."""
    kv = kvco_hz_per_v / (n * fref_hz)
    kd_eff = kd_s_per_v * fref_hz - tau_s * fref_hz * kv
    return kd_eff / 2 * math.sqrt(g_v / kv)
