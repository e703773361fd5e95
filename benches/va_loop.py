"""The behavioural Woolatch loop: the Verilog-A oscillator with an ideal detector, pump and delay line.

Used to close the loop before any transistor is in it, and for design review R11: a phase step of
the reference run at two reltol settings must give step responses within 1 % of the step.
Blocks (Woolatch architecture, Loop): tri-state detector of XSPICE flip-flops with a 150 ps reset,
pump Icp into one C_lf (no resistor), the oscillator's fout(vctrl)/N from va/vco_fb.va, and the
delay line as a behavioural voltage-controlled delay of the divided edge, d0 - Kd (vctrl - vmid): a
ramp that starts at the divided edge (1 V/ns, reset while the divided clock is low) and a comparator
whose threshold is that delay in ns.
"""
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import wave  # noqa: E402

FIRST_CUT = dict(icp=375e-6, c_lf=4e-12, kvco=200e6, f0=6.4e9, n=32, fref=200e6, kd=1.6e-9, vmid=0.6, d0=1.0e-9)


def deck(osdi, reltol, t_step, step_s, t_end, p=FIRST_CUT, v0=0.6, x0=1.0, y0=0.0):
    """A plain ngspice deck of the loop with a reference phase step of step_s at t_step."""
    tref = 1 / p["fref"]
    return f"""* Woolatch behavioural loop, reference phase step {step_s*1e12:.0f} ps at {t_step*1e9:.0f} ns
Vdd vdd 0 1.2
* reference: a clean 200 MHz clock, and the same clock delayed by the step; switched while both are low
Vr1 r1 0 PULSE(0 1.2 {0.5*tref} 20p 20p {0.5*tref-20e-12} {tref})
Vr2 r2 0 PULSE(0 1.2 {0.5*tref+step_s} 20p 20p {0.5*tref-20e-12} {tref})
Bref ref 0 V = time < {t_step} ? v(r1) : v(r2)
N1 vctrl fbdiv x y vcofb
.model vcofb vco_fb f0={p['f0']} k1={p['kvco']} k2=0 vref={p['vmid']} n={p['n']}
* the delay line: a ramp of 1 V/ns from the divided edge (1 mA into 1 pF, reset through 50 ohm while fbdiv is low)
* and a comparator at d0 - Kd (vctrl - vmid), in ns: a shorter delay (vctrl up) advances the feedback edge
Cramp ramp 0 1p
Bramp 0 ramp I = 1m * 0.5 * (1 + tanh(50 * (v(fbdiv) - 0.6))) - 0.5 * (1 - tanh(50 * (v(fbdiv) - 0.6))) * v(ramp) / 50
Bline fbd 0 V = 0.6 * (1 + tanh(40 * (v(ramp) - 1e9 * ({p['d0']} - {p['kd']} * (v(vctrl) - {p['vmid']})))))
.ic v(x)={x0} v(y)={y0} v(vctrl)={v0}
* ideal tri-state detector: two flip-flops, reset by the AND of both outputs after 150 ps
aref [ref fbd vdd] [refd fbdd hid] adc1
.model adc1 adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
aup hid refd zero rst upd nupd dff1
adn hid fbdd zero rst dnd ndnd dff1
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aand [upd dnd] rst and1
.model and1 d_and(rise_delay=150p fall_delay=1p)
azero zero dzero
.model dzero d_pulldown
ada [upd dnd] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)
* ideal pump into the one loop capacitor
Bcp 0 vctrl I = {p['icp']}*(v(up)-v(dn))
Clf vctrl 0 {p['c_lf']}
.option method=trap reltol={reltol}
.control
set num_threads=1
pre_osdi {osdi}
tran 5p {t_end}
wrdata va_loop.txt v(ref) v(fbd) v(vctrl)
.endc
.end
"""


def run(workdir, osdi, reltol, t_step=1.0e-6, step_s=500e-12, t_end=3.0e-6, **kw):
    """Run the deck in workdir; return (edge times, phase error per reference edge) in seconds."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cir = workdir / "va_loop.cir"
    cir.write_text(deck(osdi, reltol, t_step, step_s, t_end, **kw))
    proc = subprocess.run(["ngspice", "-b", cir.name, "-o", "va_loop.log"], cwd=workdir,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (workdir / "va_loop.log").read_text(errors="replace")
    if proc.returncode != 0 or "error" in log.lower().split("reference value")[0]:
        raise RuntimeError(f"ngspice failed in {workdir}")
    d = np.loadtxt(workdir / "va_loop.txt")
    t, ref, fbd = d[:, 0], d[:, 1], d[:, 3]
    t_ref = wave.crossings(t, ref, 0.6)
    t_fb = wave.crossings(t, fbd, 0.6)
    err = wave.edge_offsets(t_fb, t_ref)
    return t_fb, err


def step_difference_pct(a, b, step_s, t_from):
    """Largest difference of two runs' phase error after t_from, as a share of the step."""
    (ta, ea), (tb, eb) = a, b
    k = min(ta.size, tb.size)
    keep = ta[:k] > t_from
    return float(np.max(np.abs(ea[:k][keep] - eb[:k][keep])) / step_s * 100)


if __name__ == "__main__":
    osdi = str(ROOT / "build/va/vco_fb.osdi")
    base = run(ROOT / "build/va_loop/reltol_1e-3", osdi, 1e-3)
    tight = run(ROOT / "build/va_loop/reltol_1e-5", osdi, 1e-5)
    print(f"r11_step_difference_pct = {step_difference_pct(base, tight, 500e-12, 0.9e-6):.4g}")
