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
SETTLE = 12e-9                    # bias start-up, reset release and channel fill before any figure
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
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = start + k * hold
        points += [(t, levels[k - 1]), (t + 20e-12, levels[k])]
    return f"v{name} {node} 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})\n"


def code_sources(prefix, width, codes, vdd, hold, start=0.0):
    """One stepped source a bit, for a list of codes (a single code makes fixed sources)."""
    return "".join(steps(f"{prefix}{b}", f"{prefix}{b}", [((c >> b) & 1) * vdd for c in codes], hold, start)
                   for b in range(width))


def stimulus(vdd, tstop, data=True, dac=(64,), pi=(0,), hold=None, reset_until=3e-9):
    """The far-end drivers, the lane's codes and its reset, for one deck."""
    nbits = int((tstop - T0) / UI) + 2
    clock = [1 - (k % 2) for k in range(nbits)]          # rising edge at every even bit boundary
    text = pwl("txd", "txd", prbs7(nbits) if data else [0] * nbits, vdd)
    text += pwl("txa", "txa", prbs9(nbits), vdd)
    text += pwl("txc", "txc", clock, vdd) + pwl("txcb", "txcb", [1 - c for c in clock], vdd)
    hold = hold or tstop
    text += code_sources("b", 7, list(dac), vdd, hold) + code_sources("s", 6, list(pi), vdd, hold)
    text += f"vrstb rstb 0 pwl(0 0 {reset_until:.4g} 0 {reset_until + 50e-12:.4g} {vdd})\n"
    # ideal sampling clocks for the pad deck's slicer loads (phase of no consequence there)
    text += f"vckid ckid 0 pulse(0 {vdd} {0.25e-9} 30p 30p {UI - 30e-12:.4g} {T:.4g})\n"
    text += f"vckbid ckbid 0 pulse(0 {vdd} {0.75e-9} 30p 30p {UI - 30e-12:.4g} {T:.4g})\n"
    return text


# ---------------------------------------------------------------- running ngspice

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
            # design only: ngspice keeps a subcircuit's first definition, so the behavioural views
            # named here, written first, stand in for those blocks of the netlist that follows
            views = sorted((ROOT / "spice/beh").glob("*.spice"))
            chosen = [p for p in views if "all" in beh or p.stem in beh]
            self.cells = self.folder / "beh_cells.spice"
            self.cells.write_text("".join(p.read_text() for p in chosen) + f".include {netlist}\n")
            print(f"behavioural_blocks = {len(chosen)}")

    def deck(self, name, stim, params):
        """Write and run NAME: header, blocks, parts, far end, the bench body; return the run folder."""
        where = self.folder / name
        where.mkdir(exist_ok=True)
        (where / "stim.spice").write_text(stim)
        lines = [f"* lane bench {name} at {self.corner}", f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f".param {key}={value:.6g}" for key, value in params.items()]
        lines += [".include stim.spice", f".include {ROOT / 'benches/lane_far_end.cir'}",
                  f".include {ROOT / 'benches' / ('lane_' + name + '.cir')}", ".end"]
        (where / f"{name}.sp").write_text("\n".join(lines) + "\n")
        with open(where / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
        text = (where / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
               or "Timestep too small" in line or "simulation(s) aborted" in line]
        if done.returncode or bad:
            sys.stderr.write(f"lane.py: ngspice failed in {where}: {(bad or ['exit ' + str(done.returncode)])[0]}\n")
            sys.exit(1)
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

DLINE_CODES = list(range(0, 128, 4)) + [127]
DLINE_HOLD = 4e-9


def delay_line(run):
    """Half-period delay (line input to stage-3 output, rising zero crossings) against DAC code."""
    tstop = DLINE_HOLD * len(DLINE_CODES)
    where = run.deck("dline", stimulus(run.vdd, tstop, data=False, dac=DLINE_CODES, hold=DLINE_HOLD),
                     {"tstop": tstop})
    t, (line_in, line_out, vctl, late) = columns(where / "dline.dat", 4)
    rise_in, rise_out = crossings(t, line_in, 0, +1), crossings(t, line_out, 0, +1)
    delays = []
    for k, code in enumerate(DLINE_CODES):
        # the last input edge of this code's hold, and the first output edge after it
        edges = rise_in[(rise_in > k * DLINE_HOLD + 1.5e-9) & (rise_in < (k + 1) * DLINE_HOLD - 1.2e-9)]
        if len(edges) == 0:
            delays.append(np.nan)
            continue
        after = rise_out[rise_out > edges[-1]]
        delays.append((after[0] - edges[-1]) if len(after) else np.nan)
    delays = np.array(delays)
    return delays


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
    tstop = SETTLE + 130 * UI
    where = run.deck("pad", stimulus(run.vdd, tstop), {"tstop": tstop})
    t, (din, vref) = columns(where / "pad.dat", 2)
    width, crossing, _ = eye(t, din, vref, SETTLE)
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
PI_HOLD = 3e-9
PI_START = 6e-9


def sampling_clock(run, dac):
    """ck rising-edge phase at codes 0, 8, ..., 56, with the line at the DAC code; ring CM and swing."""
    tstop = PI_START + PI_HOLD * len(PI_CODES)
    stim = stimulus(run.vdd, tstop, data=False, dac=(dac,), pi=(0,))
    stim = "".join(line for line in stim.splitlines(True) if not line.startswith("vs"))
    stim += code_sources("s", 6, PI_CODES, run.vdd, PI_HOLD, start=PI_START)
    where = run.deck("clock", stim, {"tstop": tstop})
    t, (ck, ckb, n0, n32, n4, n36, line_in) = columns(where / "clock.dat", 7)
    rises = crossings(t, ck, run.vdd / 2, +1)
    phases = []
    for k in range(len(PI_CODES)):
        end = PI_START + (k + 1) * PI_HOLD      # each code's hold ends here; its last 1.2 ns are read
        edges = rises[(rises > end - 1.2e-9) & (rises < end)]
        phases.append(((edges[-1] - T0) % T) if len(edges) else np.nan)
    started, last = t > PI_START - 2e-9, t > tstop - PI_HOLD
    ring = {
        "ring_cm_v": float(np.mean(((n0 + n32) / 2)[started])),
        "ring_swing_vpp": float(np.ptp((n0 - n32)[last])),
        "ring_mid_swing_vpp": float(np.ptp((n4 - n36)[last])),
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

FULL_STOP = SETTLE + 8e-9 + 17 * 8 * UI + 2e-9


def whole_lane(run, dac, pi):
    tstop = FULL_STOP
    where = run.deck("full", stimulus(run.vdd, tstop, dac=(dac,), pi=(pi,)), {"tstop": tstop, "tmeas": SETTLE})
    t, (din, vref, clk4, *rest) = columns(where / "full.dat", 13)
    q, ck, ckb = rest[:8], rest[8], rest[9]
    log = (where / "full.log").read_text(errors="replace")
    iavg = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.strip().startswith("iavg")]
    figures = {}
    # bits: each clk4 rise loads a group; read all eight 2.5 ns later, between clk4b and the next clk4
    loads = crossings(t, clk4, run.vdd / 2, +1)
    loads = loads[(loads > SETTLE + 6e-9) & (loads + 2.5e-9 < tstop)]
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
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        sys.exit("usage: benches/lane.py model|lane")
    sys.exit(main(sys.argv[1]))
