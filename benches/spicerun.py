"""Shared plumbing of Woolatch's command benches.

A bench writes plain ngspice decks into $SIGNOFF_DIR, each starting with the corner's
header and the cell netlist that signoff hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
runs them one ngspice thread each, reads the wrdata files back and prints `name = number`.
Any failed simulation or unreadable result raises, and the bench exits non-zero.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def need_env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return val


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "ihp-sg13g2").is_dir():
        raise BenchError(f"$PDK_ROOT ({root}) holds no ihp-sg13g2 kit")
    return pathlib.Path(root, "ihp-sg13g2")


def corner():
    """The corner signoff runs: name, vdd, temperature, seed."""
    return {
        "name": need_env("SIGNOFF_CORNER"),
        "vdd": float(need_env("SIGNOFF_VDD")),
        "temp": float(need_env("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def workdir():
    d = pathlib.Path(need_env("SIGNOFF_DIR"))
    d.mkdir(parents=True, exist_ok=True)
    target = d / ".spiceinit"
    if not target.exists():
        # written whole under another name, then renamed: decks started side by side never read half a file
        tmp = d / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", tmp)
        os.replace(tmp, target)
    return d


PASSIVES = {1.0: "wcs", -1.0: "bcs"}


def header():
    """The corner's header; with the parameter `passives` (signoff's --at passives=1 or -1, outside CI: the
    crossing of passives against transistors) a copy with the resistor and capacitor corners at wcs or bcs.
    signoff's --at sets only vdd, temperature and parameters, not a corner's res and cap."""
    path = need_env("SIGNOFF_HEADER")
    value = os.environ.get("SIGNOFF_PASSIVES")
    if not value:
        return path
    try:
        which = PASSIVES[float(value)]
    except (KeyError, ValueError):
        raise BenchError(f"passives = {value}: give 1 (res and cap at wcs) or -1 (at bcs)") from None
    text = pathlib.Path(path).read_text()
    new, n_res = re.subn(r"(cornerRES\.lib\s+)res_\w+", rf"\1res_{which}", text)
    new, n_cap = re.subn(r"(cornerCAP\.lib\s+)cap_\w+", rf"\1cap_{which}", new)
    if n_res != 1 or n_cap != 1:
        raise BenchError(f"{path}: no single res and cap section to set to {which}")
    out = workdir() / f"header_passives_{which}.spice"
    tmp = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(f"* {path} with res and cap at {which}\n" + new)
    os.replace(tmp, out)
    return str(out)


# Cell netlists a bench includes beside $SIGNOFF_NETLIST: the drawn block's own configuration hands over the
# extracted block alone, and its pump bench takes the blocks around it from their schematics (benches/pump.py drawn).
EXTRA_CELLS = []


def cell_texts():
    """The text of $SIGNOFF_NETLIST and of EXTRA_CELLS, as the decks see them."""
    paths = [need_env("SIGNOFF_NETLIST")] + [str(p) for p in EXTRA_CELLS]
    return "\n".join(pathlib.Path(p).read_text(errors="replace") for p in paths)


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def merge_parallel(text):
    """The netlist with each set of parallel MOS lines that are the same device (the same model, terminals and sizes,
    no m of their own) written as one line with m = their number; every other line as it was. Magic's extraction of
    the drawn block writes each finger of a wide device as its own line (1747 MOS lines, 537 devices once merged;
    a device whose ad = as and pd = ps is the same with drain and source exchanged, and is merged in either order).
    The kit's model takes m as parallel copies (mult, and the mismatch of delvto and factuo scaled by 1/sqrt(m), as
    for separate fingers; only its dw and dl mismatch is then shared by the set). A hand deck of the extracted block
    at tt (40 ns, 200 MHz, the line at code 11) read vctrl's end 0.5505213 V on the extraction as written and merged,
    in 122 and 46 CPU-s (hand run of issue 23)."""
    out, groups, order = [], {}, []
    in_sub = False
    for ln in _joined(text):
        f = ln.split()
        low = ln.lower()
        if low.startswith(".subckt"):
            in_sub = True
        if in_sub and len(f) >= 6 and f[0][:1] in "xX" and f[5] in MOS and not any(w.startswith("m=") for w in f[6:]):
            d, g, s, b = f[1:5]
            params = dict(w.split("=", 1) for w in f[6:] if "=" in w)
            if params.get("ad") == params.get("as") and params.get("pd") == params.get("ps") and s < d:
                d, s = s, d
            key = " ".join([d, g, s, b] + f[5:])
            if key not in groups:
                groups[key] = 0
                order.append(key)
            groups[key] += 1
            continue
        if low.startswith(".ends"):
            out += [f"XP{i} {k}" + (f" m={groups[k]}" if groups[k] > 1 else "") for i, k in enumerate(order)]
            groups, order, in_sub = {}, [], False
        out.append(ln)
    return "\n".join(out) + "\n"


# The drawn block's parts as the benches cut them from its flat extraction (block_parts).
LINE_PORTS = ("fbin", "fbd", "vctrl", "t3", "t2", "t1", "t0", "ring", "ib_vcdl", "vdd", "vss")
SUPPLIES = ("vdd", "vss")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")


def _device(fields):
    """(nets, model) of an X line of the extraction, or None for a line that is no kit device."""
    for j, w in enumerate(fields[1:], 1):
        if w in KIT_DEVICES:
            return fields[1:j], w
    return None


def block_parts(merged):
    """Two subcircuits cut from the drawn block's flat extraction (the merged text of merge_parallel), for decks in
    which one part of the block works and the rest holds still:
      pfd_cp_vcdl_line fbin fbd vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss: the delay line as drawn: every device with a
        terminal (a MOS device's drain, gate or source) on a net of the line (xvcdl_*, or a line port other than vctrl
        and the supplies; so the detector's input buffer, whose gates fbd drives, is in), and C_lf's MIM units on
        vctrl; every extracted capacitor on the nets those devices reach (other than the supplies), the capacitors
        from those nets to the detector's and pump's other nets taken to vss. It stands for the whole block in decks where the detector is
        cleared and the pump is off (spice/held.spice line_held): those nets then hold still, so a capacitor to them
        acts as one to vss. A hand deck at tt (code 11, vctrl 0.60 V stepped to 0.65 V, 200 MHz in) read the same
        rising and falling delays on the whole held block and on this part to 0.03 ps, in 59 and 28 CPU-s (hand run
        of issue 23).
      pfd_cp_vcdl_load vctrl csw vss: the block's capacitance on vctrl and csw alone: its MIM units and extracted
        capacitors with a plate on either (C_lf, C_sw and their wiring), their other plates at vss unless on vctrl or
        csw. It stands for the block in the oscillator's decks, where the pump holds C_lf with its switches off and
        the line is idle: a 7 ns band deck at tt read 6.403896 GHz with it and 6.403863 GHz with the whole block held
        (spice/held.spice, pump_held's first form), in 10 and 47 CPU-s (hand run of issue 23); the idle transistors'
        own junction and gate capacitance on vctrl is left out.
    Where the block is its schematic level (signoff sim --schematic: instances of the leaves, no flat extraction to
    cut), both are the whole block held in the same way (SCHEMATIC_PARTS). Empty when the netlist holds no block."""
    lines = _joined(merged)
    starts = [i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", "pfd_cp_vcdl"]]
    if not starts:
        return ""
    i0 = starts[0]
    i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))
    body = [ln.split() for ln in lines[i0 + 1:i1] if ln.strip() and not ln.startswith("*")]
    if any(f[0][:1] in "xX" and _device(f) is None for f in body):
        return SCHEMATIC_PARTS                        # a hierarchical block (subcircuit instances): no flat cut
    trig = set(LINE_PORTS) - {"vctrl", "vdd", "vss"}

    def on_line(n):
        return n.startswith("xvcdl_") or n in trig

    line_dev, load_dev, passives = [], [], []
    for f in body:
        dev = _device(f) if f[0][:1] in "xX" else None
        if dev is None:
            passives.append(f)                        # C (and R) lines of the extraction
            continue
        nets, model = dev
        ends = nets[:3] if model.startswith("sg13_") else nets[:2]
        if any(on_line(n) for n in ends) or (model == "cap_cmim" and "vctrl" in nets[:2]):
            line_dev.append(f)
        if model == "cap_cmim" and ({"vctrl", "csw"} & set(nets[:2])):
            load_dev.append(f[:1] + [n if n in ("vctrl", "csw") else "vss" for n in nets] + f[1 + len(nets):])

    def part(name, ports, devices, kept):
        out = [f".subckt {name} {' '.join(ports)}"] + [" ".join(f) for f in devices]
        for f in passives:
            if f[0][:1] not in "cC" or len(f) < 4:
                continue
            a, b = f[1], f[2]
            if (a in kept and a not in SUPPLIES) or (b in kept and b not in SUPPLIES):
                out.append(" ".join([f[0], a if a in kept else "vss", b if b in kept else "vss"] + f[3:]))
        return out + [f".ends {name}"]

    kept = set(LINE_PORTS)
    for f in line_dev:
        kept |= set(_device(f)[0])
    text = part("pfd_cp_vcdl_line", LINE_PORTS, line_dev, kept)
    text += part("pfd_cp_vcdl_load", ("vctrl", "csw", "vss"), load_dev, {"vctrl", "csw", "vss"})
    return "\n".join(["* the drawn block's parts cut from its extraction (benches/spicerun.py block_parts)"] + text) + "\n"


SCHEMATIC_PARTS = """* the drawn block's parts on its schematic level: the whole block held (benches/spicerun.py block_parts)
.subckt pfd_cp_vcdl_line fbin fbd vctrl t3 t2 t1 t0 ring ib_vcdl vdd vss
xblk vss fbin fbd vdd near vctrl csw ib_cp ib_vcdl vctrl vctrl vctrl vss vdd t3 t2 t1 t0 ring vdd vss pfd_cp_vcdl
iicp vdd ib_cp 50u
rcsw csw vss 1
.ends pfd_cp_vcdl_line
.subckt pfd_cp_vcdl_load vctrl csw vss
xblk vss vss fbd hold near vctrl csw ib_cp ib_vcdl vctrl vctrl vctrl vss vss vss vss vss vss vss vdd vss pfd_cp_vcdl
vdd vdd vss 1.2
vhp hp vss pulse(1 0 100p 10p 10p 1 2)
bhold hold vss v = v(vdd, vss) * v(hp, vss)
iivc vdd ib_vcdl 50u
iicp vdd ib_cp 50u
.ends pfd_cp_vcdl_load
"""


def cells_file():
    """$SIGNOFF_NETLIST with the drawn block's parallel fingers merged (merge_parallel) and its parts cut from it
    (block_parts), in the run folder: the file every deck includes. Written whole under another name and renamed,
    only where it differs."""
    src = pathlib.Path(need_env("SIGNOFF_NETLIST"))
    merged = merge_parallel(src.read_text(errors="replace"))
    text = (f"* {src} with parallel MOS fingers merged (benches/spicerun.py merge_parallel)\n" + merged
            + block_parts(merged))
    target = workdir() / "cells_merged.spice"
    if not (target.exists() and target.read_text(errors="replace") == text):
        tmp = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(text)
        os.replace(tmp, target)
    return target


def preamble(stdcells=False, levels=()):
    """Header, cells (cells_file, and EXTRA_CELLS), and optional kit standard cells and SPICE levels from spice/."""
    lines = [f".include {header()}", f".include {cells_file()}"]
    lines += [f".include {p}" for p in EXTRA_CELLS]
    if stdcells:
        lines.append(f".include {kit() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
    for lvl in levels:
        lines.append(f".include {ROOT / 'spice' / lvl}")
    return "\n".join(lines) + "\n"


def solver(deck):
    """The deck with `.option klu` after its title line, unless it holds a noise analysis (ngspice 45 has none with
    KLU). KLU's ordering keeps the extracted block's coupling capacitors from filling the matrix: the hand deck of
    merge_parallel took 46 CPU-s with the default solver (16 of them in factoring) and 23 with KLU, to the same vctrl;
    the schematic's 15 and 12 (hand run of issue 23)."""
    if re.search(r"^\s*\.?noise\b", deck, re.M | re.I):
        return deck
    head, _, rest = deck.partition("\n")
    return f"{head}\n.option klu\n{rest}"


def _ngspice(cir, log, d):
    """ngspice in batch on one deck; prints the run's own CPU seconds (from wait4) as a comment line, so that a
    bench's log shows where its time goes."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
    proc = subprocess.Popen(["ngspice", "-b", cir.name, "-o", log.name], cwd=d, env=env,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    print(f"# deck {cir.stem}: {usage.ru_utime + usage.ru_stime:.1f} CPU-s", flush=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    return proc.returncode, bad, text


def run(deck, name):
    """Write deck as NAME.cir in the run folder, run ngspice in batch, return the log text.

    Every deck is simulated in this bench's own run folder: benches share no results and nothing is kept between
    runs (design review D8). Within one bench process the same deck asked twice (the same name and text, for example
    the pump at 200 MHz for each reference) is simulated once: MEMO holds its log and the files it wrote (wrdata)
    until the process ends, and a second asker gets them written back into the folder. A failed simulation raises
    each time it is asked."""
    d = workdir()
    key = (name, deck)
    with _MEMO_LOCK:
        slot = _MEMO_SLOTS.setdefault(key, threading.Lock())
    with slot:                                   # the same deck asked from two threads: the second waits for it
        if key in MEMO:
            rc, bad, text, files = MEMO[key]
            for o, data in files.items():
                # written back only where the folder's copy differs: the first asker may be reading it (the model
                # bench's noise decks ask the blocks step's decks beside it)
                if not ((d / o).exists() and (d / o).read_bytes() == data):
                    (d / o).write_bytes(data)
            STATS["memo"] += 1
        else:
            cir = d / f"{name}.cir"
            log = d / f"{name}.log"
            cir.write_text(solver(deck))
            rc, bad, text = _ngspice(cir, log, d)
            STATS["run"] += 1
            outs = re.findall(r"^\s*wrdata\s+(\S+)", deck, re.M | re.I)
            files = {o: (d / o).read_bytes() for o in outs if (d / o).exists()}
            MEMO[key] = (rc, bad, text, files)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {d / (name + '.cir')} (exit {rc}): {' | '.join(bad[:3])}")
    return text


# A memo inside one bench process only (see run): nothing of it is written to disk or read by another run.
MEMO = {}
_MEMO_SLOTS = {}
_MEMO_LOCK = threading.Lock()
STATS = {"run": 0, "memo": 0}


def _joined(text):
    """Lines with SPICE continuations ('+') joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def load(name):
    """Columns of a wrdata file in the run folder (time and value pairs as ngspice writes them)."""
    path = pathlib.Path(need_env("SIGNOFF_DIR")) / name
    if not path.exists():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise BenchError(f"{path} is empty")
    return data


def meas(log, key):
    """A `.meas` or `print` result `key = value` from a log; a missing or failed one raises."""
    for ln in log.splitlines():
        parts = ln.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0].lower() == key.lower() and parts[1] == "=":
            try:
                value = float(parts[2])
            except ValueError:
                break
            if not np.isfinite(value):
                break
            return value
    raise BenchError(f"measure {key} failed or is missing")


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    """CPU minutes of this process and its ended children (ngspice runs) so far."""
    t = os.times()
    return (t.user + t.system + t.children_user + t.children_system) / 60


def main(body):
    """Run a bench body; any BenchError becomes a clear message and exit 1. The bench's CPU time (its own and its
    ngspice runs') is its last line, cpu_bench_min, whether it ends well or not: `.ci/run` sums these lines."""
    try:
        body()
    except BenchError as exc:
        print(f"bench error: {exc}", file=sys.stderr)
        print(f"# decks: {STATS['run']} simulated, {STATS['memo']} asked again in this run", flush=True)
        print(f"cpu_bench_min = {cpu_minutes():.4g}", flush=True)
        sys.exit(1)
    print(f"# decks: {STATS['run']} simulated, {STATS['memo']} asked again in this run", flush=True)
    print(f"cpu_bench_min = {cpu_minutes():.4g}", flush=True)


# ---- a transient that the bench stops, reads and resumes ---------------------------------------------------------

# The ngspice places a bench shares (an object with acquire and release, such as a semaphore), or None:
# benches/blocks.py sets its MAX_SIMS places here, and a Session holds one of them from its start to its end.
SLOTS = None


class Session:
    """One ngspice process that the bench drives through its command pipe (`ngspice -p`), for a transient that must
    stop, be read by the bench and go on: in the loop bench (benches/loop.py) the settling run and the lock run end once
    the bench's own settled test on their record is met, and the ten cycles' run waits at its held stop for the settled
    error of the settling run that runs beside it; the pump bench's block decks (benches/pump.py) stop after the held
    cycles' last feedback edge, read the line's delay and place the reference's charge cycles by it. The deck (NAME.cir,
    its .control block holding only settings) is sourced, then each part's commands run in turn; a part ends by printing
    the values the bench asks for into NAME.vals and touching a marker file, which the bench waits for. ngspice's own
    stop and resume keep the integration as one run (it takes a breakpoint at each stop, so the steps about it differ
    from a run straight through: an RC on a clock stopped twice followed its straight run to 1.3e-5 of its swing,
    tests/test_va_loop.py). One of the bench's ngspice places (SLOTS: benches/blocks.py sets its MAX_SIMS places there)
    is held from the start to the end. The end prints the run's CPU time as run() does (`# deck NAME: N CPU-s`); a
    failed simulation raises there, or at the part whose values are missing."""

    def __init__(self, deck, name):
        self.name = name
        self.dir = workdir()
        self.parts = 0
        (self.dir / f"{name}.cir").write_text(solver(deck))
        for old in self.dir.glob(f"{name}.mark*"):
            old.unlink()
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
        if SLOTS is not None:
            SLOTS.acquire()
        try:
            self._log = open(self.dir / f"{name}.log", "w")
            self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.dir, env=env, stdin=subprocess.PIPE,
                                         stdout=self._log, stderr=subprocess.STDOUT, text=True)
        except OSError:
            if SLOTS is not None:
                SLOTS.release()
            raise
        self.cpu = None
        self.part([f"source {name}.cir"])

    def part(self, commands, values=()):
        """Run commands; return {name: value} of `values` (scalars of the run) printed after them."""
        k = self.parts
        self.parts += 1
        vals = self.dir / f"{self.name}.vals"
        mark = self.dir / f"{self.name}.mark{k}"
        vals.unlink(missing_ok=True)
        lines = list(commands) + ([f"print {' '.join(values)} > {vals.name}"] if values else [])
        self.proc.stdin.write("\n".join(lines + [f"shell touch {mark.name}"]) + "\n")
        self.proc.stdin.flush()
        while not mark.exists():
            if self.proc.poll() is not None:
                self.close()
                raise BenchError(f"{self.name}: ngspice ended in part {k}")
            time.sleep(0.2)
        mark.unlink()
        if not values:
            return {}
        text = vals.read_text(errors="replace") if vals.exists() else ""
        try:
            return {v: meas(text, v) for v in values}
        except BenchError as exc:
            self.close()      # raises with the log's errors if the simulation failed
            raise BenchError(f"{self.name}, part {k}: {exc}") from None

    def _ended(self, usage, how):
        """The process has ended: its place back, its CPU time printed."""
        self._log.close()
        if SLOTS is not None:
            SLOTS.release()
        STATS["run"] += 1
        self.cpu = usage.ru_utime + usage.ru_stime
        print(f"# deck {self.name}: {self.cpu:.1f} CPU-s", flush=True)
        print(f"# {self.name}: {how}", flush=True)

    def close(self):
        """End ngspice (once) and print its CPU time; a failed simulation raises, as run() does."""
        if self.cpu is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            _, status, usage = os.wait4(self.proc.pid, 0)
            self.proc.returncode = os.waitstatus_to_exitcode(status)
            self._ended(usage, f"ran in {self.parts - 1} parts")
        text = (self.dir / f"{self.name}.log").read_text(errors="replace")
        lines = [re.sub(r"^(ngspice \d+ -> )+", "", ln) for ln in text.splitlines()]     # the pipe's prompts
        bad = [ln for ln in lines
               if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
               or "timestep too small" in ln.lower()]
        if bad:
            raise BenchError(f"ngspice failed on {self.dir / (self.name + '.cir')}: {' | '.join(bad[:3])}")
        return text

    def abort(self):
        """End a run the bench no longer needs (its figures are not read)."""
        if self.cpu is None:
            self.proc.kill()
            _, _, usage = os.wait4(self.proc.pid, 0)
            self._ended(usage, "ended unread")
