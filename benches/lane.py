#!/usr/bin/env python3
"""The lane's sign-off benches, `model` and `lane`, as one script.

    python3 benches/lane.py model   blocks at the corner: delay line against DAC code, the eye at the
                                    pad, the sampling clock against PI code, ring common mode and swing
    python3 benches/lane.py lane    the same, then the whole transistor lane: PRBS7 through driver,
                                    channel and pad with the aggressor switching; errors, eye, energy

signoff runs it once per corner with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the
blocks' subcircuits), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set. Every figure is printed as
`name = number`; a failed simulation exits non-zero.

Codes, until the logic and the model exist (their issue comes next): the DAC code is the one whose
measured half-period delay is nearest T/2 = 500 ps, and the PI code the one whose ck edge lands at
the centre of the eye measured at the pad, both measured here at the corner. Nothing is trained yet.

While designing, LANE_BEH="all" (or a list of block names) runs the same decks with the behavioural
views of spice/beh/ in place of those transistor blocks; it prints behavioural_blocks = N, and
sign-off never sets it.
"""

import concurrent.futures
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
UI = 500e-12                      # one bit at 2 Gb/s
T = 2 * UI                        # forwarded clock period, 1 GHz
LSB = T / 64                      # interpolator step, 15.625 ps
T0 = 1e-9                         # first bit boundary at the far-end driver inputs
EDGE = 30e-12                     # rise and fall of the ideal driver inputs
PRBS7_SEED = 0x7F                 # victim: x^7 + x^6 + 1
PRBS9_SEED = 0x0AB                # aggressor: x^9 + x^5 + 1, its own pattern and seed
SETTLE = 8e-9                     # bias start-up, reset release and channel fill before any figure
PARTS = ["channel/pkg_trace.spice", "benches/parts/tx_drv.spice", "benches/parts/vref_div.spice",
         "spice/lane.spice"]


# ---------------------------------------------------------------- patterns and stimulus

def prbs(taps, width, seed, count):
    """Fibonacci LFSR: output the top bit, feed back the XOR of the two tapped bits."""
    state, out = seed, []
    for _ in range(count):
        bit = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        out.append((state >> (width - 1)) & 1)
        state = ((state << 1) | bit) & ((1 << width) - 1)
    return out


def prbs7(count):
    return prbs((7, 6), 7, PRBS7_SEED, count)


def prbs9(count):
    return prbs((9, 5), 9, PRBS9_SEED, count)


def pwl(name, node, bits, vdd, period=UI, start=T0):
    """A PWL source that holds bits[k] (0 or 1, times vdd) from start + k*period, with EDGE-long ramps."""
    points, level = [(0.0, bits[0] * vdd)], bits[0]
    for k, bit in enumerate(bits[1:], 1):
        if bit != level:
            t = start + k * period
            points += [(t, level * vdd), (t + EDGE, bit * vdd)]
            level = bit
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"v{name} {node} 0 pwl({text})\n"


def steps(name, node, levels, hold, start=0.0):
    """A PWL source stepping through levels (volts), each held for `hold`, with 20 ps ramps."""
    if len(levels) == 1:
        return f"v{name} {node} 0 dc {levels[0]:.4g}\n"
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start + k * hold
        points += [(t, levels[k - 1]), (t + 20e-12, levels[k])]
    return f"v{name} {node} 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})\n"


def code_sources(prefix, width, codes, vdd, hold, start=0.0):
    """One stepped source a bit, for a list of codes (a single code makes fixed sources)."""
    return "".join(steps(f"{prefix}{b}", f"{prefix}{b}", [((c >> b) & 1) * vdd for c in codes], hold, start)
                   for b in range(width))


