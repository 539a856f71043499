#!/usr/bin/env python3
"""Deck runner and stimulus shared by the transistor benches (lane.py, blocks.py, pi.py, latency.py).

signoff runs a bench once per corner with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the
blocks' subcircuits), SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set; Run holds them and runs a deck
in the folder. Every figure is printed as `name = number`, a remark as a line starting with `#`. Each
deck prints its CPU seconds (DECK_cpu_s), its analysis CPU seconds per simulated ns, time points per
ns and Newton iterations per point (a deck of operating points only: their count, its Newton
iterations and equations); `finish` prints bench_cpu_s (the bench's ngspice, model and
Icarus runs). LANE_PRBS7_START and LANE_AGGRESSOR_SEED set the victim's PRBS7 start state and the
aggressor's PRBS9 seed (defaults 0x7F and 0x0AB).

The forwarded clock starts with both legs at one level (clock_from_rest), then the clock.

BENCH_JOBS (default 2) is how many simulator runs a bench may have at once (the model and lane benches'
block decks, the latency bench's data decks, the logic bench's Icarus runs); `make test` sets 1, so that
each bench holds the one core that signoff gives it and no run's CPU time grows with a neighbour's.

Design-only switch, never set by sign-off: LANE_BEH="all" (or a list of block names) runs the decks
with the behavioural views of spice/beh/ in place of those transistor blocks and prints
behavioural_blocks = N.
"""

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
# victim x^7 + x^6 + 1 and aggressor x^9 + x^5 + 1 (its own pattern); their start states are the
# bench's parameters LANE_PRBS7_START and LANE_AGGRESSOR_SEED (decimal or 0x..., nonzero)
PRBS7_SEED = int(os.environ.get("LANE_PRBS7_START", "0x7F"), 0)
PRBS9_SEED = int(os.environ.get("LANE_AGGRESSOR_SEED", "0x0AB"), 0)
if not (0 < PRBS7_SEED < 1 << 7 and 0 < PRBS9_SEED < 1 << 9):
    sys.exit("lane.py: LANE_PRBS7_START must be 1..127 and LANE_AGGRESSOR_SEED 1..511")
SETTLE = 5e-9                     # start of the eye, ck phase and energy windows: the bias starts at
                                  # its operating point, the channel fills in 1 ns, the divider's reset
                                  # ends at 3.05 ns and the ck phase is within 6 ps of its value at 8 ns
                                  # by 5 ns (run base_tt); the bits are read from FIRST_LOAD on
JOBS = max(1, int(os.environ.get("BENCH_JOBS", "2")))   # simulator runs a bench has at once (above)
CK_READ = 16e-9                   # ring and ck phases are read from here on, 8.5 tau of tap_dcb after the
                                  # forwarded clock starts: its operating point leaves the taps at the line's
                                  # DC gain times its offsets (~0.45 V), which must decay below 0.1 mV
PARTS = ["channel/pkg_trace.spice", "benches/parts/tx_drv.spice", "benches/parts/vref_div.spice",
         "benches/lane_far_data.cir", "benches/lane_far_clock.cir", "spice/lane.spice"]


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


def clock_from_rest(name, node, vdd, tstop, edge, start, invert=False, rest=None):
    """A 1 GHz square wave 0..vdd, `edge` long linear edges, that holds `rest` (default the crossing
    level vdd/2) until its first edge, a rise (a fall if invert) crossing at start + edge/2, and
    toggles every UI after. Both legs of a clock held at one level give an operating point with no
    differential at the pads (design review D1). The line's DC gain still carries its own offsets to
    the taps there (about 0.45 V), which tap_dcb's capacitors hold until they settle: ring and ck
    phases are read from CK_READ on. The far-end drivers rest both legs at 0, as an operating point
    with their inverter chains at the crossing level does not converge."""
    mid = vdd / 2 if rest is None else rest
    level = 0 if invert else 1
    points, t = [(0.0, mid), (start + edge / 2, mid), (start + edge, level * vdd)], start
    while t + UI < tstop + T:
        t += UI
        points += [(t, level * vdd), (t + edge, (1 - level) * vdd)]
        level = 1 - level
    return f"v{name} {node} 0 pwl({' '.join(f'{a:.6g} {b:.4g}' for a, b in points)})\n"


