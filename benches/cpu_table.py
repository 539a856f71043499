#!/usr/bin/env python3
"""Print each bench's CPU time from a signoff run's folders (the `bench_cpu_s` figure of benches/lane.py).

    python3 benches/cpu_table.py build/signoff/lane/spec
"""
import re
import sys
from pathlib import Path


def main(spec):
    rows = []
    for log in sorted(Path(spec).glob("*/*/command.log")):
        found = re.findall(r"(?m)^bench_cpu_s = (\S+)", log.read_text(errors="replace"))
        rows.append((log.parent.parent.name, log.parent.name, found[-1] if found else "none printed (the run failed?)"))
    print("bench CPU time (ngspice runs of each bench, s):")
    for bench, corner, cpu in rows:
        print(f"  {bench:6s} {corner:3s} {cpu}")
    if not rows:
        print("  no bench run folders found")


if __name__ == "__main__":
    main(sys.argv[1])
