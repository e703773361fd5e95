// Logic bench of pll_ctrl (Verilator): closes the loop around the per-cycle plant (plant.h, a port of
// model/plant.py) and runs one case, read from a case file (written by benches/logic.py):
//   "key value ..." lines: the plant (n icp c_lf t_div e_off tw v_min v_max v0 k2, and per band f0 k1, per code
//   dlo dmid dhi kd, the line's delay and Kd, and rlo rmid rhi, the ring's own period at 0.45 / 0.60 / 0.75 V as
//   the model bench measured it), fref, e0 (the error when hold falls), scenario, and "wr ADDR DATA" writes.
// Around the plant it makes what the controller sees:
//   fb_cnt  pd = 1: nothing; ring = 1: the ring of the code and preset at its measured period (rlo/rmid/rhi, the
//           vcdl bench's ring deck with its closing gates and load, not 2 x the line's delay), through the /16
//           prescaler, starting 19 ns after ring rises; hold = 1: the oscillator at f(band, preset) / (N*16), at
//           whichever preset vsel selects (vpre_lo, vpre_mid or vpre_hi: plant.h's f, curvature k2 included);
//           hold = 0: every 8th feedback edge b_k of the plant toggles fb_cnt (the /16 prescaler).
//   near    |e_k| < Tw at each reference edge while hold = 0; 0 while hold = 1 (the detector is cleared).
//   clk     fref/2: a reference edge every half period, rising on even ones.
// It prints the counts as the controller takes them, the registers it reads back, "check NAME pass|FAIL reason"
// for the case's own checks, "result ..." and "end". benches/logic.py adds the comparison with model/rule.py.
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

enum { S_RESET = 0, S_BIAS, S_TRIM, S_BAND, S_CODE, S_ACQUIRE, S_LOCKED, S_ERROR };
enum { A_CTRL = 0x00, A_STATUS = 0x04, A_BAND = 0x08, A_TRIM = 0x0C, A_KD_INDEX = 0x10, A_KD_TABLE = 0x14,
       A_KVCO = 0x18, A_NLO = 0x1C, A_NHI = 0x20, A_LOCK_CFG = 0x24, A_CAL_CFG = 0x28, A_LOOP_CFG = 0x2C,
       A_ZETA_CFG = 0x30, A_TIME_CFG = 0x34, A_LOCK_TIME = 0x38, A_ID = 0x3C, A_ULOCK = 0x40, A_NMID = 0x44 };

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
    bool prev_done = false;
    // second review case 3: time from the last change of ring, t or vsel to the start of a trim count, and the
    // shortest time ring stayed low at a code change
    int prev_ring = 0, prev_t = -1, prev_vsel = -1, prev_mst = 0;
    double t_change = 0, t_ring_fall = 0, min_settle = INF, min_open = INF;
    long rises = 0;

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
        m->fb_cnt = 0; m->__SYM__near = 0;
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
        else if (nm == RING) fb_next = t + 19e-9 + half_period();   // the line's start timer, then the ring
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
        bool done = r->pll_ctrl__DOT__u_meas__DOT__done;
        if (done && !prev_done) {
            int cnt = r->pll_ctrl__DOT__u_meas__DOT__count;
            if (st == S_BAND)
                std::printf("meas band=%d preset=%s count=%d\n", (int)r->pll_ctrl__DOT__u_seq__DOT__trial,
                            r->pll_ctrl__DOT__u_seq__DOT__bm ? "mid" : r->pll_ctrl__DOT__u_seq__DOT__bp ? "hi" : "lo",
                            cnt);
            else if (st == S_TRIM)
                std::printf("trimmeas code=%d preset=%d count=%d\n", (int)r->pll_ctrl__DOT__u_seq__DOT__code_i,
                            (int)r->pll_ctrl__DOT__u_seq__DOT__preset_i, cnt);
        }
        prev_done = done;
        int ring = m->ring, tc = m->t, vs = m->vsel, mst = r->pll_ctrl__DOT__u_meas__DOT__st;
        if (ring != prev_ring || tc != prev_t || vs != prev_vsel) t_change = t;
        if (!ring && prev_ring) t_ring_fall = t;
        if (ring && !prev_ring && t_ring_fall > 0) min_open = std::min(min_open, t - t_ring_fall);
        if (st == S_TRIM && mst == 2 && prev_mst != 2) min_settle = std::min(min_settle, t - t_change);
        prev_ring = ring; prev_t = tc; prev_vsel = vs; prev_mst = mst;
        if (st != prev_st) {
            if (st == S_BAND) std::printf("search_start clk=%ld\n", rises);
            std::printf("state %d clk=%ld\n", st, rises);
        }
        prev_st = st;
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
        m->__SYM__near = near;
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
    void dump_results() {
        int st = rd(A_STATUS);
        std::printf("result status=0x%04x state=%d band=%d code=%d nlo=%d nmid=%d nhi=%d kvco=%d u=%d lock_time=%d "
                    "locked=%d lol=%d hold=%d e_ps=%.3f tref_ps=%.3f\n",
                    st, st & 15, rd(A_BAND) & 15, rd(A_TRIM) & 15, rd(A_NLO), rd(A_NMID), rd(A_NHI), rd(A_KVCO),
                    rd(A_ULOCK),
                    rd(A_LOCK_TIME), (int)m->locked, (int)m->lol, (int)m->hold, last_e * 1e12, tref * 1e12);
        for (int c = 0; c < 16; ++c) {
            int v[3];
            for (int p = 0; p < 3; ++p) { wr(A_KD_INDEX, (p << 4) | c); v[p] = rd(A_KD_TABLE); }
            std::printf("kd code=%d lo=%d mid=%d hi=%d\n", c, v[0], v[1], v[2]);
        }
    }
};

