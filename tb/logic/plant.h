// The loop's per-cycle difference equation: a C++ port of model/plant.py, line for line (one step a reference
// cycle). Shared by the logic bench (tb/logic/harness.cpp) and tests/test_plant_cpp.py (tb/logic/plant_step.cpp).
#pragma once
#include <algorithm>

namespace plant {

struct Params {
    double fref = 200e6;     // reference, Hz
    int n = 32;              // feedback division
    double icp = 375e-6;     // pump current, A
    double c_lf = 4e-12;     // the one loop capacitor, F
    double f0 = 6.4e9;       // oscillator frequency at v0 on the band, Hz
    double k1 = 250e6;       // its slope at v0, Hz/V
    double k2 = 0.0;         // its curvature, Hz/V^2
    double v0 = 0.60;        // the curve's and the line's centre, V
    double d0 = 3.0e-9;      // line delay at v0, s
    double kd = 2.4e-9;      // line gain, s/V (the delay falls as vctrl rises)
    double t_div = 1.0e-9;   // divider latency, tank to divided edge, s
    double e_off = 0.0;      // pump's static offset, s
    double v_min = 0.10;     // pump compliance, V
    double v_max = 1.10;

    double tref() const { return 1.0 / fref; }
    double f(double v) const { double dv = v - v0; return f0 + k1 * dv + k2 * dv * dv; }
    double tau(double v) const { return t_div + d0 - kd * (v - v0); }
};

// State before cycle k: a_k (the divided edge), b_k (the feedback edge at the detector), v_k (vctrl).
struct State {
    double a, b, v;
};

// Start: the first cycle's error e0 against the reference edge t0, vctrl v0.
inline State start(const Params& p, double t0, double e0, double v0) {
    State s;
    s.v = v0;
    s.b = t0 + e0;
    s.a = s.b - p.tau(v0);
    return s;
}

// One reference cycle with its reference edge at t_k: returns e_k and advances the state to cycle k+1.
inline double step(const Params& p, double t_k, State& s) {
    const double T = p.tref();
    const double e = s.b - t_k;
    const double q = p.icp * std::clamp(e - p.e_off, -T, T);
    const double vn = std::clamp(s.v + q / p.c_lf, p.v_min, p.v_max);
    const double t_act = std::max(t_k, s.b);
    const double done = p.f(s.v) * (t_act - s.a);   // oscillator cycles since a_k when the pump has acted
    double an;
    if (done >= p.n)                                 // the divided edge left before the pump acted
        an = s.a + p.n / p.f(s.v);
    else
        an = t_act + (p.n - done) / p.f(vn);
    s.b = an + p.tau(vn);
    s.a = an;
    s.v = vn;
    return e;
}

}  // namespace plant
