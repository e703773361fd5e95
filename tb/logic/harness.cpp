// Logic bench of pll_ctrl (Verilator): closes the loop around the per-cycle plant (plant.h, a port of
// model/plant.py) and runs one case, read from a case file (written by benches/logic.py):
//   "key value ..." lines: the plant (n icp c_lf t_div e_off tw v_min v_max v0 k2, and per band f0 k1, per code
//   dlo dmid dhi kd, the line's delay and Kd, and rlo rmid rhi, the ring's own period at 0.45 / 0.60 / 0.75 V as
//   the vcdl bench measured it), fref, e0 (the error when hold falls), scenario, and "wr ADDR DATA" writes.
// Around the plant it makes what the controller sees:
//   fb_cnt  pd = 1: nothing; ring = 1: the ring of the code and preset at its measured period (rlo/rmid/rhi, the
//           vcdl bench's ring deck with its closing gates and load, not 2 x the line's delay), through the /16
//           prescaler, starting 19 ns after ring rises with the prescaler's output low (a trim count is then the
//           same whatever ran before it: the restart cases compare counts with a clean run's); hold = 1: the
//           oscillator at f(band, preset) / (N*16), at whichever preset vsel selects (vpre_lo, vpre_mid or
//           vpre_hi: plant.h's f, curvature k2 included), its prescaled output started low one clk edge after
//           BAND begins (likewise, so that a band count does not depend on the phase an aborted calibration left);
//           hold = 0: every 8th feedback edge b_k of the plant toggles fb_cnt (the /16 prescaler).
//   near    |e_k| < Tw at each reference edge while hold = 0; 0 while hold = 1 (the detector is cleared).
//   clk     fref/2: a reference edge every half period, rising on even ones.
// Cases of design review K9, K11 and K12 (restart, restart_error, w1c, clean_start, wd_fb) and of its minor points
// (relock_no_auto, registers) are each described where main runs them.
// It prints each count the sequencer takes (in the cycle it takes it: a count that finishes while the sequencer is
// elsewhere, or is aborted, is not a count of the calibration): "meas band=..." in BAND, "trimmeas code=..." in
// TRIM; at the end of each calibration (BAND or TRIM left for ACQUIRE or ERROR, not for an abort) "cal_end ..."
// with what the sequencer and pll_code hold then (band, its counts, code, its counts, u, the error's cause), and
// "decide_clks ..." when TRIM ends in ACQUIRE; the registers it reads back, "check NAME pass|FAIL reason" for the
// case's own checks, "result ..." and "end". benches/logic.py adds the comparison with model/rule.py: band_search,
// then trim_search on the trial counts in the order taken, for every calibration printed.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "plant.h"
#include "verilated.h"

static const double INF = std::numeric_limits<double>::infinity();

// STATE 4 is not used (CODE before the trim by successive approximation)
enum { S_RESET = 0, S_BIAS = 1, S_TRIM = 2, S_BAND = 3, S_ACQUIRE = 5, S_LOCKED = 6, S_ERROR = 7 };
enum { A_CTRL = 0x00, A_STATUS = 0x04, A_BAND = 0x08, A_TRIM = 0x0C, A_KVCO = 0x18, A_NLO = 0x1C, A_NHI = 0x20,
       A_LOCK_CFG = 0x24, A_CAL_CFG = 0x28, A_LOOP_CFG = 0x2C, A_ZETA_CFG = 0x30, A_TIME_CFG = 0x34,
       A_LOCK_TIME = 0x38, A_ID = 0x3C, A_ULOCK = 0x40, A_NMID = 0x44, A_TRIM_CLO = 0x48, A_TRIM_CMID = 0x4C,
       A_TRIM_CHI = 0x50 };

template <class... A>
static std::string fmt(const char* f, A... a) {
    char buf[300];
    std::snprintf(buf, sizeof buf, f, a...);
    return buf;
}
#define fmt_s fmt

struct Case {
    std::map<std::string, std::vector<double>> kv;
    std::vector<std::pair<int, int>> writes;
    std::string scenario;
    double get(const std::string& k, double dflt = NAN) const {
        auto it = kv.find(k);
        if (it == kv.end() || it->second.empty()) {
            if (std::isnan(dflt)) { std::fprintf(stderr, "case file: missing %s\n", k.c_str()); std::exit(2); }
            return dflt;
        }
        return it->second[0];
    }
    const std::vector<double>& arr(const std::string& k) const {
        auto it = kv.find(k);
        if (it == kv.end() || it->second.size() != 16) {
            std::fprintf(stderr, "case file: %s needs 16 values\n", k.c_str());
            std::exit(2);
        }
        return it->second;
    }
};

static Case read_case(const char* path) {
    Case c;
    std::ifstream f(path);
    if (!f) { std::fprintf(stderr, "cannot read %s\n", path); std::exit(2); }
    std::string line;
    while (std::getline(f, line)) {
        std::istringstream ss(line);
        std::string key;
        if (!(ss >> key) || key[0] == '#') continue;
        if (key == "scenario") { ss >> c.scenario; continue; }
        if (key == "wr") {
            std::string a, d;
            ss >> a >> d;
            c.writes.emplace_back(std::stoi(a, nullptr, 0), std::stoi(d, nullptr, 0));
            continue;
        }
        double v;
        std::vector<double> vals;
        while (ss >> v) vals.push_back(v);
        c.kv[key] = vals;
    }
    return c;
}

struct Bench {
    Case cs;
    VerilatedContext* ctx;
    Vpll_ctrl* m;
    plant::Params base;
    std::vector<double> f0, k1, dlo, dmid, dhi, kdm;   // per band; per code the line's delay and Kd (the loop)
    std::vector<double> rlo, rmid, rhi;                // per code the ring's own period at the presets (trim)
    double tref, tw, e0;
    double band_shift = 0;                 // Hz added to every band (a drift, or a plant no band can reach)
    double t = 0;
    long kref = 0;                         // index of the next reference edge
    bool clk_on = true, fb_on = true;
    int near_force = -1;
    enum Mode { OFF, RING, FREE, PLANT } mode = OFF;
    double fb_next = INF;
    std::deque<double> fbq;                // plant mode: fb_cnt toggle times
    long fb_edges = 0;
    plant::State ps{0, 0, 0.6};
    double last_e = 0;
    int failures = 0;
    int prev_st = -1;
    // second review case 3: time from the last change of ring, t or vsel to the start of a trim count, and the
    // shortest time ring stayed low at a code change
    int prev_ring = 0, prev_t = -1, prev_vsel = -1, prev_mst = 0;
    double t_change = 0, t_ring_fall = 0, min_settle = INF, min_open = INF;
    long ring_rises = 0;
    long free_restart_at = -1;             // the edge after the one that enters BAND: the oscillator's phase restarts
    long rises = 0;
    bool quiet = false;                    // a restart trial: no count or state lines (benches/logic.py replays the
                                           // rule on the clean run's lines alone)
    long enter_clk[8] = {-1, -1, -1, -1, -1, -1, -1, -1};   // clk of the first entry into each state
    long leave_clk[8] = {-1, -1, -1, -1, -1, -1, -1, -1};   // clk of the first exit from it
    std::vector<long> meas_starts;         // clk of each count's start (pll_meas leaving idle)
    std::vector<int> meas_start_state;     // the sequencer's state then
    std::vector<long> code_starts;         // clk of each start of pll_code's setup and of each trial's evaluation
    std::vector<long> trim_takes;          // clk of each trim count taken
    // the calibration in progress, since the last entry into BIAS (also in a quiet trial): every count the sequencer
    // took, in order, as "b BAND PRESET COUNT" or "t CODE PRESET COUNT" (preset 0 lo, 1 mid, 2 hi)
    std::vector<std::string> cal_log;
    long last_trim_take = -1;              // clk of the last trim count taken
    long decide_clks = -1, preset_clks = -1, release_clks = -1;   // from it to ACQUIRE, to its preset at the pins, to
                                                                  // hold = 0 at the pins (the last calibration's)
    bool hold_watch = false;
    int prev_hold = 1;

