// A small driver of the C++ plant for tests/test_plant_cpp.py: reads "name value" lines (the fields of
// plant::Params, and e0, v0, cycles, step, step_at) on stdin, prints "k e_k v_k" for each cycle, as model/plant.py run.
#include <cstdio>
#include <iostream>
#include <map>
#include <string>

#include "plant.h"

int main() {
    std::map<std::string, double> kv;
    std::string name;
    double value;
    while (std::cin >> name >> value) kv[name] = value;
    plant::Params p;
    auto get = [&](const char* k, double& x) { if (kv.count(k)) x = kv[k]; };
    get("fref", p.fref); get("icp", p.icp); get("c_lf", p.c_lf); get("f0", p.f0); get("k1", p.k1);
    get("k2", p.k2); get("v0", p.v0); get("d0", p.d0); get("kd", p.kd); get("t_div", p.t_div);
    get("e_off", p.e_off); get("v_min", p.v_min); get("v_max", p.v_max);
    if (kv.count("n")) p.n = static_cast<int>(kv["n"]);
    const double e0 = kv["e0"], vstart = kv["vstart"], stepv = kv["step"];
    const int cycles = static_cast<int>(kv["cycles"]), step_at = static_cast<int>(kv["step_at"]);
    auto t_ref = [&](int k) { return k * p.tref() + (k >= step_at ? stepv : 0.0); };
    plant::State s = plant::start(p, t_ref(0), e0, vstart);
    for (int k = 0; k < cycles; ++k) {
        const double v = s.v;
        const double e = plant::step(p, t_ref(k), s);
        std::printf("%d %.17g %.17g\n", k, e, v);
    }
    return 0;
}
