"""Shared plumbing of Woolatch's command benches.

A bench writes plain ngspice decks into $SIGNOFF_DIR, each starting with the corner's
header and the cell netlist that signoff hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
runs them one ngspice thread each, reads the wrdata files back and prints `name = number`.
Any failed simulation or unreadable result raises, and the bench exits non-zero.
"""
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading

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


def preamble(stdcells=False, levels=()):
    """Header, cells, and optional kit standard cells and SPICE levels from spice/."""
    lines = [f".include {header()}", f".include {need_env('SIGNOFF_NETLIST')}"]
    if stdcells:
        lines.append(f".include {kit() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
    for lvl in levels:
        lines.append(f".include {ROOT / 'spice' / lvl}")
    return "\n".join(lines) + "\n"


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

    A deck simulated once is not simulated again (the design review's K15: each block measured once a corner): its
    log and the files it writes (wrdata) are kept in build/simcache under a key of everything the simulation reads
    (see deck_key), and a later run of the same deck, in this bench or another, copies them into its own folder.
    A failed simulation is kept as well and raises the same error again. WOOLATCH_SIMCACHE=0 turns the cache off."""
    d = workdir()
    cir = d / f"{name}.cir"
    log = d / f"{name}.log"
    cir.write_text(deck)
    outs = re.findall(r"^\s*wrdata\s+(\S+)", deck, re.M | re.I)
    use_cache = os.environ.get("WOOLATCH_SIMCACHE", "1") != "0" and all("/" not in o for o in outs)
    if not use_cache:
        rc, bad, text = _ngspice(cir, log, d)
        STATS["run"] += 1
    else:
        key = deck_key(deck)
        CACHE.mkdir(parents=True, exist_ok=True)
        entry = CACHE / key
        with open(CACHE / f"{key}.lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)          # a deck another bench is running now: wait for its result
            if (entry / "result.json").exists():
                res = json.loads((entry / "result.json").read_text())
                rc, bad, text = res["rc"], res["bad"], (entry / "log").read_text(errors="replace")
                log.write_text(text)
                for o in outs:
                    if (entry / o).exists():
                        shutil.copy(entry / o, d / o)
                STATS["cached"] += 1
            else:
                rc, bad, text = _ngspice(cir, log, d)
                STATS["run"] += 1
                tmp = CACHE / f"{key}.tmp.{os.getpid()}.{threading.get_ident()}"
                tmp.mkdir()
                (tmp / "log").write_text(text)
                for o in outs:
                    if (d / o).exists():
                        shutil.copy(d / o, tmp / o)
                (tmp / "result.json").write_text(json.dumps({"rc": rc, "bad": bad, "deck": name}))
                if entry.exists():
                    shutil.rmtree(entry)
                os.replace(tmp, entry)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {cir} (exit {rc}): {' | '.join(bad[:3])}")
    return text


# ---- the simulation cache: what a deck reads ---------------------------------------------------------------------

# The cache's folder: build/simcache of this checkout, or $WOOLATCH_SIMCACHE_DIR where the Makefile's signoff target
# sets it (its own build/simcache), so that the copies signoff plants a fault in share the clean run's decks: a deck
# the patch changes, or that reaches a cell it changes, has another key and is simulated in the copy
CACHE = pathlib.Path(os.environ.get("WOOLATCH_SIMCACHE_DIR") or ROOT / "build" / "simcache")
STATS = {"run": 0, "cached": 0}
_DIGESTS = {}
_VERSION = []


def _ngspice_version():
    if not _VERSION:
        out = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True).stdout
        _VERSION.append(out.strip())
    return _VERSION[0]


def _joined(text):
    """Lines with SPICE continuations ('+') joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _instance_cell(line):
    """The subcircuit an X line instantiates: its last token that is not a parameter."""
    toks = [t for t in line.split() if "=" not in t]
    return toks[-1].lower() if len(toks) > 1 else None


def _split_cells(lines):
    """{name: text} of the subcircuits in joined lines, each in one spelling (SPICE's: case and spacing free,
    comments dropped, `.ends NAME` as `.ends`), and the other lines. A kit cell that one bench writes into its deck
    and another reads from the cell netlist is then the same text."""
    cells, rest, cur, body = {}, [], None, []
    for ln in lines:
        low = " ".join(ln.lower().split())
        if low.startswith(".subckt"):
            cur, body = low.split()[1], [low]
        elif cur is not None:
            if low.startswith(".ends"):
                body.append(".ends")
                cells[cur] = "\n".join(body)
                cur = None
            elif low and not low.startswith("*"):
                body.append(low)
        else:
            rest.append(ln)
    return cells, rest


def _subckts(path):
    """{name: text} of a project file's subcircuits, and the text outside them less its comments."""
    cells, rest = _split_cells(_joined(pathlib.Path(path).read_text(errors="replace")))
    # comments outside the cells (signoff names the bench there) change nothing
    return cells, "\n".join(ln for ln in rest if ln.strip() and not ln.strip().startswith("*"))


def _file_digest(path):
    """A kit file by its path, size and time (the kit does not change under a run); any other by its content,
    with the files it includes in turn."""
    path = str(path)
    st = os.stat(path)
    k = (path, st.st_size, st.st_mtime_ns)
    if k not in _DIGESTS:
        pdk = os.environ.get("PDK_ROOT", "/nonexistent")
        if path.startswith(pdk):
            _DIGESTS[k] = f"kit:{path}:{st.st_size}:{st.st_mtime_ns}"
        else:
            text = pathlib.Path(path).read_text(errors="replace")
            h = hashlib.sha256(text.encode())
            for inc in re.findall(r"^\s*\.(?:include|lib)\s+(\S+)", text, re.M | re.I):
                if os.path.isfile(inc):
                    h.update(_file_digest(inc).encode())
            _DIGESTS[k] = h.hexdigest()
    return _DIGESTS[k]


def deck_key(deck):
    """The cache key: ngspice's version, the corner's seed, the deck's text with every file it names replaced by its
    digest, and of the project's cell files (the netlist, spice/) only the subcircuits the deck reaches from its own
    instances, so a change to a cell the deck does not use keeps its key."""
    h = hashlib.sha256()
    h.update(_ngspice_version().encode())
    h.update(os.environ.get("SIGNOFF_SEED", "").encode())
    pool, lines = _split_cells(_joined(deck))      # the deck's own subcircuits join the cell files' pool
    texts = []
    for i, ln in enumerate(lines):
        for tok in re.findall(r"(/[^\s'\"]+)", ln):
            if os.path.isfile(tok):
                if tok.startswith(os.environ.get("PDK_ROOT", "/nonexistent")) or not re.match(
                        r"^\s*\.include\s", ln, re.I):
                    ln = ln.replace(tok, f"<{_file_digest(tok)}>")
                else:
                    cells, rest = _subckts(tok)
                    if cells:
                        for name, text in cells.items():
                            pool.setdefault(name, text)
                        ln = ln.replace(tok, "<cells>")
                        texts.append(rest)
                    else:
                        ln = ln.replace(tok, f"<{_file_digest(tok)}>")
        lines[i] = ln
    want = [c for c in (_instance_cell(ln) for ln in lines if ln.strip()[:1].lower() == "x") if c]
    seen = set()
    while want:
        c = want.pop()
        if c in seen or c not in pool:
            continue
        seen.add(c)
        texts.append(pool[c])
        want += [x for x in (_instance_cell(b) for b in pool[c].splitlines()[1:] if b.strip()[:1].lower() == "x")
                 if x]
    h.update("\n".join(lines).encode())
    h.update("\n".join(sorted(texts)).encode())
    return h.hexdigest()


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
        print(f"# decks: {STATS['run']} simulated, {STATS['cached']} from the cache ({CACHE})", flush=True)
        print(f"cpu_bench_min = {cpu_minutes():.4g}", flush=True)
        sys.exit(1)
    print(f"# decks: {STATS['run']} simulated, {STATS['cached']} from the cache ({CACHE})", flush=True)
    print(f"cpu_bench_min = {cpu_minutes():.4g}", flush=True)