    explicit Bench(const Case& c) : cs(c) {
        ctx = new VerilatedContext;
        m = new Vpll_ctrl{ctx};
        base.n = static_cast<int>(c.get("n"));
        base.icp = c.get("icp"); base.c_lf = c.get("c_lf"); base.t_div = c.get("t_div"); base.e_off = c.get("e_off");
        base.v_min = c.get("v_min"); base.v_max = c.get("v_max"); base.v0 = c.get("v0"); base.k2 = c.get("k2");
        base.fref = c.get("fref");
        f0 = c.arr("f0"); k1 = c.arr("k1"); dlo = c.arr("dlo"); dmid = c.arr("dmid"); dhi = c.arr("dhi");
        kdm = c.arr("kd");
        rlo = c.arr("rlo"); rmid = c.arr("rmid"); rhi = c.arr("rhi");
        tref = 1.0 / base.fref;
        tw = c.get("tw");
        e0 = c.get("e0");
        m->clk = 0; m->rst_n = 1; m->psel = 0; m->penable = 0; m->pwrite = 0; m->paddr = 0; m->pwdata = 0;
        m->fb_cnt = 0; m->near_in = 0;
        m->eval();
    }
    ~Bench() { m->final(); delete m; delete ctx; }

    plant::Params params() const {
        plant::Params p = base;
        int b = m->b & 15, c = m->t & 15;
        p.f0 = f0[b] + band_shift; p.k1 = k1[b]; p.d0 = dmid[c]; p.kd = kdm[c];
        return p;
    }
    static double preset(int vsel) { return vsel == 0 ? 0.45 : vsel == 2 ? 0.75 : 0.60; }
    double ring_period() const {
        int c = m->t & 15, v = m->vsel & 3;
        return v == 0 ? rlo[c] : v == 2 ? rhi[c] : rmid[c];
    }
    double half_period() const {
        if (mode == RING) return 8 * ring_period();             // the measured ring period, /16, half of it
        double v = m->hold ? preset(m->vsel & 3) : ps.v;
        return 0.5 * base.n * 16 / params().f(v);
    }
    void update_mode() {
        Mode nm = m->pd ? OFF : m->ring ? RING : (m->hold || !clk_on) ? FREE : PLANT;
        if (nm == mode) return;
        mode = nm;
        fbq.clear();
        if (nm == OFF) fb_next = INF;
        else if (nm == RING) {             // the line's start timer, then the ring, its prescaler's output from low
            m->fb_cnt = 0;                 // (so that a trim count depends on the code, the preset and the clk phase
            m->eval();                     // of ring's rise alone, never on what ran before: a restart trial is
            fb_next = t + 19e-9 + half_period();   // compared with a clean run count for count)
        }
        else if (nm == FREE) fb_next = t + half_period();
        else {                                                      // hold fell: the plant from the preset
            ps = plant::start(params(), kref * tref, e0, preset(m->vsel & 3));
            fb_edges = 1;
            fb_next = INF;
        }
    }
    void observe() {
        Vpll_ctrl___024root* r = m->rootp;
        int st = r->pll_ctrl__DOT__u_seq__DOT__st;
        // the count the sequencer takes at the next clk edge: pll_meas's done in TRIM or BAND, sub-step P_WAIT
        // (2), with RUN = 1 and no RESTART (pll_seq acts on RUN and RESTART before anything else)
        bool take = r->pll_ctrl__DOT__u_meas__DOT__done && r->pll_ctrl__DOT__u_seq__DOT__sub == 2 &&
                    r->pll_ctrl__DOT__u_seq__DOT__run && !r->pll_ctrl__DOT__u_seq__DOT__restart;
        if (take) {
            int cnt = r->pll_ctrl__DOT__u_meas__DOT__count;
            int bpre = r->pll_ctrl__DOT__u_seq__DOT__bm ? 1 : r->pll_ctrl__DOT__u_seq__DOT__bp ? 2 : 0;
            int code = r->pll_ctrl__DOT__u_seq__DOT__code_i, tpre = r->pll_ctrl__DOT__u_seq__DOT__preset_i;
            static const char* pn[3] = {"lo", "mid", "hi"};
            if (st == S_BAND) {
                cal_log.push_back(fmt_s("b %d %d %d", (int)r->pll_ctrl__DOT__u_seq__DOT__trial, bpre, cnt));
                if (!quiet)
                    std::printf("meas band=%d preset=%s count=%d\n", (int)r->pll_ctrl__DOT__u_seq__DOT__trial,
                                pn[bpre], cnt);
            } else if (st == S_TRIM) {
                cal_log.push_back(fmt_s("t %d %d %d", code, tpre, cnt));
                last_trim_take = rises;
                if (!quiet) {
                    trim_takes.push_back(rises);
                    std::printf("trimmeas code=%d preset=%d count=%d\n", code, tpre, cnt);
                }
            }
        }
        if ((r->pll_ctrl__DOT__u_seq__DOT__c_start || r->pll_ctrl__DOT__u_seq__DOT__c_counted) && !quiet)
            code_starts.push_back(rises);
        int hold = m->hold;
        if (hold_watch && !hold && prev_hold) {   // hold released after the last calibration: from its last count
            release_clks = rises - last_trim_take - 1;
            hold_watch = false;
        }
        prev_hold = hold;
        int ring = m->ring, tc = m->t, vs = m->vsel, mst = r->pll_ctrl__DOT__u_meas__DOT__st;
        if (ring != prev_ring || tc != prev_t || vs != prev_vsel) t_change = t;
        if (!ring && prev_ring) t_ring_fall = t;
        if (ring && !prev_ring && t_ring_fall > 0) min_open = std::min(min_open, t - t_ring_fall);
        if (ring && !prev_ring) ring_rises++;
        // Each band search starts the oscillator's prescaled output low, half a period on, one edge after BAND
        // begins (where b and vsel take the first trial band and vpre_lo): a band count then depends on its band,
        // preset and the clk cycles since BAND began alone, so that a calibration after RESTART (the oscillator
        // running on from the aborted one, at the band it was left on) is compared count for count with a clean one
        // (without it a band count moves by one with the phase).
        if (rises == free_restart_at) {
            m->fb_cnt = 0;
            m->eval();
            if (mode == FREE) fb_next = t + half_period();
        }
        if (st == S_TRIM && mst == 2 && prev_mst != 2) min_settle = std::min(min_settle, t - t_change);
        if (mst == 1 && prev_mst == 0 && !quiet) { meas_starts.push_back(rises); meas_start_state.push_back(st); }
        prev_ring = ring; prev_t = tc; prev_vsel = vs; prev_mst = mst;
        if (preset_clks == -2 && st == S_ACQUIRE) preset_clks = rises - last_trim_take - 1;   // the pins, an edge on
        if (st != prev_st) {
            if (st >= 0 && st < 8 && enter_clk[st] < 0) enter_clk[st] = rises;
            if (prev_st >= 0 && prev_st < 8 && leave_clk[prev_st] < 0) leave_clk[prev_st] = rises;
            if (st == S_BIAS) cal_log.clear();
            if (st == S_BAND) free_restart_at = rises + 1;
            // the edge that takes the last trim count is rises_take + 1: ACQUIRE begins decide_clks edges after it
            if (prev_st == S_TRIM && st == S_ACQUIRE) {
                decide_clks = rises - last_trim_take - 1;
                preset_clks = -2;
                hold_watch = true;
            }
            if (!quiet) {
                if (st == S_BAND) std::printf("search_start clk=%ld\n", rises);
                if ((prev_st == S_BAND || prev_st == S_TRIM) && (st == S_ACQUIRE || st == S_ERROR)) cal_end(st);
                if (prev_st == S_TRIM && st == S_ACQUIRE) std::printf("decide_clks %ld\n", decide_clks);
                std::printf("state %d clk=%ld\n", st, rises);
            }
        }
        prev_st = st;
    }
    // What the sequencer and pll_code hold at the end of a calibration (BAND or TRIM left for ACQUIRE or ERROR, in
    // the state just entered): STATE, the error's cause, the band and its counts, NEAR_BAND, the code and its counts,
    // its E > 0 and above, u, and whether the trim's setup succeeded.
    void cal_end(int st) {
        Vpll_ctrl___024root* r = m->rootp;
        std::printf("cal_end state=%d cause=%d band=%d nlo=%d nmid=%d nhi=%d near=%d code=%d clo=%d cmid=%d chi=%d "
                    "pos=%d above=%d u=%d u_ok=%d\n", st, (int)r->pll_ctrl__DOT__u_seq__DOT__err_cause,
                    (int)r->pll_ctrl__DOT__u_seq__DOT__band_q, (int)r->pll_ctrl__DOT__u_seq__DOT__nlo_q,
                    (int)r->pll_ctrl__DOT__u_seq__DOT__nmid_q, (int)r->pll_ctrl__DOT__u_seq__DOT__nhi_q,
                    (int)r->pll_ctrl__DOT__u_seq__DOT__near_band, (int)r->pll_ctrl__DOT__u_seq__DOT__code_q,
                    (int)r->pll_ctrl__DOT__u_code__DOT__code_lo, (int)r->pll_ctrl__DOT__u_code__DOT__code_mid,
                    (int)r->pll_ctrl__DOT__u_code__DOT__code_hi, (int)r->pll_ctrl__DOT__u_code__DOT__code_pos,
                    (int)r->pll_ctrl__DOT__u_code__DOT__code_above, (int)r->pll_ctrl__DOT__u_seq__DOT__u_q,
                    (int)r->pll_ctrl__DOT__u_code__DOT__u_ok);
    }
    // One event: a reference edge (clk) or an fb_cnt toggle, whichever comes first. Returns false if none can.
    bool step() {
        double tr = clk_on ? kref * tref : INF;
        double tf = INF;
        if (fb_on) tf = (mode == PLANT) ? (fbq.empty() ? INF : fbq.front()) : fb_next;
        if (tr == INF && tf == INF) return false;
        if (tf < tr) {
            t = tf;
            m->fb_cnt = !m->fb_cnt;
            if (mode == PLANT) fbq.pop_front();
            else fb_next = tf + half_period();
            m->eval();
            update_mode();
            return true;
        }
        t = tr;
        bool rise = (kref % 2) == 0;
        int near = 0;
        if (mode == PLANT) {
            plant::Params p = params();
            last_e = plant::step(p, kref * tref, ps);
            near = std::fabs(last_e) < tw;
            if (++fb_edges % 8 == 0) fbq.push_back(std::max(ps.b, t + 1e-12));
        }
        if (near_force >= 0) near = near_force;
        m->near_in = near;
        m->clk = rise;
        m->eval();
        kref++;
        if (rise) {
            rises++;
            observe();
        }
        update_mode();
        return true;
    }
    bool rise_edge() {
        long r0 = rises;
        while (rises == r0)
            if (!step()) return false;
        return true;
    }
    void fall_edge() {
        while ((kref % 2) != 1) step();   // the next reference edge is a falling one: we are past a rising edge
        step();
    }
    void clocks(long n) { for (long i = 0; i < n; ++i) rise_edge(); }
    bool until(const std::function<bool()>& pred, long max_clk) {
        for (long i = 0; i < max_clk; ++i) {
            if (pred()) return true;
            rise_edge();
        }
        return pred();
    }
    void run_time(double dt) {      // for a stopped clk: advance by fb_cnt events alone
        double t_end = t + dt;
        while (t < t_end)
            if (!step()) { t = t_end; break; }
    }
    // APB3: setup phase on one rising edge, access phase on the next.
    void apb(int addr, int wdata, bool write, int* rdata, int* slverr) {
        fall_edge();
        m->psel = 1; m->penable = 0; m->pwrite = write; m->paddr = addr; m->pwdata = wdata;
        m->eval();
        rise_edge();
        fall_edge();
        m->penable = 1;
        m->eval();
        if (rdata) *rdata = m->prdata;
        if (slverr) *slverr = m->pslverr;
        if (!m->pready) check("apb_pready", false, "pready = 0");
        rise_edge();
        m->psel = 0; m->penable = 0; m->pwrite = 0;
        m->eval();
    }
    void wr(int a, int d) { apb(a, d, true, nullptr, nullptr); }
    int rd(int a, int* err = nullptr) { int d = 0; apb(a, 0, false, &d, err); return d; }

