#!/usr/bin/env python3
"""flow: rx_top (16 lanes) through the stock OpenROAD flow on sky130hd, then timed at each corner.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` in a clean work folder of
its own, then flow/sta_corner.tcl once for the slow and once for the fast Liberty corner, and
prints as `name = number`:
  route_violations      the detailed router's last violation count (its log, 5_2_route.log)
  slow_setup_slack_ns, slow_hold_slack_ns, fast_setup_slack_ns, fast_hold_slack_ns
                        worst slack at that corner alone (sta_corner.tcl: that corner's Liberty
                        only, parasitics extracted afresh from the routed database with the kit's
                        max RC rules at slow and min RC at fast, the committed SDC with its 5 %
                        derate, clocks propagated); setup covers setup and recovery checks, hold
                        covers hold and removal, over every path group (CORNER.slack.rpt)
  slow_insertion_clk250_ns, ..._clk250q_ns, ..._clk125_ns, and fast_insertion_...
                        each tree's insertion delay at that corner: latest (derated) clock arrival
                        at a register clock pin less its clock edge (CORNER.insertion.rpt)
  slow_mean_clk250_ns, ..., fast_mean_clk125_ns
                        each clock's mean arrival at its registers (midway early and late), the
                        figure flow/post_cts.tcl balances at the slow corner
  clock_tree_budget_ns  the SDC's budget for the tree's insertion delay
  clock_insertion_ns    the worst of the three slow-corner insertion delays
  clock_insertion_within_budget  1 if clock_insertion_ns <= clock_tree_budget_ns, else 0
  slow_quarter_offset_ns, fast_quarter_offset_ns
                        retime_2to1's quarter period as the flops see it: clk250q's mean arrival at
                        the sample flops (what clk250_lane reaches) less clk250's at the capture
                        flops (what q reaches), clock edges included; 1 ns by design
  quarter_offset_error_ns  the worst |offset - 1 ns| over the two corners
  slow_lane_late_max_ns, slow_lane_late_min_ns, fast_...
                        over every lane and capture flop, how much later than designed the sample
                        of clk250_lane falls against the capture of q as the pins see them (trees
                        and paths; flow/constraint.sdc, "Per-lane data"): the largest and the
                        smallest. Late eats the retime's 0.35 ns clearance, early its 1.15 ns.
  cells, area_um2, utilisation   standard cells without fill and taps, their area, and the core's
                        utilisation as a fraction (slow.size.rpt)
  flow_cpu_min          CPU time of every child process (flow and both timing sessions), from
                        their rusage
  cpu_synth_min, cpu_floorplan_min, cpu_place_min, cpu_cts_min, cpu_grt_min, cpu_route_min,
  cpu_finish_min        the flow's CPU time by stage, from the "CPU time: user U sys S" line that
                        closes each step's log (1_*, 2_*, 3_*, 4_*, 5_1_*, 5_2_* and 5_3_*, 6_*)
A failed step, a missing file or a report it cannot read ends the bench non-zero with the reason.

    python3 benches/flow.py [--out DIR]      (default $SIGNOFF_DIR, else build/flow)
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA = ROOT / "flow/sta_corner.tcl"
LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
# corner: (Liberty, OpenRCX rules), as in flow/config.mk's SLOW_LIB_FILES and FAST_LIB_FILES
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}
THREADS = 4


class FlowError(Exception):
    pass


def run(cmd, log, cwd, env):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {r.returncode} ({log}):\n{tail}")


def read(path, pattern, what):
    """The last match of pattern in the file at path, as a float."""
    if not path.is_file():
        raise FlowError(f"{what}: no file {path}")
    found = re.findall(pattern, path.read_text(errors="replace"), re.M)
    if not found:
        raise FlowError(f"{what}: no line matching {pattern!r} in {path}")
    return float(found[-1])


def route_violations(log):
    """The detailed router's count after its last iteration (DRT's 'Number of violations')."""
    return int(read(log, r"Number of violations = (\d+)", "route_violations"))


def worst_slack(rpt, side):
    """The 'worst slack max|min S' line; a slack beyond 1000 ns means no path was timed."""
    slack = read(rpt, rf"^worst slack {side} (-?[\d.]+)$", f"{rpt.name} {side}")
    if abs(slack) > 1e3:
        raise FlowError(f"{rpt}: worst slack {side} {slack:g}: no constrained path")
    return slack


def insertion(rpt):
    """Worst over the clocks of the 'insertion CLOCK ns' lines; all three clocks must be there."""
    return max(clock_lines(rpt, "insertion").values())


def clock_lines(rpt, key):
    """The 'KEY CLOCK ns' lines of the report as {clock: ns}; all three clocks must be there."""
    if not rpt.is_file():
        raise FlowError(f"{key}: no file {rpt}")
    found = {k: float(v) for k, v in re.findall(rf"^{key} (\S+) (-?[\d.]+)$", rpt.read_text(), re.M)}
    missing = {"clk250", "clk250q", "clk125"} - set(found)
    if missing:
        raise FlowError(f"{key}: no line for {sorted(missing)} in {rpt}")
    return found


def quarter_offset(rpt):
    """The 'quarter ns' line: clk250q's mean arrival at the sample flops less clk250's at the
    capture flops, clock edges included."""
    return read(rpt, r"^quarter (-?[\d.]+)$", "quarter_offset_ns")


def lane_late(rpt):
    """The 'late_max ns ...' and 'late_min ns ...' lines as (max, min)."""
    return (read(rpt, r"^late_max (-?[\d.]+)\b", "lane_late_max_ns"),
            read(rpt, r"^late_min (-?[\d.]+)\b", "lane_late_min_ns"))


def tree_budget(sdc):
    return read(sdc, r"^set clock_tree_budget_ns ([\d.]+)", "clock_tree_budget_ns")


def design_area(rpt):
    """The 'area_um2 A' and 'utilisation U' lines (U a fraction) as (A, U)."""
    return (read(rpt, r"^area_um2 ([\d.]+)$", "area_um2"),
            read(rpt, r"^utilisation ([\d.]+)$", "utilisation"))


STAGES = [("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("grt", "5_1_"),
          ("route", ("5_2_", "5_3_")), ("finish", "6_")]


def stage_cpu(logs):
    """{stage: CPU minutes} from the 'CPU time: user U sys S' line of each step's log."""
    found = {name: 0.0 for name, _ in STAGES}
    for log in sorted(Path(logs).glob("*.log")):
        m = re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", log.read_text(errors="replace"))
        if not m:
            continue
        for name, prefix in STAGES:
            if log.name.startswith(prefix):
                found[name] += (float(m[-1][0]) + float(m[-1][1])) / 60
                break
    return found


