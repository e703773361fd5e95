// pll_code alone in Verilator, for tests/test_code_rtl.py: for each line on stdin,
//   "n_lo n_mid n_hi k_trim k_band g_q8 tdiv_q8 zeta2_q8" and 48 trim counts (code 0..15, each lo mid hi),
// one start pulse with the trim-count table answering rcode combinationally (as pll_kd_table's read port does;
// pll_code registers the answer the cycle after rcode changes), then "err code u cycles" when done rises: cycles
// is the number of clk cycles after the one that took start (at most 343 for the sequenced pll_code, design
// review K10; the loop gives up at 1000 and prints what it has, which the test's bound then fails).
#include <cstdio>

#include "Vpll_code.h"
#include "verilated.h"

int main() {
    VerilatedContext ctx;
    Vpll_code m{&ctx};
    m.clk = 0; m.rst_n = 0; m.start = 0; m.cancel = 0; m.eval();
    m.rst_n = 1; m.eval();
    unsigned nl, nm, nh, kt, kb, g, td, z2, c[48];
    auto tick = [&] { m.clk = 1; m.eval(); m.clk = 0; m.eval(); };
    auto table = [&] {
        const int r = m.rcode;
        m.c_lo = c[3 * r]; m.c_mid = c[3 * r + 1]; m.c_hi = c[3 * r + 2];
        m.eval();
    };
    while (std::scanf("%u %u %u %u %u %u %u %u", &nl, &nm, &nh, &kt, &kb, &g, &td, &z2) == 8) {
        for (unsigned& x : c)
            if (std::scanf("%u", &x) != 1) return 2;
        m.n_lo = nl; m.n_mid = nm; m.n_hi = nh; m.k_trim = kt; m.k_band = kb;
        m.g_q8 = g; m.tdiv_q8 = td; m.zeta2_q8 = z2;
        table();
        m.start = 1; tick(); m.start = 0; table();
        int n = 0;
        while (!m.done && n < 1000) { tick(); table(); ++n; }
        std::printf("%d %d %d %d\n", (int)m.err, (int)m.code, (int)m.u, n);
    }
    m.final();
    return 0;
}