    void check(const std::string& name, bool ok, const std::string& why) {
        std::printf("check %s %s%s%s\n", name.c_str(), ok ? "pass" : "FAIL", ok ? "" : " ", ok ? "" : why.c_str());
        if (!ok) failures++;
    }
    int state() { return m->rootp->pll_ctrl__DOT__u_seq__DOT__st; }

    void reset() {
        m->rst_n = 0;
        m->eval();
        clocks(4);
        fall_edge();
        m->rst_n = 1;
        m->eval();
        for (auto& w : cs.writes) wr(w.first, w.second);
    }
    // fb_cnt again after fb_on = false: the next toggle half a period from now (not from the toggle it missed)
    void fb_resume() {
        fb_on = true;
        if (mode == RING || mode == FREE) fb_next = t + half_period();
    }
    int meas_state() { return m->rootp->pll_ctrl__DOT__u_meas__DOT__st; }
    // What a calibration leaves: the band and its counts, the code (TRIM with its KD_POS and ABOVE bits), its three
    // trim counts (TRIM_CLO, TRIM_CMID, TRIM_CHI), u, and every count it took, in order (cal_log).
    struct Result {
        std::vector<std::string> log;
        int band = -1, trim = -1, u = -1, nlo = -1, nmid = -1, nhi = -1, clo = -1, cmid = -1, chi = -1;
    };
    Result result() {
        Result x;
        x.log = cal_log;
        x.band = rd(A_BAND) & 15; x.trim = rd(A_TRIM) & 0x3F; x.u = rd(A_ULOCK);
        x.nlo = rd(A_NLO); x.nmid = rd(A_NMID); x.nhi = rd(A_NHI);
        x.clo = rd(A_TRIM_CLO); x.cmid = rd(A_TRIM_CMID); x.chi = rd(A_TRIM_CHI);
        return x;
    }
    void dump_results() {
        int st = rd(A_STATUS);
        const int trim = rd(A_TRIM);
        std::printf("result status=0x%04x state=%d band=%d code=%d pos=%d above=%d nlo=%d nmid=%d nhi=%d kvco=%d u=%d "
                    "clo=%d cmid=%d chi=%d lock_time=%d locked=%d lol=%d hold=%d e_ps=%.3f tref_ps=%.3f\n",
                    st, st & 15, rd(A_BAND) & 15, trim & 15, (trim >> 4) & 1, (trim >> 5) & 1, rd(A_NLO),
                    rd(A_NMID), rd(A_NHI), rd(A_KVCO), rd(A_ULOCK), rd(A_TRIM_CLO), rd(A_TRIM_CMID),
                    rd(A_TRIM_CHI), rd(A_LOCK_TIME), (int)m->locked, (int)m->lol, (int)m->hold, last_e * 1e12,
                    tref * 1e12);
        if (decide_clks >= 0)
            std::printf("last_trim_count_to acquire=%ld preset_pins=%ld hold_release_pins=%ld clk edges\n",
                        decide_clks, preset_clks, release_clks);
    }
};


