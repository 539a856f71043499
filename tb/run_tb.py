"""Build and run the logic bench (tb/rx_tb.sv around rx_top, rtl/sources.f) in Icarus, and read its output.

Used by benches/logic.py (the `logic` sign-off bench) and tb/train.py (training on the model's
tables). A build or run that does not complete, or an output line that is not one of the bench's
own (CHECK, FIG, NOTE, END), raises RunError: it is never read as a pass.
"""
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ["tb/far_end_pkg.sv", "tb/lane_standin.sv", "tb/rx_tb.sv"]
LANES = 16                            # the tables' rows: 16 lanes (bits), the spare reads rows 0 on
TIMEOUT_S = 600                       # a hung simulator is a failed run, never a pass

# one lane draw's tables: lines, hex digits a line, largest value (None: any)
TABLES = {
    "pd_late.mem": (LANES, 32, None),
    "pass.mem": (LANES, 16, None),
    "centre.mem": (LANES, 2, 31),
    "clkdly.mem": (LANES, 3, 999),
    "dac_lock.mem": (LANES, 2, 127),
    "pidev.mem": (LANES * 64, 3, None),
}

CHECK = re.compile(r"^CHECK (PASS|FAIL) (\S+) (\S+) (.*)$")
FIG = re.compile(r"^FIG (\S+) = (-?\d+)$")
HEX = re.compile(r"^[0-9a-fA-F]+$")


class RunError(Exception):
    pass


def sources():
    """The RTL in order, from rtl/sources.f (one path a line, relative to the project root)."""
    f = ROOT / "rtl/sources.f"
    try:
        files = [l.strip() for l in f.read_text().splitlines() if l.strip()]
    except OSError as e:
        raise RunError(f"no RTL file list: {e}")
    missing = [p for p in files if not (ROOT / p).is_file()]
    if not files or missing:
        raise RunError(f"rtl/sources.f lists no files or missing ones: {missing}")
    return files


def build(out, bpp=1):
    """Compile bench and RTL with iverilog -g2012 into out/rx_tb.vvp (bpp 2: out/rx_tb_pair.vvp, the
    bench and rx_top in the pair setting, BITS_PER_PATH = 2)."""
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / ("rx_tb.vvp" if bpp == 1 else "rx_tb_pair.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", f"-Prx_tb.BPP={bpp}", "-o", str(vvp)] + \
          [str(ROOT / f) for f in sources() + TB]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RunError(f"iverilog did not run: {e}")
    log = out / ("build.log" if bpp == 1 else "build_pair.log")
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not vvp.exists():
        raise RunError(f"iverilog failed (exit {r.returncode}), see {log}")
    return vvp


def check_tables(tables):
    """One draw's tables: every file there, its line count, digits and range; else RunError."""
    tables = Path(tables)
    for name, (lines, digits, top) in TABLES.items():
        f = tables / name
        if not f.is_file():
            raise RunError(f"table missing: {f}")
        rows = [l.split("//")[0].strip() for l in f.read_text().splitlines()]
        rows = [r for r in rows if r]
        if len(rows) != lines:
            raise RunError(f"{f}: {len(rows)} lines, want {lines}")
        for n, r in enumerate(rows):
            if len(r) != digits or not HEX.match(r):
                raise RunError(f"{f} line {n + 1}: {r!r} is not {digits} hex digits")
            if top is not None and int(r, 16) > top:
                raise RunError(f"{f} line {n + 1}: {int(r, 16)} above {top}")


def run_case(vvp, out, case, tables, extra=(), tag=None):
    """Run one case; return (checks, figures): checks as (ok, name, detail), figures as a dict.
    The log is out/TAG.log (TAG defaults to the case)."""
    checks, figs, _ = run_case_cpu(vvp, out, case, tables, extra, tag)
    return checks, figs


def run_case_cpu(vvp, out, case, tables, extra=(), tag=None):
    """run_case, and the run's own CPU seconds (its rusage, so that runs side by side are told apart)."""
    tag = tag or case
    cmd = ["vvp", "-n", str(vvp), f"+tables={tables}", f"+case={case}"] + list(extra)
    log = out / f"{tag}.log"
    try:
        with open(log, "w") as f:
            p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
            timer = threading.Timer(TIMEOUT_S, p.kill)
            timer.start()
            try:
                _, status, ru = os.wait4(p.pid, 0)
            finally:
                timer.cancel()
            p.returncode = os.waitstatus_to_exitcode(status)
    except OSError as e:
        raise RunError(f"case {tag}: vvp did not run: {e}")
    cpu = ru.ru_utime + ru.ru_stime
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise RunError(f"case {tag}: vvp exit {p.returncode} (killed after {TIMEOUT_S} s if -9), "
                       f"see {log}")
    checks, figs, ended = [], {}, False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        m = CHECK.match(line)
        if m:
            checks.append((m.group(1) == "PASS", f"{m.group(2)}.{m.group(3)}", m.group(4)))
            continue
        m = FIG.match(line)
        if m:
            figs[m.group(1)] = int(m.group(2))
            continue
        if line.startswith("NOTE "):
            continue
        if line == f"END {case}":
            ended = True
            continue
        raise RunError(f"case {tag}: line not understood: {line!r}")
    if not ended:
        raise RunError(f"case {tag}: no END line, the run stopped early")
    return checks, figs, cpu
