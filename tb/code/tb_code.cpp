// pll_code alone in Verilator, for tests/test_code_rtl.py, driven as pll_seq drives it. For each line on stdin,
//   "n_lo n_mid n_hi k_trim k_band g_q8 tdiv_q8 zeta2_q8 ovr ovr_code" and 48 trim counts (code 0..15, each lo mid
//   hi),
// one start pulse; then each req is answered, 1 to 4 clk cycles later (the vector's number mod 4, plus 1), with the
// requested code's three counts on c_lo, c_mid, c_hi (held until the next req) and a counted pulse, as pll_seq does
// after counting the code at the three presets. In step 22 of each trial's evaluation it reads the trial's E > 0,
// E (23 bits), above and the metric (the accumulator). When done rises it prints one line:
//   "err u_ok code u pos above clo cmid chi setup_edges req_edges done_edges ntrials" and for each trial
//   "code epos e metric above",
// setup_edges: clk edges from the one that takes start to the one that sets the first req (or done); req_edges: the
// most from an edge that takes counted to the one that sets the next req; done_edges: from the last edge that takes
// counted to the one that sets done (-1 without a trial). The loop gives up after 2000 cycles and prints what it has
// (which the test then fails).
#include <cstdint>
#include <cstdio>
#include <vector>

#include "Vpll_code.h"
#include "Vpll_code___024root.h"
#include "verilated.h"

struct Trial {
    int code, epos, above;
    unsigned e;
    uint64_t metric;
};

int main() {
    VerilatedContext ctx;
    Vpll_code m{&ctx};
    m.clk = 0; m.rst_n = 0; m.start = 0; m.cancel = 0; m.counted = 0; m.ovr = 0; m.eval();
    m.rst_n = 1; m.eval();
    unsigned nl, nm, nh, kt, kb, g, td, z2, ov, oc, c[48];
    auto tick = [&] { m.clk = 1; m.eval(); m.clk = 0; m.eval(); };
    long vec = 0;
    while (std::scanf("%u %u %u %u %u %u %u %u %u %u", &nl, &nm, &nh, &kt, &kb, &g, &td, &z2, &ov, &oc) == 10) {
        for (unsigned& x : c)
            if (std::scanf("%u", &x) != 1) return 2;
        m.n_lo = nl; m.n_mid = nm; m.n_hi = nh; m.k_trim = kt; m.k_band = kb;
        m.g_q8 = g; m.tdiv_q8 = td; m.zeta2_q8 = z2; m.ovr = ov; m.ovr_code = oc;
        m.start = 1; m.eval(); tick(); m.start = 0; m.eval();
        const int delay = static_cast<int>(vec % 4) + 1;
        std::vector<Trial> trials;
        int n = 0, setup = -1, since = -1, max_req = 0, answer_in = -1;
        while (!m.done && n < 2000) {
            Vpll_code___024root* r = m.rootp;
            if (r->pll_code__DOT__st == 5 && r->pll_code__DOT__ph == 22)   // C_EVAL, step 22: the trial's result
                trials.push_back({(int)m.rcode, (int)r->pll_code__DOT__ev_q, (int)r->pll_code__DOT__ab_q,
                                  (unsigned)r->pll_code__DOT__h_q, (uint64_t)r->pll_code__DOT__acc});
            if (m.req) {
                if (setup < 0) setup = n;
                if (since > max_req) max_req = since;
                since = -1;
                answer_in = delay;
            }
            if (answer_in == 0) {                                           // the code counted: its counts, counted
                const int k = m.rcode;
                m.c_lo = c[3 * k]; m.c_mid = c[3 * k + 1]; m.c_hi = c[3 * k + 2];
                m.counted = 1;
                m.eval();
            }
            tick();
            if (answer_in == 0) { m.counted = 0; m.eval(); since = 0; }
            else if (since >= 0) ++since;
            if (answer_in >= 0) --answer_in;
            ++n;
        }
        if (setup < 0) setup = n;
        std::printf("%d %d %d %d %d %d %d %d %d %d %d %d %d", (int)m.err, (int)m.u_ok, (int)m.code, (int)m.u,
                    (int)m.code_pos, (int)m.code_above, (int)m.code_lo, (int)m.code_mid, (int)m.code_hi, setup,
                    max_req, since, (int)trials.size());
        for (auto& t : trials)
            std::printf(" %d %d %u %llu %d", t.code, t.epos, t.e, (unsigned long long)t.metric, t.above);
        std::printf("\n");
        ++vec;
    }
    m.final();
    return 0;
}