// From where the controller is (reset, or just restarted): the whole calibration, then lock; the loop then stays
// locked for 2000 clk cycles, and STATUS then shows no LOL, WD_CLK, WD_FB or ERR (a normal start sets none).
static bool lock_after(Bench& B, long max_clk) {
    bool ok = B.until([&] { return B.m->locked || B.state() == S_ERROR; }, max_clk);
    B.check("lock_reached", ok && B.m->locked,
            B.state() == S_ERROR ? fmt("ended in ERROR, cause %d", (B.rd(A_STATUS) >> 8) & 7)
                                 : fmt("no lock in %d clk cycles (state %d)", (int)max_clk, B.state()));
    if (!B.m->locked) return false;
    bool lost = false;
    for (int i = 0; i < 2000; ++i) { B.rise_edge(); lost |= !B.m->locked || B.m->lol; }
    B.check("lock_held", !lost, "locked fell or lol rose within 2000 clk cycles after lock");
    B.check("final_error", std::fabs(B.last_e) < 0.01 * B.tref,
            fmt("final error %.1f ps, 1 %% of Tref is %.1f ps", B.last_e * 1e12, 0.01 * B.tref * 1e12));
    // the ring's start timer (19 ns), the slowest line and the preset's settling (252 ns) before every trim count;
    // the ring open for longer than twice the slowest line at every code change
    double slowest = 0;
    for (int c = 0; c < 16; ++c) slowest = std::max(slowest, B.dlo[c]);
    std::printf("trim_settle_ns %.1f ring_open_ns %.1f\n", B.min_settle * 1e9, B.min_open * 1e9);
    B.check("trim_settle", std::isfinite(B.min_settle) && B.min_settle >= 19e-9 + slowest + 252e-9,
            fmt("a trim count started %.1f ns after ring, t or vsel changed", B.min_settle * 1e9));
    // (one ring start in all, the override's code alone: no code change with the ring running)
    B.check("trim_ring_open", B.ring_rises <= 1 || (std::isfinite(B.min_open) && B.min_open >= 2 * slowest),
            fmt("ring low for %.1f ns at a code change, slowest line %.1f ns", B.min_open * 1e9, slowest * 1e9));
    int st = B.rd(A_STATUS);
    B.check("status_clean_at_lock", (st & 15) == S_LOCKED && !(st & ((1 << 5) | (1 << 7) | (1 << 12) | (1 << 13))),
            fmt("STATUS 0x%04x 2000 clk cycles after lock: LOL %d ERR %d WD_CLK %d WD_FB %d", st, (st >> 5) & 1,
                (st >> 7) & 1, (st >> 12) & 1, (st >> 13) & 1));
    return true;
}

static bool lock_from_reset(Bench& B, long max_clk) {
    B.reset();
    return lock_after(B, max_clk);
}

// A calibration against the clean run's: every count taken, in order (band search and trim trials alike), and the
// registers it leaves.
static std::string result_diff(const Bench::Result& a, const Bench::Result& b) {
    std::string d;
    size_t n = std::min(a.log.size(), b.log.size()), i = 0;
    while (i < n && a.log[i] == b.log[i]) ++i;
    if (i < n) d += fmt("count %d taken: %s (clean %s); ", (int)i, a.log[i].c_str(), b.log[i].c_str());
    else if (a.log.size() != b.log.size())
        d += fmt("%d counts taken (clean %d); ", (int)a.log.size(), (int)b.log.size());
    if (a.band != b.band) d += fmt("band %d (clean %d); ", a.band, b.band);
    if (a.trim != b.trim) d += fmt("TRIM 0x%02x (clean 0x%02x); ", a.trim, b.trim);
    if (a.clo != b.clo || a.cmid != b.cmid || a.chi != b.chi)
        d += fmt("trim counts %d %d %d (clean %d %d %d); ", a.clo, a.cmid, a.chi, b.clo, b.cmid, b.chi);
    if (a.u != b.u) d += fmt("u %d (clean %d); ", a.u, b.u);
    if (a.nlo != b.nlo || a.nmid != b.nmid || a.nhi != b.nhi)
        d += fmt("band counts %d %d %d (clean %d %d %d); ", a.nlo, a.nmid, a.nhi, b.nlo, b.nmid, b.nhi);
    return d;
}