def stimulus(vdd, tstop, data=True, dac=None, pi=None):
    """The far-end drivers, the divider reset and ideal clocks for the pad deck; fixed codes if given."""
    nbits = int((tstop - T0) / UI) + 2
    clock = [1 - (k % 2) for k in range(nbits)]          # rising edge at every even bit boundary
    text = pwl("txd", "txd_i", prbs7(nbits) if data else [0] * nbits, vdd)
    text += pwl("txa", "txa_i", prbs9(nbits), vdd)
    text += pwl("txc", "txc_i", clock, vdd) + pwl("txcb", "txcb_i", [1 - c for c in clock], vdd)
    text += f"vrstb rstb 0 pwl(0 0 3n 0 3.05n {vdd})\n"
    # ideal sampling clocks for the pad deck's slicer loads (their phase is of no consequence there)
    text += f"vckid ckid 0 pulse(0 {vdd} {0.25e-9} 30p 30p {UI - 30e-12:.4g} {T:.4g})\n"
    text += f"vckbid ckbid 0 pulse(0 {vdd} {0.75e-9} 30p 30p {UI - 30e-12:.4g} {T:.4g})\n"
    if dac is not None:
        text += code_sources("b", 7, [dac], vdd, tstop)
    if pi is not None:
        text += code_sources("s", 6, [pi], vdd, tstop)
    return text


# ---------------------------------------------------------------- running ngspice

def without(text, names):
    """The netlist text less the .subckt ... .ends sections of the named blocks."""
    kept, skipping = [], False
    for line in text.splitlines(True):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
    return "".join(kept)


class SimulationFailed(Exception):
    pass


