#!/usr/bin/env python3
"""The CPU table of a `make test` run: CPU seconds by configuration, bench and corner or sample, each
fault's reruns, and the sum.

    python3 benches/cpu_table.py build          after make test (or make signoff)
    python3 benches/cpu_table.py build --markdown   the same summed a bench (or fault), as a Markdown table

Sources: build/cpu/NAME.time, /usr/bin/time's "user sys wall" line for each timed part (the own tests
and each signoff run, with every tool that run started); each bench run's command.log under
build/signoff/CONFIG/spec/BENCH/POINT/ and, for a fault's reruns, build/signoff/CONFIG/faults/FAULT/
run/spec/BENCH/POINT/: the bench's own `bench_cpu_s` (its simulator, model and Icarus runs; the flow
bench's `flow_cpu_min`); a deck bench's run.log where its deck prints NAME_cpu_s (the ring's). A
configuration's `rest` is its timed total less its benches' and faults' runs: signoff's own work,
extraction, DRC, LVS and deck benches that print no CPU time. The sum is that of the timed
totals. A timed part that is missing, or a bench run that printed no CPU time, makes the table
incomplete: it says so and exits 1.
"""
import re
import sys
from pathlib import Path

PARTS = ["build", "tests", "ring", "lane", "pair"]   # the timed parts of make test, in build/cpu/: build is
                                                     # generated-check and the ring's layout
BUDGET_MIN = 200                                  # CI's CPU budget (design review M11)


def timed(path):
    """user + sys and wall (s) from a /usr/bin/time -f "%U %S %e" file; its last line (a failed command
    adds a line before it). None for a missing or garbled file."""
    if not path.is_file():
        return None
    lines = path.read_text(errors="replace").strip().splitlines()
    words = lines[-1].split() if lines else []
    if len(words) != 3:
        return None
    try:
        user, system, wall = map(float, words)
    except ValueError:
        return None
    return user + system, wall


def bench_cpu(log):
    """The CPU seconds a bench run printed (bench_cpu_s, or the flow's flow_cpu_min), None if none."""
    text = log.read_text(errors="replace")
    found = re.findall(r"(?m)^bench_cpu_s = (\S+)", text)
    if found:
        return float(found[-1])
    found = re.findall(r"(?m)^flow_cpu_min = (\S+)", text)
    return float(found[-1]) * 60 if found else None


def deck_cpu(log):
    """A deck bench's own CPU line (NAME_cpu_s = value, ngspice's number format), None if none."""
    found = re.findall(r"(?m)^\w+_cpu_s\s*=\s*(\S+)", log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def runs(spec):
    """[(bench, point, cpu or None)] of a spec folder, in name order: every command bench's run, and every
    deck bench's run that printed its CPU time."""
    found = [(log.parent.parent.name, log.parent.name, bench_cpu(log)) for log in sorted(Path(spec).glob("*/*/command.log"))]
    for log in sorted(Path(spec).glob("*/*/run.log")):
        if not (log.parent / "command.log").exists() and (cpu := deck_cpu(log)) is not None:
            found.append((log.parent.parent.name, log.parent.name, cpu))
    return found


def table(build):
    """The rows [(configuration, item, point, cpu_s or None)], the sum (s) and the list of what is missing."""
    build = Path(build)
    rows, missing, total = [], [], 0.0
    for part in PARTS:
        got = timed(build / "cpu" / f"{part}.time")
        if got is None:
            missing.append(f"build/cpu/{part}.time")
            continue
        cpu, wall = got
        total += cpu
        counted = 0.0
        if part not in ("build", "tests"):
            for bench, point, value in runs(build / "signoff" / part / "spec"):
                rows.append((part, bench, point, value))
                counted += value or 0.0
                if value is None:
                    missing.append(f"{part}/{bench}/{point}: no CPU time printed")
            for fault in sorted(p for p in (build / "signoff" / part / "faults").glob("*") if p.is_dir()):
                for bench, point, value in runs(fault / "run" / "spec"):
                    rows.append((part, f"fault {fault.name}: {bench}", point, value))
                    counted += value or 0.0
                    if value is None:
                        missing.append(f"{part}/faults/{fault.name}/{bench}/{point}: no CPU time printed")
            rows.append((part, "rest (signoff, extraction, DRC, LVS, deck benches)", "", cpu - counted))
        rows.append((part, f"total ({wall:.0f} s wall)", "", cpu))
    return rows, total, missing


def markdown(rows, total):
    """The rows summed by configuration and bench (a fault's reruns by fault), in CPU-min, as Markdown."""
    summed = {}
    for config, item, point, cpu in rows:
        if item.startswith("total"):
            continue
        key = (config, item.split(":")[0])
        count, minutes = summed.get(key, (0, 0.0))
        summed[key] = (count + bool(point), minutes + (cpu or 0.0) / 60)
    totals = {config: cpu / 60 for config, item, _, cpu in rows if item.startswith("total")}
    out = ["| Configuration | Bench or fault | Runs | CPU-min |", "|---|---|---|---|"]
    for (config, item), (count, minutes) in summed.items():
        out.append(f"| {config} | {item} | {count or ''} | {minutes:.1f} |")
    for config, minutes in totals.items():
        out.append(f"| {config} | total | | {minutes:.1f} |")
    out.append(f"| **sum** | | | **{total / 60:.1f}** |")
    return "\n".join(out)


def main(build, as_markdown=False):
    rows, total, missing = table(build)
    if as_markdown:
        print(markdown(rows, total))
        return 1 if missing else 0
    print("CPU table of this run (CPU-s: each bench run's own simulator, model and Icarus runs as it printed them;")
    print("each part's total from /usr/bin/time over it, every tool it started included):")
    print(f"  {'configuration':13s} {'bench':52s} {'corner/sample':16s} {'CPU-s':>9s}")
    for config, item, point, cpu in rows:
        shown = "none" if cpu is None else f"{cpu:.1f}"
        print(f"  {config:13s} {item:52s} {point:16s} {shown:>9s}")
    minutes = total / 60
    verdict = "within" if minutes <= BUDGET_MIN else "over"
    print(f"  {'sum':13s} {'':52s} {'':16s} {total:9.1f}  = {minutes:.1f} CPU-min, {verdict} the {BUDGET_MIN} CPU-min of design review M11")
    if missing:
        print(f"CPU table incomplete: {'; '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] != "--markdown"):
        sys.exit("usage: python3 benches/cpu_table.py BUILD_FOLDER [--markdown]")
    sys.exit(main(sys.argv[1], len(sys.argv) == 3))