int main(int argc, char** argv) {
    if (argc < 2) { std::fprintf(stderr, "usage: %s CASEFILE\n", argv[0]); return 2; }
    Case cs = read_case(argv[1]);
    Bench B(cs);
    B.band_shift = cs.get("band_shift", 0);
    const long MAXC = static_cast<long>(cs.get("max_clk", 2e6));
    const std::string& sc = cs.scenario;
    std::printf("scenario %s\n", sc.c_str());

    if (sc == "lock") {
        lock_from_reset(B, MAXC);
    } else if (sc == "no_band") {
        // a calibration that cannot succeed: ERROR with hold = 1, cause want_cause (1, no band, unless given)
        const int want = static_cast<int>(cs.get("want_cause", 1));
        B.reset();
        bool e = B.until([&] { return B.state() == S_ERROR || B.m->locked; }, MAXC);
        int st = B.rd(A_STATUS);
        B.check("error_state", e && B.state() == S_ERROR, fmt("state %d, not ERROR", B.state()));
        B.check("hold_in_error", B.m->hold == 1, "hold = 0");
        B.check("error_bit", (st >> 7) & 1, fmt("STATUS 0x%04x: ERR = 0", st));
        B.check("error_cause", ((st >> 8) & 7) == want, fmt("STATUS 0x%04x: cause not %d", st, want));
        B.check("never_acquired", B.m->locked == 0, "locked = 1");
    } else if (sc == "calibrate") {
        // one calibration from reset, to ACQUIRE (the loop is not judged: plants or settings far from the design's
        // take codes at the ends of the range); benches/logic.py holds it to model/rule.py
        B.reset();
        bool a = B.until([&] { return B.state() == S_ACQUIRE || B.state() == S_ERROR; }, MAXC);
        int st = B.rd(A_STATUS);
        B.check("calibrated", a && B.state() == S_ACQUIRE && (st & (1 << 6)) && !(st & (1 << 7)),
                fmt("state %d, STATUS 0x%04x: not ACQUIRE with DONE", B.state(), st));
    } else if (sc == "stop_clk") {
        if (lock_from_reset(B, MAXC)) {
            B.clk_on = false;
            B.update_mode();
            B.run_time(5e-6);
            B.check("clk_stop_hold", B.m->hold == 1, "hold = 0 with clk stopped 5 us");
            B.check("clk_stop_locked", B.m->locked == 0, "locked = 1 with clk stopped 5 us");
            B.check("clk_stop_lol", B.m->lol == 1, "lol = 0 with clk stopped 5 us");
            B.clk_on = true;
            B.kref = static_cast<long>(std::ceil(B.t / B.tref));
            if (B.kref % 2) B.kref++;
            B.update_mode();
            bool left = B.until([&] { return B.state() != S_LOCKED; }, 100);
            B.check("clk_restart_leaves_lock", left, "still LOCKED 100 clk cycles after clk came back");
            bool relock = B.until([&] { return B.state() == S_LOCKED || B.state() == S_ERROR; }, MAXC);
            int st = B.rd(A_STATUS);
            B.check("clk_stop_wd_bit", (st >> 12) & 1, fmt("STATUS 0x%04x: WD_CLK = 0", st));
            B.check("clk_restart_relock", relock && B.state() == S_LOCKED, "no lock after clk came back");
        }
    } else if (sc == "stop_fb") {
        if (lock_from_reset(B, MAXC)) {
            B.fb_on = false;
            B.clocks(300);
            B.check("fb_stop_locked", B.m->locked == 0, "locked = 1 300 clk cycles after fb_cnt stopped");
            B.check("fb_stop_lol", B.m->lol == 1, "lol = 0 300 clk cycles after fb_cnt stopped");
            B.check("fb_stop_hold", B.m->hold == 1, "hold = 0 300 clk cycles after fb_cnt stopped");
            bool e = B.until([&] { return B.state() == S_ERROR || B.m->locked; }, MAXC);
            int st = B.rd(A_STATUS);
            B.check("fb_stop_error", e && B.state() == S_ERROR && B.m->hold, "not ERROR with hold = 1");
            B.check("fb_stop_wd_bit", (st >> 13) & 1, fmt("STATUS 0x%04x: WD_FB = 0", st));
            B.check("fb_stop_zero_count", ((st >> 8) & 7) == 2, fmt("STATUS 0x%04x: cause not 2 (zero count)", st));
        }
    } else if (sc == "stuck_low") {
        if (lock_from_reset(B, MAXC)) {
            B.near_force = 0;
            int lol_n = (B.rd(A_LOCK_CFG) >> 8) & 15;
            B.clocks(lol_n + 6);
            B.check("stuck_low_lol", B.m->lol == 1 && B.m->locked == 0,
                    fmt("lol %d locked %d after LOL_N + 6 cycles", B.m->lol, B.m->locked));
            bool e = B.until([&] { return B.state() == S_ERROR || B.m->locked; }, MAXC);
            int st = B.rd(A_STATUS);
            B.check("stuck_low_ends_in_error", e && B.state() == S_ERROR && B.m->hold,
                    fmt("state %d hold %d", B.state(), B.m->hold));
            B.check("stuck_low_cause", ((st >> 8) & 7) == 7, fmt("STATUS 0x%04x: cause not 7 (no lock)", st));
        }
    } else if (sc == "stuck_high") {
        if (lock_from_reset(B, MAXC)) {
            int k_lock = (B.rd(A_LOCK_CFG) >> 12) & 15;
            B.near_force = 1;
            B.band_shift = cs.get("shift_after_lock");
            long win = 1L << k_lock, n = 0;
            bool fell = false;
            for (; n < 3 * win && !fell; ++n) { B.rise_edge(); fell = !B.m->locked; }
            B.check("stuck_high_caught", fell && B.m->lol, fmt("locked held %d clk cycles with near stuck at 1 "
                    "and the loop out of lock (window %d)", (int)n, (int)win));
            B.check("stuck_high_by_count", fell && n <= 2 * win + 8, fmt("caught after %d cycles", (int)n));
        }
    } else if (sc == "research") {
        if (lock_from_reset(B, MAXC)) {
            int band0 = B.m->b;
            std::printf("first_band %d\n", band0);
            B.band_shift = cs.get("shift_after_lock");
            bool l = B.until([&] { return (bool)B.m->lol; }, 20000);
            B.check("drift_sets_lol", l, "no lol within 20000 clk cycles of a drift out of reach");
            B.until([&] { return B.state() == S_BAND; }, 20000);
            bool again = B.until([&] { return B.state() == S_LOCKED || B.state() == S_ERROR; }, MAXC);
            B.check("research_relocks", again && B.state() == S_LOCKED, fmt("state %d", B.state()));
            B.check("research_new_band", B.m->b != band0, fmt("still band %d", band0));
            B.clocks(2000);
            B.check("research_final_error", std::fabs(B.last_e) < 0.01 * B.tref,
                    fmt("final error %.1f ps", B.last_e * 1e12));
            // STATUS.LOL is write-one-to-clear
            int s1 = B.rd(A_STATUS);
            B.wr(A_STATUS, 0x0000);
            int s2 = B.rd(A_STATUS);
            B.wr(A_STATUS, 1 << 5);
            int s3 = B.rd(A_STATUS);
            B.check("lol_w1c", ((s1 >> 5) & 1) && ((s2 >> 5) & 1) && !((s3 >> 5) & 1) && !B.m->lol,
                    fmt("STATUS.LOL %d, after writing 0: %d", (s1 >> 5) & 1, (s2 >> 5) & 1) +
                        fmt(", after writing 1: %d, pin %d", (s3 >> 5) & 1, B.m->lol));
        }
    } else if (sc == "registers") {
        B.reset();
        int err = 0, d;
        d = B.rd(A_ID, &err);
        B.check("reg_id", d == 0x5702 && !err, fmt("ID 0x%04x, pslverr %d", d, err));
        d = B.rd(A_CTRL);
        B.check("reg_ctrl_reset", d == 0x0003, fmt("CTRL 0x%04x after reset", d));
        B.wr(A_LOCK_CFG, 0x8A40);
        d = B.rd(A_LOCK_CFG);
        B.check("reg_lock_cfg_rw", d == 0x8A40, fmt("LOCK_CFG 0x%04x, wrote 0x8A40", d));
        B.wr(A_LOCK_CFG, 0xC880);
        int cal = B.rd(A_CAL_CFG);
        B.wr(A_CAL_CFG, (cal & 0xFF00) | 0x3F);
        d = B.rd(A_CAL_CFG);
        B.check("reg_cal_cfg_clamped", (d & 0xFF) == 0x8A, fmt("CAL_CFG 0x%04x after writing K_TRIM 15, K_BAND 3", d));
        B.wr(A_CAL_CFG, cal);
        d = B.rd(A_CAL_CFG);
        B.check("reg_cal_cfg_rw", d == cal, fmt("CAL_CFG 0x%04x, wrote 0x%04x", d, cal));
        d = B.rd(0x54, &err);
        B.check("reg_reserved_read", err == 1 && d == 0, fmt("0x54: prdata 0x%04x pslverr %d", d, err));
        // 0x10 and 0x14 held KD_INDEX and KD_TABLE (the 48-count table) in version 1: reserved now
        int e10 = 0, e14 = 0;
        int d10 = B.rd(0x10, &e10), d14 = B.rd(0x14, &e14);
        B.check("reg_old_kd_reserved", e10 == 1 && e14 == 1 && d10 == 0 && d14 == 0,
                fmt("0x10: prdata 0x%04x pslverr %d; 0x14: prdata 0x%04x pslverr %d", d10, e10, d14, e14));
        d = B.rd(0x06, &err);
        B.check("reg_unaligned_read", err == 1 && d == 0, fmt("0x06: prdata 0x%04x pslverr %d", d, err));
        int ctrl = B.rd(A_CTRL);
        B.apb(0x80, 0x0000, true, nullptr, &err);
        B.check("reg_reserved_write", err == 1 && B.rd(A_CTRL) == ctrl, fmt("pslverr %d", err));
        B.wr(A_ID, 0x1234);
        d = B.rd(A_ID);
        B.check("reg_id_read_only", d == 0x5702, fmt("ID 0x%04x after a write", d));
        B.wr(A_NMID, 0x1234);
        d = B.rd(A_NMID, &err);
        B.check("reg_nmid_read_only", d == 0 && err == 0, fmt("BAND_NMID 0x%04x, pslverr %d after a write", d, err));
        std::string ro;                     // the trim counts of the code in use: read only, 0 before a trim
        for (int a : {A_TRIM_CLO, A_TRIM_CMID, A_TRIM_CHI}) {
            B.wr(a, 0x1234);
            d = B.rd(a, &err);
            if (d != 0 || err) ro += fmt("0x%02x reads 0x%04x, pslverr %d; ", a, d, err);
        }
        B.check("reg_trim_counts_read_only", ro.empty(), ro + "after a write");
        B.wr(A_TRIM, 0x0C3F);               // TRIM_OVR_VAL 12; the code, KD_POS and ABOVE are read only
        d = B.rd(A_TRIM);
        B.check("reg_trim_rw", d == 0x0C00, fmt("TRIM 0x%04x after writing 0x0C3F (0x0C00 wanted)", d));
        B.wr(A_TRIM, 0x0000);
        d = B.rd(A_STATUS);
        B.check("reg_status_bias", (d & 15) == S_BIAS && !((d >> 5) & 1), fmt("STATUS 0x%04x during BIAS", d));
        d = B.rd(A_ULOCK);
        B.check("reg_ulock_reset", d == 0x0000, fmt("ULOCK 0x%04x before any calibration (reset 0x0000)", d));
        int tcfg = B.rd(A_TIME_CFG);
        B.wr(A_TIME_CFG, 0x0000);
        d = B.rd(A_TIME_CFG);
        B.check("reg_time_cfg_zero", d == 0x0101, fmt("TIME_CFG 0x%04x after writing 0 (0 is taken as 1)", d));
        // BIAS_WAIT 0 is 16 clk cycles: a RESTART, then BIAS must last 16 (BAND 18 edges after the write's access
        // edge: one for the restart, 17 for cnt 0..16)
        B.wr(A_CTRL, B.rd(A_CTRL) | 0x10);
        long r0 = B.rises;
        bool band = B.until([&] { return B.state() == S_BIAS; }, 10) &&
                    B.until([&] { return B.state() == S_BAND; }, 2000);
        B.check("bias_wait_zero", band && B.rises - r0 == 18,
                fmt("BAND %ld clk edges after RESTART with BIAS_WAIT 0 (18 for 16 cycles of BIAS)", B.rises - r0));
        B.wr(A_TIME_CFG, tcfg);
    } else if (sc == "override") {
        if (lock_from_reset(B, MAXC)) {
            int want_b = static_cast<int>(cs.get("ovr_band")), want_t = static_cast<int>(cs.get("ovr_code"));
            B.check("override_band", B.m->b == want_b, fmt("b = %d, override %d", B.m->b, want_b));
            B.check("override_code", B.m->t == want_t, fmt("t = %d, override %d", B.m->t, want_t));
            // no search: the override code alone was counted, at the three presets
            std::string w;
            for (auto& s : B.cal_log)
                if (s[0] == 't' && std::stoi(s.substr(2)) != want_t) w += s + "; ";
            int nt = 0;
            for (auto& s : B.cal_log) nt += s[0] == 't';
            B.check("override_counted_alone", w.empty() && nt == 3,
                    fmt("%d trim counts taken, others than code %d: ", nt, want_t) + w);
        }
    } else if (sc == "restart") {
        // Design review K9: a RESTART, or RUN = 0 for run0_clk cycles and then RUN = 1, at restart_n times spread
        // evenly over one state (restart_state) of a clean run on the same plant. Each trial starts from rst_n as
        // the clean run did (the same model: a second Verilated model's destructor deadlocks in Verilator 5.046's
        // scope table) and must end locked with the clean run's counts, every one in the same order (the band
        // search's and the trim's trials), band, band counts, TRIM (code, KD_POS, ABOVE), the code's three trim
        // counts and u, and STATUS without LOL, ERR, WD_CLK or WD_FB. The counts and the results printed for
        // benches/logic.py are the clean run's.
        // restart_offsets (optional): trial i comes offsets[i % k] clk cycles after the start of the count in
        // progress at its evenly spread time (a negative offset: at the spread time itself), so that a count's WAIT
        // and its first cycles, where a stale count would still be short of its end, are met.
        // restart_code 1: trial i comes offsets[i % k] clk cycles after the start of pll_code's work (its setup or a
        // trial's evaluation) number floor(i m / n) of the m in the clean run, so that the restarts meet the
        // arithmetic at several points of the search.
        // In every trial pll_meas and pll_code must be idle in the first cycle of BIAS (and in RESET after RUN = 0):
        // the count and the arithmetic in progress cancelled (a pll_code left running would only wait for the next
        // start, which the bench could not see otherwise).
        const int rstate = static_cast<int>(cs.get("restart_state"));
        const int n = static_cast<int>(cs.get("restart_n"));
        const long run0 = static_cast<long>(cs.get("run0_clk", 0));
        const bool at_code = cs.get("restart_code", 0) > 0;
        std::vector<double> offs;
        if (cs.kv.count("restart_offsets")) offs = cs.kv.at("restart_offsets");
        if (lock_from_reset(B, MAXC)) {
            B.dump_results();
            Bench::Result clean = B.result();
            const long t0 = B.enter_clk[rstate], t1 = B.leave_clk[rstate];
            B.check("restart_window", t0 >= 0 && t1 > t0, fmt("state %d not seen in the clean run", rstate));
            std::printf("restart_window state=%d clk=%ld..%ld\n", rstate, t0, t1);
            B.quiet = true;
            for (int i = 0; i < n && t1 > t0; ++i) {
                long at = t0 + (2 * i + 1) * (t1 - t0) / (2 * n);
                if (at_code && !B.code_starts.empty()) {
                    at = B.code_starts[(static_cast<size_t>(i) * B.code_starts.size()) / n] +
                         static_cast<long>(offs.empty() ? 0 : offs[i % offs.size()]);
                } else if (!offs.empty() && offs[i % offs.size()] >= 0) {
                    long start = t0;
                    for (long c : B.meas_starts) if (c <= at && c >= t0) start = c;
                    at = start + static_cast<long>(offs[i % offs.size()]);
                }
                const long r0 = B.rises;            // the clean run's clk count started at 0 with its reset
                B.reset();
                const int ctrl = B.rd(A_CTRL);
                B.until([&] { return B.rises - r0 >= at; }, at + 10);
                Vpll_ctrl___024root* r = B.m->rootp;
                const int st_at = B.state(), mst = B.meas_state(), cst = r->pll_ctrl__DOT__u_code__DOT__st;
                const int cph = r->pll_ctrl__DOT__u_code__DOT__ph;
                const int code_at = r->pll_ctrl__DOT__u_seq__DOT__code_i;
                const int pre_at = r->pll_ctrl__DOT__u_seq__DOT__preset_i;
                const int band_at = r->pll_ctrl__DOT__u_seq__DOT__trial;
                const int bpre_at = r->pll_ctrl__DOT__u_seq__DOT__bm ? 1 : r->pll_ctrl__DOT__u_seq__DOT__bp ? 2 : 0;
                bool again;                         // the controller did start again: RESET, then BIAS
                bool idle = true;                   // pll_meas and pll_code idle once it has (K9: cancelled)
                auto both_idle = [&] { return B.meas_state() == 0 && r->pll_ctrl__DOT__u_code__DOT__st == 0; };
                if (run0 > 0) {
                    B.wr(A_CTRL, ctrl & ~1);
                    B.clocks(run0);
                    again = B.state() == S_RESET;
                    idle = both_idle();
                    B.wr(A_CTRL, ctrl | 1);
                } else {
                    B.wr(A_CTRL, ctrl | 0x10);
                    again = true;
                }
                again = again && B.until([&] { return B.state() == S_BIAS; }, 4);
                idle = idle && both_idle();
                const bool end = B.until([&] { return B.m->locked || B.state() == S_ERROR; }, MAXC);
                const int st = B.rd(A_STATUS);
                Bench::Result x = B.result();
                std::string d = result_diff(x, clean);
                if (!end || !B.m->locked) d += fmt("not locked (state %d, STATUS 0x%04x); ", B.state(), st);
                if (st & ((1 << 5) | (1 << 7) | (1 << 12) | (1 << 13))) d += fmt("STATUS 0x%04x at lock; ", st);
                if (st_at != rstate) d += fmt("the restart came in state %d, not %d; ", st_at, rstate);
                if (!again) d += run0 > 0 ? "RUN = 0 did not give RESET, then BIAS; " : "RESTART did not give BIAS; ";
                if (!idle) d += "pll_meas or pll_code still busy in the new calibration's first cycle; ";
                std::printf("restart_trial i=%d clk=%ld state=%d code=%d preset=%d band=%d band_preset=%d meas=%d "
                            "pll_code=%d/%d -> code=%d band=%d u=%d status=0x%04x %s\n", i, at, st_at, code_at,
                            pre_at, band_at, bpre_at, mst, cst, cph, x.trim & 15, x.band, x.u, st,
                            d.empty() ? "same" : "DIFFERS");
                B.check(fmt("restart_%02d", i), d.empty(),
                        fmt("%s at clk %ld (state %d, code %d preset %d, band %d, meas %d, pll_code %d step %d): ",
                            run0 > 0 ? "RUN = 0" : "RESTART", at, st_at, code_at, pre_at, band_at, mst, cst, cph) +
                            d);
            }
        }
    } else if (sc == "restart_error") {
        // Design review K11: RESTART from ERROR (after a band search that cannot succeed) leaves ERROR, clears ERR
        // and ERR_CAUSE and runs BIAS again; with the cause removed (band_shift back to shift_after_error) the
        // calibration then ends locked.
        B.reset();
        bool e = B.until([&] { return B.state() == S_ERROR || B.m->locked; }, MAXC);
        int s0 = B.rd(A_STATUS);
        B.check("error_first", e && B.state() == S_ERROR && ((s0 >> 7) & 1) && ((s0 >> 8) & 7) == 1,
                fmt("state %d, STATUS 0x%04x: not ERROR cause 1", B.state(), s0));
        B.band_shift = cs.get("shift_after_error", 0);
        int ctrl = B.rd(A_CTRL);
        B.wr(A_CTRL, ctrl | 0x10);
        int s1 = B.rd(A_STATUS);
        B.check("restart_leaves_error", (s1 & 15) == S_BIAS && !((s1 >> 7) & 1) && ((s1 >> 8) & 7) == 0,
                fmt("STATUS 0x%04x after RESTART in ERROR (state %d, ERR %d, ERR_CAUSE %d)", s1, s1 & 15,
                    (s1 >> 7) & 1, (s1 >> 8) & 7));
        int c1 = B.rd(A_CTRL);
        B.check("restart_reads_0", c1 == ctrl, fmt("CTRL 0x%04x after writing 0x%04x (RESTART reads 0)", c1,
                                                    ctrl | 0x10));
        long r0 = B.rises;
        bool bias = (s1 & 15) == S_BIAS;
        bool band = B.until([&] { bias |= B.state() == S_BIAS; return B.state() == S_BAND || B.state() == S_ERROR; },
                            20000);
        B.check("restart_runs_bias", band && bias && B.state() == S_BAND,
                fmt("state %d %ld clk cycles after RESTART (BIAS seen %d), not BAND after BIAS", B.state(),
                    B.rises - r0, bias));
        lock_after(B, MAXC);
    } else if (sc == "w1c") {
        // Design review K11: each W1C bit of STATUS (LOL, WD_CLK, WD_FB) set by its event; then, with every cause
        // gone (locked again, clk and fb_cnt running), writing 0 (and 1 to every other bit) leaves each set, and
        // writing 1 to one clears that one alone.
        const int LOL = 1 << 5, WDC = 1 << 12, WDF = 1 << 13, ALL = LOL | WDC | WDF;
        if (lock_from_reset(B, MAXC)) {
            B.clk_on = false;                   // clk stopped 5 us: WD_CLK, LOL; AUTO searches again
            B.update_mode();
            B.run_time(5e-6);
            B.clk_on = true;
            B.kref = static_cast<long>(std::ceil(B.t / B.tref));
            if (B.kref % 2) B.kref++;
            B.update_mode();
            bool l1 = B.until([&] { return B.state() != S_LOCKED; }, 100) &&
                      B.until([&] { return B.state() == S_LOCKED || B.state() == S_ERROR; }, MAXC) &&
                      B.state() == S_LOCKED;
            B.check("w1c_relock_after_clk", l1, fmt("state %d after clk stopped 5 us", B.state()));
            B.fb_on = false;                    // fb_cnt stopped 100 clk cycles: WD_FB, LOL; back within the
            B.clocks(100);                      // first band count's WAIT
            B.fb_resume();
            bool l2 = B.until([&] { return B.state() == S_LOCKED || B.state() == S_ERROR; }, MAXC) &&
                      B.state() == S_LOCKED;
            B.check("w1c_relock_after_fb", l2, fmt("state %d after fb_cnt stopped 100 clk cycles", B.state()));
            B.clocks(2000);
            int s0 = B.rd(A_STATUS);
            B.check("w1c_all_set", (s0 & ALL) == ALL && (s0 & 15) == S_LOCKED,
                    fmt("STATUS 0x%04x: LOL, WD_CLK and WD_FB not all set, or not LOCKED", s0));
            B.wr(A_STATUS, 0x0000);
            int s1 = B.rd(A_STATUS);
            B.check("w1c_write_0_keeps", (s1 & ALL) == ALL, fmt("STATUS 0x%04x after writing 0x0000", s1));
            B.wr(A_STATUS, 0xFFFF & ~ALL);
            int s2 = B.rd(A_STATUS);
            B.check("w1c_other_bits_keep", (s2 & ALL) == ALL, fmt("STATUS 0x%04x after writing 0x%04x", s2,
                                                                  0xFFFF & ~ALL));
            B.wr(A_STATUS, LOL);
            int s3 = B.rd(A_STATUS);
            B.check("w1c_lol", (s3 & ALL) == (WDC | WDF) && !B.m->lol,
                    fmt("STATUS 0x%04x, pin lol %d after writing 1 to LOL", s3, B.m->lol));
            B.wr(A_STATUS, WDC);
            int s4 = B.rd(A_STATUS);
            B.check("w1c_wd_clk", (s4 & ALL) == WDF, fmt("STATUS 0x%04x after writing 1 to WD_CLK", s4));
            B.wr(A_STATUS, WDF);
            int s5 = B.rd(A_STATUS);
            B.check("w1c_wd_fb", (s5 & ALL) == 0, fmt("STATUS 0x%04x after writing 1 to WD_FB", s5));
            B.clocks(5000);
            int s6 = B.rd(A_STATUS);
            B.check("w1c_stay_clear", (s6 & ALL) == 0 && (s6 & 15) == S_LOCKED,
                    fmt("STATUS 0x%04x 5000 clk cycles after the clears", s6));
        }
    } else if (sc == "clean_start") {
        // Design review K12: CTRL = 0x0002 (RUN = 0) for 200 clk cycles, then 0x0003: a normal start. STATUS in BAND
        // and in TRIM (100 clk cycles after each begins: pll_code's setup with ring = 0, then the first trial code's
        // ring open and its first count's WAIT) shows the state alone, and after lock no LOL, ERR, WD_CLK or WD_FB
        // (lock_after).
        B.reset();
        B.wr(A_CTRL, 0x0002);
        B.clocks(200);
        int s0 = B.rd(A_STATUS);
        B.check("clean_start_reset", (s0 & 15) == S_RESET && B.m->pd, fmt("STATUS 0x%04x, pd %d with RUN = 0", s0,
                                                                          B.m->pd));
        B.wr(A_CTRL, 0x0003);
        bool band = B.until([&] { return B.state() == S_BAND; }, 20000);
        B.clocks(100);
        int s1 = B.rd(A_STATUS);
        B.check("clean_start_status_band", band && s1 == S_BAND, fmt("STATUS 0x%04x in BAND", s1));
        bool trim = B.until([&] { return B.state() == S_TRIM || B.state() == S_ERROR; }, MAXC);
        B.clocks(100);
        int s2 = B.rd(A_STATUS);
        B.check("clean_start_status_trim", trim && s2 == S_TRIM, fmt("STATUS 0x%04x in TRIM", s2));
        lock_after(B, MAXC);
    } else if (sc == "wd_fb") {
        // Design review K11 and K12 during calibration: fb_cnt stopped for wd_stop clk cycles, wd_offset cycles after
        // the start of count wd_count (from 0) of state wd_state (3 BAND, 2 TRIM), where the watchdog is armed.
        // WD_FB must be set. In TRIM the count ends at 0: ERROR, cause 2 (zero count), hold = 1; RESTART, WD_FB
        // cleared by writing 1, and the calibration again ends locked with STATUS clean (lock_after). In BAND the
        // count only loses edges: the search goes on with it, and benches/logic.py holds the band, the trim and the
        // code to model/rule.py on the counts taken; WD_FB is cleared after lock and STATUS must then be clean (or,
        // with want_cause, the calibration ends in ERROR with that cause: a band count at vpre_mid so short that the
        // band's count no longer rises across the presets).
        const int wst = static_cast<int>(cs.get("wd_state")), wcount = static_cast<int>(cs.get("wd_count"));
        const long woff = static_cast<long>(cs.get("wd_offset")), wstop = static_cast<long>(cs.get("wd_stop"));
        const int WDF = 1 << 13;
        B.reset();
        auto seen = [&] {
            int k = 0;
            for (int s : B.meas_start_state) k += s == wst;
            return k;
        };
        bool at = B.until([&] { return seen() > wcount || B.state() == S_ERROR; }, MAXC) && B.state() == wst;
        B.check("wd_count_reached", at, fmt("count %d of state %d not reached (state %d)", wcount, wst, B.state()));
        if (at) {
            B.clocks(woff);
            const int st_at = B.state(), mst = B.meas_state();
            B.fb_on = false;
            B.clocks(wstop);
            B.fb_resume();
            std::printf("wd_stop clk=%ld state=%d meas=%d code=%d preset=%d band=%d\n", B.rises, st_at, mst,
                        (int)B.m->rootp->pll_ctrl__DOT__u_seq__DOT__code_i,
                        (int)B.m->rootp->pll_ctrl__DOT__u_seq__DOT__preset_i,
                        (int)B.m->rootp->pll_ctrl__DOT__u_seq__DOT__trial);
            B.check("wd_stop_in_state", st_at == wst, fmt("fb_cnt stopped in state %d, not %d", st_at, wst));
            bool end = B.until([&] { return B.m->locked || B.state() == S_ERROR; }, MAXC);
            int s = B.rd(A_STATUS);
            if (wst == S_TRIM) {
                B.check("wd_trim_error", end && B.state() == S_ERROR && B.m->hold && ((s >> 8) & 7) == 2,
                        fmt("state %d, hold %d, STATUS 0x%04x: not ERROR cause 2 with hold = 1", B.state(),
                            B.m->hold, s));
                B.check("wd_trim_wd_fb", (s & WDF) != 0, fmt("STATUS 0x%04x: WD_FB = 0", s));
                B.wr(A_CTRL, B.rd(A_CTRL) | 0x10);
                B.wr(A_STATUS, WDF);
                int s1 = B.rd(A_STATUS);
                B.check("wd_trim_cleared", !(s1 & WDF), fmt("STATUS 0x%04x after RESTART and writing 1 to WD_FB", s1));
                lock_after(B, MAXC);
            } else if (cs.kv.count("want_cause")) {   // the band's counts no longer fit a band (want_cause)
                const int want = static_cast<int>(cs.get("want_cause"));
                B.check("wd_band_wd_fb", (s & WDF) != 0, fmt("STATUS 0x%04x: WD_FB = 0", s));
                B.check("wd_band_error", end && B.state() == S_ERROR && B.m->hold && ((s >> 8) & 7) == want,
                        fmt("state %d, hold %d, STATUS 0x%04x: not ERROR cause %d with hold = 1", B.state(),
                            B.m->hold, s, want));
            } else {
                B.check("wd_band_wd_fb", (s & WDF) != 0, fmt("STATUS 0x%04x: WD_FB = 0", s));
                B.check("wd_band_locked", end && B.m->locked, fmt("state %d after the band search", B.state()));
                B.wr(A_STATUS, WDF);
                B.clocks(2000);
                int s1 = B.rd(A_STATUS);
                B.check("wd_band_clean", (s1 & 15) == S_LOCKED && !(s1 & ((1 << 5) | (1 << 7) | (1 << 12) | WDF)),
                        fmt("STATUS 0x%04x 2000 clk cycles after clearing WD_FB", s1));
            }
        }
    } else if (sc == "relock_no_auto") {
        // LOCK_TIME without AUTO (design review, Review of the calibrated loop, the minor points): near missing
        // LOL_N cycles in LOCKED gives lol and a new acquisition without a band search; LOCK_TIME then counts from
        // the start of that acquisition, not from the last band search.
        if (lock_from_reset(B, MAXC)) {
            int lt1 = B.rd(A_LOCK_TIME), cfg = B.rd(A_LOCK_CFG);
            int lock_n = cfg & 0xFF, lol_n = (cfg >> 8) & 15;
            B.clocks(3000);
            B.near_force = 0;
            B.clocks(lol_n + 6);
            B.check("relock_lol", B.m->lol && B.state() == S_ACQUIRE,
                    fmt("lol %d, state %d after near missing %d cycles", B.m->lol, B.state(), lol_n + 6));
            B.near_force = -1;
            bool band = false;
            bool l = B.until([&] { band |= B.state() == S_BAND; return B.state() == S_LOCKED || B.state() == S_ERROR; },
                             20000);
            B.check("relock_locked", l && B.state() == S_LOCKED && !band,
                    fmt("state %d, band searched %d", B.state(), band));
            int lt2 = B.rd(A_LOCK_TIME);
            std::printf("lock_time first=%d again=%d\n", lt1, lt2);
            B.check("lock_time_from_acquisition", lt2 >= lock_n && lt2 <= lock_n + 16,
                    fmt("LOCK_TIME %d after a new acquisition (LOCK_N %d; near back 6 cycles after lol); %d at "
                        "the first lock", lt2, lock_n, lt1));
        }
    } else {
        std::fprintf(stderr, "unknown scenario %s\n", sc.c_str());
        return 2;
    }
    if (sc != "registers" && sc != "restart") B.dump_results();
    std::printf("case_failures = %d\nend\n", B.failures);
    return 0;
}
