"""Build and run the logic bench (tb/rx_tb.sv around rtl/rx_top.sv) in Icarus, and read its output.

Used by benches/logic.py (the `logic` sign-off bench) and tb/train.py (training on the model's
tables). A build or run that does not complete, or an output line that is not one of the bench's
own (CHECK, FIG, NOTE, END), raises RunError: it is never read as a pass.
"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/rx_pkg.sv", "rtl/retime_2to1.sv", "rtl/prbs7_chk.sv", "rtl/dll_ctrl.sv",
       "rtl/deskew.sv", "rtl/train_seq.sv", "rtl/regs.sv", "rtl/rx_top.sv"]
TB = ["tb/far_end_pkg.sv", "tb/lane_standin.sv", "tb/rx_tb.sv"]
TABLES = ["pd_late.mem", "pass.mem", "centre.mem", "clkdly.mem", "dac_lock.mem"]
TIMEOUT_S = 600                       # a hung simulator is a failed run, never a pass

CHECK = re.compile(r"^CHECK (PASS|FAIL) (\S+) (\S+) (.*)$")
FIG = re.compile(r"^FIG (\S+) = (-?\d+)$")


class RunError(Exception):
    pass


def build(out):
    """Compile bench and RTL with iverilog -g2012 into out/rx_tb.vvp."""
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "rx_tb.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(ROOT / f) for f in RTL + TB]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RunError(f"iverilog did not run: {e}")
    (out / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not vvp.exists():
        raise RunError(f"iverilog failed (exit {r.returncode}), see {out / 'build.log'}")
    return vvp


def check_tables(tables):
    missing = [t for t in TABLES if not (Path(tables) / t).is_file()]
    if missing:
        raise RunError(f"tables missing in {tables}: {', '.join(missing)}")


def run_case(vvp, out, case, tables, extra=()):
    """Run one case; return (checks, figures): checks as (ok, name, detail), figures as a dict."""
    cmd = ["vvp", "-n", str(vvp), f"+tables={tables}", f"+case={case}"] + list(extra)
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RunError(f"case {case}: vvp did not complete: {e}")
    (out / f"{case}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RunError(f"case {case}: vvp exit {r.returncode}, see {out / (case + '.log')}")
    checks, figs, ended = [], {}, False
    for line in r.stdout.splitlines() + r.stderr.splitlines():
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
        raise RunError(f"case {case}: line not understood: {line!r}")
    if not ended:
        raise RunError(f"case {case}: no END line, the run stopped early")
    return checks, figs
