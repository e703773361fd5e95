// Woolatch: Verilog-A stand-in for the oscillator and its divide-by-N, used by the loop bench to settle the loop.
// It integrates the divided phase as a bounded quadrature state (x, y) rotating at fout(vctrl)/N, so the phase
// never grows without bound (design review R11), and shapes its output from that state with tanh():
// continuous-time only (OpenVAF miscompiles cross, timer, transition, idtmod and absdelay).
//   fout(v) = f0 + k1 (v - vref) + k2 (v - vref)^2, fitted by the loop bench to the transistor oscillator bench.
//   dx/dt = -w y + a (1 - x^2 - y^2) x,   dy/dt = w x + a (1 - x^2 - y^2) y,   w = 2 pi fout / N
// The state may turn m = 1, 2 or 4 times slower than the output (w = 2 pi fout / (N m)) and the output takes
// sin(m phi) by the double-angle rule: the trapezoidal rule's phase lag per step falls as (w h)^2, so a slower
// state keeps the frequency within a few hundred kHz at the 50-100 ps steps of a loop run between edges.
// The output rises as sin(m phi) crosses zero upwards; x and y are terminals so that a deck can set them by .ic.
// The output is the divided oscillator alone: a deck that needs a proportional path (the behavioural loop)
// builds its own delay of this edge.
`include "disciplines.vams"
`include "constants.vams"

module vco_fb(vctrl, out, x, y);
  input vctrl;
  output out;
  inout x, y;
  electrical vctrl, out, x, y;

  parameter real f0 = 6.4e9;     // fitted frequency at vref, Hz
  parameter real k1 = 200e6;     // fitted slope, Hz/V
  parameter real k2 = 0.0;       // fitted curvature, Hz/V^2
  parameter real vref = 0.6;     // centre of the fit, V
  parameter real n = 32;         // feedback division ratio
  parameter real vhi = 1.2;      // output high level, V
  parameter real gain = 40;      // edge sharpness of the output shaper
  parameter real areg = 0.05;    // amplitude regulation rate as a share of w
  parameter integer m = 1 from [1:4] exclude 3;  // state turns per output cycle, inverted: 1, 2 or 4

  real v, fout, w, r2, r, s, s1, c1, s2, c2;

  analog begin
    v = V(vctrl);
    fout = f0 + k1 * (v - vref) + k2 * (v - vref) * (v - vref);
    w = 2 * `M_PI * fout / (n * m);
    r2 = V(x) * V(x) + V(y) * V(y);
    // each state node carries one branch to ground whose current must vanish: the two equations above
    I(x) <+ ddt(V(x)) + w * V(y) - areg * w * (1 - r2) * V(x);
    I(y) <+ ddt(V(y)) - w * V(x) - areg * w * (1 - r2) * V(y);
    r = sqrt(r2 + 1e-12);
    s1 = V(y) / r;
    c1 = V(x) / r;
    s2 = 2 * s1 * c1;
    c2 = c1 * c1 - s1 * s1;
    if (m == 1)
      s = s1;
    else if (m == 2)
      s = s2;
    else
      s = 2 * s2 * c2;
    V(out) <+ 0.5 * vhi * (1 + tanh(gain * s));
    // The output's edge lasts about 40 ps (gain 40); at a 50 ps step its timing scattered the settled loop's errors
    // by 3 ps rms from cycle to cycle. Steps of 10 ps while |s| < 0.1 resolve it: 2 ps there gave the same settled
    // error to 0.01 ps, for about 20 % more CPU time (hand runs of the loop bench's settling deck at ss).
    if (abs(s) < 0.1) $bound_step(10e-12);
  end
endmodule
