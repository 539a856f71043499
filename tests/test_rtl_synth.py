"""Yosys reads rtl/ with read_slang and synthesises rx_top generically: no latch, no warning but
the few written below (each with its reason), and a design check with no finding."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/rx_pkg.sv", "rtl/retime_2to1.sv", "rtl/prbs7_chk.sv", "rtl/dll_ctrl.sv",
       "rtl/deskew.sv", "rtl/train_seq.sv", "rtl/regs.sv", "rtl/rx_top.sv"]

# Warnings that don't matter, each with its reason.
ALLOWED = [
    # ABC prints this for the logic yosys hands it: yosys keeps the flip-flops outside ABC, so the
    # netlist ABC sees is combinational by construction.
    re.compile(r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$'),
]


def test_rx_top_synthesises_without_latch_or_warning(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on the PATH: the synthesis check can't run"
    script = tmp_path / "synth.ys"
    script.write_text(
        f"read_slang {' '.join(str(ROOT / f) for f in RTL)} --top rx_top\n"
        "synth -top rx_top\n"
        "check -assert\n"
        "stat\n"
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*\n"
    )
    log = tmp_path / "yosys.log"
    env = dict(os.environ, TMPDIR="/tmp")
    r = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)],
                       capture_output=True, text=True, env=env, timeout=600)
    text = log.read_text() if log.exists() else ""
    assert r.returncode == 0, f"yosys failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    warnings = [l.strip() for l in text.splitlines()
                if re.search(r"warning", l, re.I) and "0 warnings" not in l]
    unexpected = [w for w in warnings if not any(a.match(w) for a in ALLOWED)]
    assert not unexpected, "warnings outside the written list:\n" + "\n".join(unexpected)
    cells = re.findall(r"^\s+(\d+)\s+cells$", text, re.M)
    assert cells and int(cells[-1]) > 0, "synth left no cells"
    assert not re.search(r"\$_?DLATCH", text), "a latch was inferred"