class Run:
    """The corner, the run folder and the blocks that signoff gives this bench."""

    def __init__(self):
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.cells = netlist
        beh = os.environ.get("LANE_BEH", "").replace(",", " ").split()
        if beh:
            # design only: the behavioural views named here replace those blocks of the netlist
            views = {p.stem: p for p in sorted((ROOT / "spice/beh").glob("*.spice")) if "all" in beh or p.stem in beh}
            self.cells = self.folder / "beh_cells.spice"
            self.cells.write_text(without(netlist.read_text(), views) + "".join(p.read_text() for p in views.values()))
            print(f"behavioural_blocks = {len(views)}")

    def deck(self, name, stim, params, body=None):
        """Write and run NAME: header, blocks, parts, far end, the bench body; return the run folder.

        The body is benches/lane_NAME.cir, or the text given (a deck the script writes)."""
        where = self.folder / name
        where.mkdir(exist_ok=True)
        (where / "stim.spice").write_text(stim)
        lines = [f"* lane bench {name} at {self.corner}", f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f".param {key}={value:.6g}" for key, value in params.items()]
        lines += [".include stim.spice", f".include {ROOT / 'benches/lane_far_end.cir'}",
                  body or f".include {ROOT / 'benches' / ('lane_' + name + '.cir')}", ".end"]
        (where / f"{name}.sp").write_text("\n".join(lines) + "\n")
        with open(where / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
        text = (where / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
               or "Timestep too small" in line or "simulation(s) aborted" in line]
        if done.returncode or bad:
            raise SimulationFailed(f"ngspice failed in {where}: {(bad or ['exit ' + str(done.returncode)])[0]}")
        return where


def columns(path, count):
    """wrdata's file: a (time, value) pair a vector; returns t and a list of value arrays."""
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossings(t, v, level, direction=0):
    """Times at which v crosses level (linear between points); direction +1 rising, -1 falling."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if direction > 0 else
                     (s[:-1] > 0) & (s[1:] <= 0) if direction < 0 else
                     (np.sign(s[:-1]) != np.sign(s[1:])) & (s[:-1] != 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def circular_spread(phases, period):
    """Peak-to-peak spread of phases (mod period) around their circular mean, and that mean."""
    angle = 2 * np.pi * np.asarray(phases) / period
    mean = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi)
    offset = (np.asarray(phases) - mean + period / 2) % period - period / 2
    return offset.max() - offset.min(), mean % period, offset


# ---------------------------------------------------------------- block measurements

DLINE_CODES = list(range(0, 128, 16)) + [127]  # one line a code, side by side: the DAC settles in
DLINE_STOP = 8e-9                              # its operating point, with no stepping to wait for


def delay_line(run):
    """Half-period delay (line input to stage-3 output, rising zero crossings) against DAC code.

    One lane_line a code in one deck, each fed by the same ideal forwarded clock at its pads; the
    delay is read on the last clock period. The ring loads each line as in the lane."""
    stim = stimulus(run.vdd, DLINE_STOP, data=False)
    for code in DLINE_CODES:
        stim += "".join(f"vd{code}b{b} d{code}b{b} 0 dc {((code >> b) & 1) * run.vdd:.4g}\n" for b in range(7))
    body = ["* generated by benches/lane.py: one clock path per DAC code, all fed by one ideal clock",
            "* with the edges the channel gives at the pads (about 80 ps 20-80 %)",
            f"vdckp dckp 0 pulse(0 {run.vdd} {T0:.4g} 130p 130p {UI - 130e-12:.4g} {T:.4g})",
            f"vdckn dckn 0 pulse({run.vdd} 0 {T0:.4g} 130p 130p {UI - 130e-12:.4g} {T:.4g})"]
    for code in DLINE_CODES:
        body.append(f"xd{code} dckp dckn " + " ".join(f"d{code}b{b}" for b in range(7)))
        nodes = [f"d{code}n{i}" for i in range(64)]
        body += ["+ " + " ".join(nodes[i:i + 16]) for i in range(0, 64, 16)]
        body.append(f"+ late{code} vdd 0 lane_line")
    probes = " ".join(f"v(xd{c}.l0p)-v(xd{c}.l0n) v(xd{c}.t3p)-v(xd{c}.t3n)" for c in DLINE_CODES)
    body += [".tran 10p {tstop}", ".control", "run", f"wrdata dline.dat {probes}", ".endc"]
    where = run.deck("dline", stim, {"tstop": DLINE_STOP}, body="\n".join(body))
    t, waves = columns(where / "dline.dat", 2 * len(DLINE_CODES))
    delays = []
    for k, code in enumerate(DLINE_CODES):
        rise_in, rise_out = crossings(t, waves[2 * k], 0, +1), crossings(t, waves[2 * k + 1], 0, +1)
        edges = rise_in[(rise_in > DLINE_STOP - 2.0e-9) & (rise_in <= DLINE_STOP - 1.0e-9)]
        after = rise_out[rise_out > edges[-1]] if len(edges) else []
        delays.append(after[0] - edges[-1] if len(after) else np.nan)
    return np.array(delays)


def pick_dac(delays):
    """The code whose delay is nearest T/2, interpolated between the stepped codes."""
    codes = np.array(DLINE_CODES, dtype=float)
    good = np.isfinite(delays)
    if good.sum() < 2:
        return 64, float("nan")
    fine = np.arange(128)
    curve = np.interp(fine, codes[good], delays[good])
    code = int(np.argmin(abs(curve - T / 2)))
    return code, curve[code]


def pad_eye(run):
    """Eye at the pad's in-node (slicers as load) with the aggressor switching: width and centre."""
    since = 4e-9                                 # no bias here: only the channel must fill
    tstop = since + 130 * UI
    where = run.deck("pad", stimulus(run.vdd, tstop), {"tstop": tstop})
    t, (din, vref) = columns(where / "pad.dat", 2)
    width, crossing, _ = eye(t, din, vref, since)
    return width, (crossing + UI / 2) % UI


def eye(t, v, vref, since):
    """Eye width at the reference level: one UI less the spread of the crossing phases.

    Returns the width in UI, the mean crossing phase after T0 (mod UI) and the crossing times."""
    keep = t >= since
    times = crossings(t[keep], v[keep], float(np.median(vref[keep])))
    if len(times) < 20:
        return float("nan"), float("nan"), times
    spread, mean, _ = circular_spread(times - T0, UI)
    return (UI - spread) / UI, mean, times


PI_CODES = list(range(0, 64, 8))
PI_HOLD = 2e-9                    # one code every 2 ns, its ck edge read in the hold's last ns
PI_START = 6e-9


def sampling_clock(run, dac):
    """ck rising-edge phase at codes 0, 8, ..., 56, with the line at the DAC code; ring CM and swing."""
    tstop = PI_START + PI_HOLD * len(PI_CODES)
    stim = stimulus(run.vdd, tstop, data=False, dac=dac)
    stim += code_sources("s", 6, PI_CODES, run.vdd, PI_HOLD, start=PI_START)
    where = run.deck("clock", stim, {"tstop": tstop})
    t, (ck, ckb, n0, n32, n4, n36, line_in, line_out, tail0, n8, n40) = columns(where / "clock.dat", 11)
    rises = crossings(t, ck, run.vdd / 2, +1)
    phases = []
    for k in range(len(PI_CODES)):
        end = PI_START + (k + 1) * PI_HOLD      # each code's hold ends here; its last ns is read
        edges = rises[(rises > end - 1.0e-9) & (rises < end)]
        phases.append(((edges[-1] - T0) % T) if len(edges) else np.nan)
    started, last = t > PI_START - 2e-9, t > tstop - PI_HOLD
    rise_in, rise_out = crossings(t, line_in, 0, +1), crossings(t, line_out, 0, +1)
    edges = rise_in[(rise_in > tstop - 2.5e-9) & (rise_in < tstop - 1.5e-9)]
    after = rise_out[rise_out > edges[-1]] if len(edges) else []
    ring = {
        "line_delay_in_lane_ps": (after[0] - edges[-1]) * 1e12 if len(after) else float("nan"),
        "ring_cm_v": float(np.mean(((n0 + n32) / 2)[started])),
        "ring_swing_vpp": float(np.ptp((n0 - n32)[last])),
        "ring_mid_swing_vpp": float(np.ptp((n4 - n36)[last])),
        # isolation buffer 0 (taps t0p/t0n): its tail node s0 and its outputs on ring nodes 8 and 40
        "ring_tail_vds_min_v": float(np.min(tail0[started])),
        "ring_pair_vds_min_v": float(np.min(np.minimum(n8, n40)[started] - tail0[started])),
    }
    return np.array(phases), ring


def pick_pi(phases, centre):
    """The code (0..31: the pass map repeats every 32) whose ck edge is nearest the eye centre (mod UI).

    Codes between the measured ones (every 8th) take the straight line between their neighbours."""
    measured = np.array(PI_CODES)[np.isfinite(phases)]
    if len(measured) < 2:
        return 0, float("nan")
    unwrapped = np.unwrap(phases[np.isfinite(phases)] * 2 * np.pi / T) * T / (2 * np.pi)
    codes = np.arange(64)
    slope = (unwrapped[-1] - unwrapped[0]) / (measured[-1] - measured[0])
    phase = np.interp(codes, measured, unwrapped)
    phase = np.where(codes > measured[-1], unwrapped[-1] + slope * (codes - measured[-1]), phase)
    error = (phase - centre + UI / 2) % UI - UI / 2
    code = int(np.argmin(abs(error[:32])))
    return code, float(phase[code] % T)


# ---------------------------------------------------------------- the whole lane

FULL_GROUPS = 16                  # 16 groups of 8 bits: 128 compared, one whole PRBS7 and a bit
FULL_STOP = SETTLE + 2e-9 + FULL_GROUPS * 8 * UI + 3e-9


def whole_lane(run, dac, pi):
    tstop = FULL_STOP
    where = run.deck("full", stimulus(run.vdd, tstop, dac=dac, pi=pi), {"tstop": tstop, "tmeas": SETTLE})
    t, (din, vref, clk4, *rest) = columns(where / "full.dat", 16)
    q, ck, ckb, qe, qo, clk4b = rest[:8], rest[8], rest[9], rest[10], rest[11], rest[12]
    log = (where / "full.log").read_text(errors="replace")
    iavg = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.strip().startswith("iavg")]
    figures = {}
    # bits: each clk4 rise loads a group; read all eight 2.5 ns later, between clk4b and the next clk4
    loads = crossings(t, clk4, run.vdd / 2, +1)
    loads = loads[(loads > SETTLE + 2e-9) & (loads + 2.5e-9 < tstop)]
    got = []
    for edge in loads:
        i = np.searchsorted(t, edge + 2.5e-9)
        got += [int(q[k][i] > run.vdd / 2) for k in range(8)]
    sent = prbs7(int((tstop - T0) / UI) + 2)
    if len(got) >= 8:
        best = min(range(len(sent) - len(got)), key=lambda lag: sum(a != b for a, b in zip(got, sent[lag:])))
        errors = sum(a != b for a, b in zip(got, sent[best:]))
        figures["prbs_bits"] = len(got)
        figures["prbs_errors"] = errors
        figures["prbs_lag_bits"] = best
    else:
        figures["prbs_bits"] = len(got)
        figures["prbs_errors"] = float("nan")
    figures.update(capture_margins(t, run.vdd, ck, ckb, qe, qo, clk4, clk4b))
    width, crossing, _ = eye(t, din, vref, SETTLE)
    figures["eye_width_ui"] = width
    figures["eye_centre_ps"] = (crossing + UI / 2) % UI * 1e12
    ck_rise = crossings(t[t > SETTLE], ck[t > SETTLE], run.vdd / 2, +1)
    if len(ck_rise):
        figures["ck_phase_ps"] = float(circular_spread(ck_rise - T0, UI)[1]) * 1e12
    if iavg:
        power = run.vdd * abs(iavg[-1])
        figures["receiver_power_mw"] = power * 1e3
        figures["energy_pj_bit"] = power * UI * 1e12
    return figures


