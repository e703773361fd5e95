"""CPU time of a sign-off run, bench by bench: `.ci/run` prints it after `make test`.

Reads the CPU minutes that `.ci/run` measured for `make pytest` and `make signoff` (arguments 1 and 2, from bash's
`times`; make signoff runs both configurations) and every command.log under the run folders that follow
(build/signoff/woolatch, build/signoff/pfd_cp_vcdl) for the bench's own last line `cpu_bench_min = N`
(benches/spicerun.py main, benches/logic.py). Prints each bench's runs (corner and
sample) with their sum, the sum over the spec stage's benches, and signoff's remainder: the faults' reruns and
signoff's own checks (signoff's CPU less the spec benches'). A command.log without the line is printed as such: it
is not counted as zero.
"""
import collections
import pathlib
import re
import sys


def main():
    pytest_min, signoff_min = float(sys.argv[1]), float(sys.argv[2])
    per = collections.defaultdict(list)
    missing = []
    decks = []
    logs = []
    for arg in sys.argv[3:]:
        root = pathlib.Path(arg)
        if not root.is_dir():
            raise SystemExit(f"error: {root} is not a run folder: its configuration did not run")
        logs += [(log, pathlib.Path(root.name) / log.parent.relative_to(root)) for log in sorted(root.rglob("command.log"))]
    for log, rel in logs:
        text = log.read_text(errors="replace")
        decks += [(float(cpu), name, str(rel)) for name, cpu in
                  re.findall(r"^# deck (\S+): ([0-9.]+) CPU-s$", text, re.M)]
        vals = re.findall(r"^cpu_bench_min = ([0-9.eE+-]+)$", text, re.M)
        stage = f"{rel.parts[0]}:{rel.parts[1]}" if len(rel.parts) > 1 else rel.parts[0]
        bench = rel.parts[2] if rel.parts[1:2] == ("spec",) and len(rel.parts) > 2 else str(rel)
        if not vals:
            missing.append(str(rel))
            continue
        per[(stage, bench)].append((str(rel), float(vals[-1])))
    spec_sum = 0.0
    print("CPU minutes by bench (its own cpu_bench_min lines):")
    for (stage, bench), runs in sorted(per.items()):
        total = sum(v for _, v in runs)
        if stage.endswith(":spec"):
            spec_sum += total
        parts = ", ".join(f"{'/'.join(pathlib.Path(r).parts[3:]) or r}: {v:.1f}" for r, v in runs)
        print(f"  {stage}/{bench}: {total:.1f} ({parts})")
    for rel in missing:
        print(f"  {rel}: no cpu_bench_min line (not counted)")
    print(f"spec stages (both configurations), the benches' sum: {spec_sum:.1f}")
    print(f"make signoff: {signoff_min:.1f}; less the spec stage's benches (the faults' reruns and signoff's own "
          f"checks): {signoff_min - spec_sum:.1f}")
    print(f"make pytest: {pytest_min:.1f}")
    print(f"The ten costliest decks of {len(decks)} simulated (CPU-s, deck, run folder: stage/bench/corner):")
    for cpu, name, rel in sorted(decks, reverse=True)[:10]:
        print(f"  {cpu:8.1f}  {name}  {rel}")


if __name__ == "__main__":
    main()
