#!/usr/bin/env python3
"""Benches `mux_select` and `pair_select`: which ring node each PI code routes, read at DC.

    python3 benches/mux_select.py         pi_mux and cml2cmos as the lane connects them (bench mux_select)
    python3 benches/mux_select.py pair    pair_mux (spice/lane.spice): both bits' muxes and converters
                                          (bench pair_select)

One deck of operating points. The 64 ring nodes are ideal DC sources at 64 distinct levels, node i at
vdd - LOW + i * STEP (vdd - 0.45 .. vdd - 0.135 V, about the ring's common mode vdd - 0.31 V): every
pfet pass gate, its gate at 0 V, sees 1.2 V or more of Vsg at every corner. The select bits are DC
sources at 0 or vdd; the control section sets a code, runs `op` and prints what reaches the mux's
shared pair (xp, the outp side; xn, the outn side), outp - outn, and ck - ckb; then the next code.
Loads as in the lane: 40 fF on each ck and ckb (no effect at DC).

Ideal sources for the ring are fair for a wiring check: at DC no current flows through the pass
gates, which end on the shared pair's gates, so a routed node reaches xp or xn at its own level
whatever the ring's source resistance; the ring's swing, resistance and the muxes' loads bear on the
timing that the pi and pair_pi benches judge, not on which node a code routes.

Intended: code c routes n(c) to the outp side and n((c + 32) mod 64) to the outn side (pi_mux), and
outp - outn and ck - ckb take the sign of n(c) - n(c + 32). Pair mode reads both bits at different
codes at every step, so that crossed buses are seen: pass 1 bit a at c, bit b at (c + OFFSET) mod 64;
pass 2 the other way round (256 reads). A read's level is decoded to the nearest ring level; a read
is wrong when either side's node is not the intended one or lies more than TOL from every level (a
partial short), or when a sign is wrong.

Figures:
  wrong_codes          (bit, code) reads that are wrong (0 for the product)
  codes_read           reads taken: 64, or 256 in pair mode; fewer fails the bench
  level_error_max_mv   the largest distance of a read level (xp or xn) from its nearest ring level
  out_min_mv           the smallest |outp - outn|; ck_min_v, the smallest |ck - ckb|
and the deck's cost and bench_cpu_s. A failed operating point, a missing or garbled read fails.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck as D  # noqa: E402

NODES = 64
LOW = 0.45                        # node 0 at vdd - LOW
STEP = 5e-3                       # one node to the next
TOL = STEP / 4                    # a read further than this from every ring level is not decoded
OFFSET = 23                       # pair mode: the partner's code c + OFFSET, another member and group
QUANTITIES = ("xp", "xn", "out", "ck")
MODES = {
    # bit: (select node prefix, xp, xn, outp, outn, ck, ckb)
    "mux": {"mux": ("s", "xmux.xp", "xmux.xn", "mxp", "mxn", "ck", "ckb")},
    "pair": {"a": ("sa", "xpm.xmuxa.xp", "xpm.xmuxa.xn", "xpm.mxpa", "xpm.mxna", "ck_a", "ckb_a"),
             "b": ("sb", "xpm.xmuxb.xp", "xpm.xmuxb.xn", "xpm.mxpb", "xpm.mxnb", "ck_b", "ckb_b")},
}


def ring_levels(vdd):
    """The 64 DC levels of the ring nodes, node i at vdd - LOW + i * STEP."""
    return [vdd - LOW + i * STEP for i in range(NODES)]


def routed(code):
    """The intended nodes of a code: (outp side, outn side)."""
    return code % NODES, (code + NODES // 2) % NODES


def plan(mode):
    """The steps: each a {bit: code} that one operating point reads."""
    if mode == "mux":
        return [{"mux": c} for c in range(NODES)]
    return ([{"a": c, "b": (c + OFFSET) % NODES} for c in range(NODES)]
            + [{"a": (c + OFFSET) % NODES, "b": c} for c in range(NODES)])


def check_levels(levels):
    if len(levels) != NODES or not all(math.isfinite(v) for v in levels):
        raise D.SimulationFailed(f"mux_select: {len(levels)} ring levels, or one not finite ({NODES} finite expected)")
    if min(b - a for a, b in zip(levels, levels[1:])) <= 0:
        raise D.SimulationFailed("mux_select: the ring levels must rise node by node")


def decode(volts, levels):
    """The nearest ring node to a level, and the level's distance from it (V)."""
    if volts is None or not math.isfinite(volts):
        raise D.SimulationFailed(f"mux_select: level {volts} read, a finite voltage expected")
    node = min(range(len(levels)), key=lambda i: abs(volts - levels[i]))
    return node, volts - levels[node]