def capture_margins(t, vdd, ck, ckb, qe, qo, clk4, clk4b):
    """Demux capture margins from the lane's own waveforms, in ps, worst over the record.

    Shift: each demux takes its slicer's previous decision on its clock's rising edge, so the
    decision must not change for a while after that edge (hold: clock edge to the slicer output's
    change, to be held against the flop's hold window, from the demux bench) and must have changed
    before the next edge (setup). Load: the time from the last shift edge to the load edge, and from
    the load edge to the next shift edge (E loads on clk4b between ck edges, O on clk4 between ckb
    edges)."""
    keep = t > SETTLE
    out = {}
    for name, clock, q in (("e", ck, qe), ("o", ckb, qo)):
        edges = crossings(t[keep], clock[keep], vdd / 2, +1)
        changes = crossings(t[keep], q[keep], vdd / 2)
        hold, setup = [], []
        for change in changes:
            before, after = edges[edges < change], edges[edges > change]
            if len(before) and len(after):
                hold.append(change - before[-1])
                setup.append(after[0] - change)
        out[f"demux_{name}_shift_hold_ps"] = min(hold) * 1e12 if hold else float("nan")
        out[f"demux_{name}_shift_setup_ps"] = min(setup) * 1e12 if setup else float("nan")
    for name, load, clock in (("e", clk4b, ck), ("o", clk4, ckb)):
        loads = crossings(t[keep], load[keep], vdd / 2, +1)
        shifts = crossings(t[keep], clock[keep], vdd / 2, +1)
        after_shift = [edge - shifts[shifts < edge][-1] for edge in loads if (shifts < edge).any()]
        before_shift = [shifts[shifts > edge][0] - edge for edge in loads if (shifts > edge).any()]
        out[f"demux_{name}_load_after_shift_ps"] = min(after_shift) * 1e12 if after_shift else float("nan")
        out[f"demux_{name}_load_before_shift_ps"] = min(before_shift) * 1e12 if before_shift else float("nan")
    return out