template <class... A>
static std::string fmt(const char* f, A... a) {
    char buf[300];
    std::snprintf(buf, sizeof buf, f, a...);
    return buf;
}

// Lock from reset: the whole calibration, then lock; the loop then stays locked for 2000 clk cycles.
static bool lock_from_reset(Bench& B, long max_clk) {
    B.reset();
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
    B.check("trim_ring_open", std::isfinite(B.min_open) && B.min_open >= 2 * slowest,
            fmt("ring low for %.1f ns at a code change, slowest line %.1f ns", B.min_open * 1e9, slowest * 1e9));
    return true;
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
        B.reset();
        bool e = B.until([&] { return B.state() == S_ERROR || B.m->locked; }, MAXC);
        int st = B.rd(A_STATUS);
        B.check("error_state", e && B.state() == S_ERROR, fmt("state %d, not ERROR", B.state()));
        B.check("hold_in_error", B.m->hold == 1, "hold = 0");
        B.check("error_bit", (st >> 7) & 1, fmt("STATUS 0x%04x: ERR = 0", st));
        B.check("error_cause_no_band", ((st >> 8) & 7) == 1, fmt("STATUS 0x%04x: cause not 1 (no band)", st));
        B.check("never_acquired", B.m->locked == 0, "locked = 1");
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
        B.check("reg_id", d == 0x5701 && !err, fmt("ID 0x%04x, pslverr %d", d, err));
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
        d = B.rd(0x48, &err);
        B.check("reg_reserved_read", err == 1 && d == 0, fmt("0x48: prdata 0x%04x pslverr %d", d, err));
        d = B.rd(0x06, &err);
        B.check("reg_unaligned_read", err == 1 && d == 0, fmt("0x06: prdata 0x%04x pslverr %d", d, err));
        int ctrl = B.rd(A_CTRL);
        B.apb(0x80, 0x0000, true, nullptr, &err);
        B.check("reg_reserved_write", err == 1 && B.rd(A_CTRL) == ctrl, fmt("pslverr %d", err));
        B.wr(A_ID, 0x1234);
        d = B.rd(A_ID);
        B.check("reg_id_read_only", d == 0x5701, fmt("ID 0x%04x after a write", d));
        B.wr(A_NMID, 0x1234);
        d = B.rd(A_NMID, &err);
        B.check("reg_nmid_read_only", d == 0 && err == 0, fmt("BAND_NMID 0x%04x, pslverr %d after a write", d, err));
        B.wr(A_KD_INDEX, 0x2B);
        d = B.rd(A_KD_INDEX);
        B.check("reg_kd_index_rw", d == 0x2B, fmt("KD_INDEX 0x%04x", d));
        d = B.rd(A_STATUS);
        B.check("reg_status_bias", (d & 15) == S_BIAS && !((d >> 5) & 1), fmt("STATUS 0x%04x during BIAS", d));
    } else if (sc == "override") {
        if (lock_from_reset(B, MAXC)) {
            int want_b = static_cast<int>(cs.get("ovr_band")), want_t = static_cast<int>(cs.get("ovr_code"));
            B.check("override_band", B.m->b == want_b, fmt("b = %d, override %d", B.m->b, want_b));
            B.check("override_code", B.m->t == want_t, fmt("t = %d, override %d", B.m->t, want_t));
        }
    } else {
        std::fprintf(stderr, "unknown scenario %s\n", sc.c_str());
        return 2;
    }
    if (sc != "registers") B.dump_results();
    std::printf("case_failures = %d\nend\n", B.failures);
    return 0;
}