def stim(mode, vdd, first):
    """The ring nodes' and the select bits' DC sources (the select at the first step's codes)."""
    lines = [f"vn{i} n{i} 0 dc {v:.6f}" for i, v in enumerate(ring_levels(vdd))]
    for bit, code in first.items():
        prefix = MODES[mode][bit][0]
        lines += [f"v{prefix}{k} {prefix}{k} 0 dc {((code >> k) & 1) * vdd:.4g}" for k in range(6)]
    return "\n".join(lines) + "\n"


def body(mode, vdd, steps):
    """The circuit as the lane or the pair connects it, and the control section: a code, `op`, the reads."""
    nodes = " ".join(f"n{i}" for i in range(NODES))
    if mode == "mux":
        lines = ["* generated by benches/mux_select.py: pi_mux and cml2cmos as in lane (spice/lane.spice)",
                 f"xmux {nodes} s0 s1 s2 s3 s4 s5 mxp mxn vdd 0 pi_mux",
                 "xc2c mxp mxn ck ckb vdd 0 cml2cmos",
                 "cck ck 0 40f   $ two slicer clocks, a demux clock tree and the divider (as in the lane)",
                 "cckb ckb 0 40f"]
    else:
        lines = ["* generated by benches/mux_select.py pair: pair_mux (spice/lane.spice), its supplies on vdd",
                 f"xpm {nodes} sa0 sa1 sa2 sa3 sa4 sa5 sb0 sb1 sb2 sb3 sb4 sb5 ck_a ckb_a ck_b ckb_b vdd vdd vdd vdd 0 pair_mux",
                 "ccka ck_a 0 40f   $ each bit's slicer clocks, demux clock tree and divider (as in the pair)",
                 "cckba ckb_a 0 40f",
                 "cckb ck_b 0 40f",
                 "cckbb ckb_b 0 40f"]
    # where Newton from zero fails (ff, -40 C: every code), source stepping alone: the pair deck took
    # 29154 Newton iterations at ff against 162080 with ngspice's gmin stepping first, its levels
    # within 0.3 uV of that run's (design runs clean_pair_ff, exp3); an operating point that still
    # fails fails the bench
    lines += [".options gminsteps=0", ".control", "set numdgt=10"]
    held = {}                     # each select source's level: stim() sets the first step's
    for j, step in enumerate(steps):
        names = []
        for bit, code in step.items():
            prefix = MODES[mode][bit][0]
            for k in range(6):
                level = f"{((code >> k) & 1) * vdd:.4g}"
                if j == 0 or held[f"v{prefix}{k}"] != level:
                    lines.append(f"alter v{prefix}{k} dc = {level}")
                held[f"v{prefix}{k}"] = level
        lines.append("op")
        for bit in step:
            prefix, xp, xn, op, on, ck, ckb = MODES[mode][bit]
            tag = f"r{j}{bit}"
            lines += [f"let {tag}_xp = v({xp})", f"let {tag}_xn = v({xn})",
                      f"let {tag}_out = v({op}) - v({on})", f"let {tag}_ck = v({ck}) - v({ckb})"]
            names += [f"{tag}_{q}" for q in QUANTITIES]
        lines += ["print " + " ".join(names),
                  "destroy all"]  # each op's plot dropped once printed: kept, they cost 15 of 22 CPU-s at tt (pair, run exp2)
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def reads_from(log, steps):
    """The reads of the log, one dict a (step, bit): step, bit, code and the four quantities. A read
    missing, printed twice or garbled fails."""
    printed = {}
    for line in log.splitlines():
        m = re.match(r"\s*(r\d+[a-z]+_[a-z]+)\s*=\s*(\S+)\s*$", line)
        if m:
            if m.group(1) in printed:
                raise D.SimulationFailed(f"mux_select: {m.group(1)} printed twice")
            try:
                printed[m.group(1)] = float(m.group(2))
            except ValueError:
                raise D.SimulationFailed(f"mux_select: garbled read '{line.strip()}'") from None
    reads = []
    for j, step in enumerate(steps):
        for bit, code in step.items():
            read = {"step": j, "bit": bit, "code": code}
            for q in QUANTITIES:
                name = f"r{j}{bit}_{q}"
                if name not in printed:
                    raise D.SimulationFailed(f"mux_select: {name} (step {j}, bit {bit}, code {code}) not read")
                read[q] = printed[name]
            reads.append(read)
    return reads