# ---------------------------------------------------------------- main

def main(bench):
    run = Run()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:   # two ngspice runs, one thread each
        line_job, pad_job = pool.submit(delay_line, run), pool.submit(pad_eye, run)
        delays, (pad_width, pad_centre) = line_job.result(), pad_job.result()
    dac, at_dac = pick_dac(delays)
    good = delays[np.isfinite(delays)]
    print(f"line_delay_code0_ps = {delays[0] * 1e12:.2f}")
    print(f"line_delay_code127_ps = {delays[-1] * 1e12:.2f}")
    print(f"line_monotonic = {int(len(good) == len(delays) and bool(np.all(np.diff(good) > 0)))}")
    print(f"dac_code = {dac}")
    print(f"line_delay_at_code_ps = {at_dac * 1e12:.2f}")
    print(f"pad_eye_width_ui = {pad_width:.4f}")
    print(f"pad_eye_centre_ps = {pad_centre * 1e12:.2f}")
    phases, ring = sampling_clock(run, dac)
    pi, ck_phase = pick_pi(phases, pad_centre)
    for code, phase in zip(PI_CODES, phases):
        print(f"ck_phase_code{code}_ps = {phase * 1e12:.2f}")
    for name, value in ring.items():
        print(f"{name} = {value:.4f}")
    print(f"pi_code = {pi}")
    print(f"pi_code_ck_phase_ps = {ck_phase * 1e12:.2f}")
    if bench == "lane":
        for name, value in whole_lane(run, dac, pi).items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)          # the ngspice runs of this bench
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        sys.exit("usage: benches/lane.py model|lane")
    try:
        sys.exit(main(sys.argv[1]))
    except SimulationFailed as failure:          # signoff reads a non-zero exit as a failed run
        sys.stderr.write(f"lane.py: {failure}\n")
        sys.exit(1)