def cpu_min():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    figures = {}
    try:
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME is not set to the stock flow (no $FLOW_HOME/Makefile)")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        for tool in ("make", "openroad", "yosys"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on the PATH")
        work = out / "work"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work), NUM_CORES=str(THREADS))
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"NUM_CORES={THREADS}", "finish"], out / "flow.log", work, env)
        base = "sky130hd/rx_top/base"
        odb = work / "results" / base / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"the flow ended without {odb}")
        figures["route_violations"] = route_violations(work / "logs" / base / "5_2_route.log")
        for name, t in stage_cpu(work / "logs" / base).items():
            figures[f"cpu_{name}_min"] = round(t, 2)

        sta = out / "sta"
        sta.mkdir(exist_ok=True)
        for corner, (lib, rc) in CORNERS.items():
            cenv = dict(env, RX_ODB=str(odb), RX_LIB=f"{pdk}/{LIB.format(lib)}",
                        RX_RCX=f"{pdk}/{RCX.format(rc)}", RX_SDC=str(SDC), RX_OUT=str(sta),
                        RX_CORNER=corner)
            run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(STA)],
                sta / f"{corner}.log", sta, cenv)
            figures[f"{corner}_setup_slack_ns"] = worst_slack(sta / f"{corner}.slack.rpt", "max")
            figures[f"{corner}_hold_slack_ns"] = worst_slack(sta / f"{corner}.slack.rpt", "min")
        for corner in CORNERS:
            rpt = sta / f"{corner}.insertion.rpt"
            for key in ("insertion", "mean"):
                for clk, t in clock_lines(rpt, key).items():
                    figures[f"{corner}_{key}_{clk}_ns"] = t
            figures[f"{corner}_quarter_offset_ns"] = quarter_offset(rpt)
            figures[f"{corner}_lane_late_max_ns"], figures[f"{corner}_lane_late_min_ns"] = lane_late(rpt)
        figures["quarter_offset_error_ns"] = max(abs(figures[f"{c}_quarter_offset_ns"] - 1.0)
                                                 for c in CORNERS)

        figures["clock_tree_budget_ns"] = tree_budget(SDC)
        figures["clock_insertion_ns"] = insertion(sta / "slow.insertion.rpt")
        figures["clock_insertion_within_budget"] = int(
            figures["clock_insertion_ns"] <= figures["clock_tree_budget_ns"])
        figures["cells"] = int(read(sta / "slow.size.rpt", r"^cells (\d+)$", "cells"))
        figures["area_um2"], figures["utilisation"] = design_area(sta / "slow.size.rpt")
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        print(f"flow_cpu_min = {cpu_min():.2f}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_min = {cpu_min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