def judge(reads, levels, expected):
    """The figures over the reads, and a line for each wrong read. Fewer reads than expected, a
    missing or non-finite quantity or level fails."""
    check_levels(levels)
    if len(reads) != expected:
        raise D.SimulationFailed(f"mux_select: {len(reads)} reads, {expected} expected")
    wrong, err_max, out_min, ck_min = [], 0.0, math.inf, math.inf
    for r in reads:
        for q in QUANTITIES:
            if r.get(q) is None or not math.isfinite(r[q]):
                raise D.SimulationFailed(f"mux_select: bit {r.get('bit')} code {r.get('code')}: {q} = {r.get(q)}")
        want_p, want_n = routed(r["code"])
        sign = 1.0 if levels[want_p] > levels[want_n] else -1.0
        why = []
        for side, want in (("xp", want_p), ("xn", want_n)):
            node, err = decode(r[side], levels)
            err_max = max(err_max, abs(err))
            if node != want or abs(err) > TOL:
                why.append(f"{side} n{node} {err * 1e3:+.3f} mV (want n{want})")
        for q in ("out", "ck"):
            if r[q] * sign <= 0:
                why.append(f"{q} {r[q]:+.4g} V (want sign {sign:+.0f})")
        out_min, ck_min = min(out_min, abs(r["out"])), min(ck_min, abs(r["ck"]))
        if why:
            wrong.append(f"step {r['step']} bit {r['bit']} code {r['code']}: " + ", ".join(why))
    figures = {"wrong_codes": len(wrong), "codes_read": len(reads), "level_error_max_mv": err_max * 1e3,
               "out_min_mv": out_min * 1e3, "ck_min_v": ck_min}
    return figures, wrong


def main():
    if sys.argv[1:] not in ([], ["pair"]):
        raise D.SimulationFailed(f"argument {' '.join(sys.argv[1:])} (none, or pair)")
    mode = "pair" if sys.argv[1:] == ["pair"] else "mux"
    run = D.Run()
    steps = plan(mode)
    where = run.deck("select", stim(mode, run.vdd, steps[0]), {}, body=body(mode, run.vdd, steps),
                     operating_points=len(steps))
    reads = reads_from((where / "select.log").read_text(errors="replace"), steps)
    figures, wrong = judge(reads, ring_levels(run.vdd), sum(len(s) for s in steps))
    for line in wrong:
        print(f"# wrong: {line}")
    print(f"wrong_codes = {figures['wrong_codes']}")
    print(f"codes_read = {figures['codes_read']}")
    print(f"level_error_max_mv = {figures['level_error_max_mv']:.4f}")
    print(f"out_min_mv = {figures['out_min_mv']:.2f}")
    print(f"ck_min_v = {figures['ck_min_v']:.4f}")
    return D.finish(run)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except D.SimulationFailed as failure:
        sys.stderr.write(f"mux_select.py: {failure}\n")
        sys.exit(1)