def stimulus(vdd, tstop, data=True, clock=True, dac=None, pi=None):
    """stim.spice: the far-end drivers' inputs for the far ends the deck has (data: victim PRBS7 and
    aggressor PRBS9; clock: the forwarded clock and the divider reset), and fixed codes if given."""
    nbits = int((tstop - T0) / UI) + 2
    text = ""
    if data:
        text += pwl("txd", "txd_i", prbs7(nbits), vdd) + pwl("txa", "txa_i", prbs9(nbits), vdd)
    if clock:
        # rising edge at every even bit boundary, the first at T0 - T = 0, both legs low before it
        text += clock_from_rest("txc", "txc_i", vdd, tstop, EDGE, T0 - T, rest=0.0)
        text += clock_from_rest("txcb", "txcb_i", vdd, tstop, EDGE, T0 - T, invert=True, rest=0.0)
        text += f"vrstb rstb 0 pwl(0 0 3n 0 3.05n {vdd})\n"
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

    def deck(self, name, stim, params, body=None, transients=1, operating_points=0):
        """Write and run NAME: header, blocks, parts, supplies, the bench body; return the run folder.

        The body is benches/lane_NAME.cir, or the text given (a deck the script writes). A deck of
        several transient analyses (its control section runs them) gives their count as
        `transients`, or None when its own logic decides it; params["tstop"] is then the simulated
        time of them all, for the cost a ns. A deck of operating points only (`op` in its control
        section, no transient) gives their count as `operating_points`, and its cost is read as such."""
        where = self.folder / name
        where.mkdir(exist_ok=True)
        (where / "stim.spice").write_text(stim)
        lines = [f"* lane bench {name} at {self.corner}", f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {ROOT / part}" for part in PARTS]
        lines += [f".param {key}={value:.6g}" for key, value in params.items()]
        lines += [".include stim.spice", f".include {ROOT / 'benches/lane_supply.cir'}"]
        lines += [body or f".include {ROOT / 'benches' / ('lane_' + name + '.cir')}", ".end"]
        (where / f"{name}.sp").write_text("\n".join(lines) + "\n")
        # an operating-point deck's stderr (ngspice's notes on gmin stepping) goes to NAME.err: in the
        # log, unbuffered among the buffered printout, it broke printed lines (run clean_mux at ff)
        errors = where / f"{name}.err"
        with open(where / f"{name}.log", "w") as log, open(errors if operating_points else os.devnull, "w") as err:
            child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=log,
                                     stderr=err if operating_points else subprocess.STDOUT)
            _, status, used = os.wait4(child.pid, 0)        # this run's own CPU time, not its neighbour's
            child.returncode = os.waitstatus_to_exitcode(status)
        text = (where / f"{name}.log").read_text(errors="replace")
        if operating_points:
            text += errors.read_text(errors="replace")
        bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
               or "Timestep too small" in line or "simulation(s) aborted" in line]
        if child.returncode or bad:
            raise SimulationFailed(f"ngspice failed in {where}: {(bad or ['exit ' + str(child.returncode)])[0]}")
        if operating_points:
            self.report_op_cost(name, (where / f"{name}.log").read_text(errors="replace"),
                                used.ru_utime + used.ru_stime, operating_points)
        else:
            self.report_cost(name, text, used.ru_utime + used.ru_stime, params["tstop"], transients)
        return where

    def report_op_cost(self, name, log, cpu, count):
        """An operating-point deck's cost: process CPU s, and from its `rusage all` the equations and
        the Newton iterations (rusage's total). A deck that printed none, ran a transient or ran
        another count of analyses than `count` fails."""
        found = rusage(name, log, (("iterations", "Total iterations"), ("equations", "Circuit Equations"),
                                   ("points", "Transient timepoints")))
        runs = log.count("Doing analysis at TEMP")
        if runs != count or found["points"] or "Initial Transient Solution" in log:
            raise SimulationFailed(f"{name}: {runs} analyses and {found['points']:.0f} transient points, "
                                   f"{count} operating points and no transient expected")
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_operating_points = {count}")
        print(f"{name}_newton_iterations = {found['iterations']:.0f}")
        print(f"{name}_equations = {found['equations']:.0f}")

    def report_cost(self, name, log, cpu, tstop, transients=1):
        """The deck's cost: process CPU s, and from its `rusage all` the analysis CPU s per simulated ns,
        time points per ns and Newton iterations per point. A deck that printed none fails."""
        found = rusage(name, log, (("analysis", "Transient analysis time"), ("points", "Transient timepoints"),
                                   ("iterations", "Transient iterations"), ("equations", "Circuit Equations")))
        runs = log.count("Initial Transient Solution")
        if runs != transients and transients is not None:
            raise SimulationFailed(f"{name}: {runs} transient runs in one deck, {transients} expected (a .meas beside run?)")
        ns = tstop * 1e9
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_sim_cpu_s_per_ns = {found['analysis'] / ns:.3f}")
        print(f"{name}_points_per_ns = {found['points'] / ns:.1f}")
        print(f"{name}_iterations_per_point = {found['iterations'] / max(found['points'], 1):.2f}")
        print(f"{name}_equations = {found['equations']:.0f}")


def rusage(name, log, labels):
    """{key: number} from a deck's `rusage all` lines (LABEL = number ...), the last of each label; a
    label missing from the log fails the deck."""
    found = {}
    for key, label in labels:
        values = [line.split("=")[1] for line in log.splitlines() if line.split("=")[0].strip() == label and "=" in line]
        if not values:
            raise SimulationFailed(f"{name}: no '{label}' in the log (the deck must end with rusage all)")
        found[key] = float(values[-1].split()[0])
    return found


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


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def finish(run):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)    # this bench's ngspice, model and Icarus runs
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0
