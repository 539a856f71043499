#!/usr/bin/env python3
"""The latency bench, `latency`: the first bit of a word at the data pad to the word register that
takes the word, worst over the 64 PI codes, the four start states of the lane's divide-by-4 and the
16 bit offsets a far end's word boundary may have against the word clock. The bench does not retrain.

    python3 benches/latency.py      one run at the corner signoff gives (SIGNOFF_* variables)

Time base. The far end launches the forwarded clock's rising edges on the data's even bit boundaries
and both travel alike (the lane bench's far ends), so at the pads the forwarded clock rises at the
start of every second unit interval. Every time is counted on that grid: bit n's unit interval at the
data pad starts at n*UI, and the forwarded clock's differential pad voltage rises through zero at m*T.

1. Clock (transistors; the corner's nominal devices). Deck `clock`: the pi bench's deck (its clock path
   from the forwarded-clock pads to ck and ckb, the curve, the walk on `late` to the dither pair), its
   sweep stepping every EVERY-th PI code (CPU budget) on this bench's own schedule (each code held
   HOLD = 3 ns from SWEEP_T0 on, every edge the last one from READ_FROM after its change: the pi bench's
   2T + LSB holds leave no window in which ck's rise and fall are both settled), the pad clock probed:
   ck's and ckb's rises and falls against the pad clock at each code stepped, the codes between
   interpolated on the circle (the bound printed: with a monotonic
   interpolator a code's phase lies between its neighbours'); ck's 20-80 % rise time. Deck `common`:
   the line at the lock's DAC code (lane_line, its clk_rx output l0 loaded as in the lane), a cml2cmos
   on l0 into clk_wdiv, 50 fF on each of its outputs (the logic's clock-tree roots, as clk_wdiv's
   header takes them): clk_wdiv's delays from the pad clock; and a lane divider on ideal clocks with
   ck's edge, clk4 and clk4b loaded as the demuxes load them, for its delay (to choose the codes of 2).
2. Data path (transistors). Decks `dataJ`, one a chosen (code, state), BENCH_JOBS at a time (deck.py): pad -> rx_pad ->
   two slicers -> two demux14 -> clk_div as spice/lane.spice wires them, the pad driven by an ideal PWL
   source with the pi bench's pad-clock edge (PAD_EDGE, linear) crossing vdd/2 on the bit grid (no
   channel: the latency starts at the pad), ck and ckb ideal PULSE sources crossing vdd/2 at step 1's
   rise and fall of the code, with ramps of ck's measured rise time: the bench's stand-in for the
   clock path, which step 1 ran in transistors. rstb is released so that clk4 rises on the ck edges of
   the wanted start state. Chosen: the two (code, state) either side of each point where
   retime_2to1's capture-edge choice flips (from step 1: ck's phase, the divider's delay, clk_wdiv's
   clk250q plus the tree budget), and one mid-region pair: the code whose ck samples nearest the middle
   of a bit (a stand-in for the trained code, which this bench does not find), in its start state
   furthest from both flips. Read: pad-to-din, slicer clk->q, clk4 and clk4b delays, each q_k's delay
   after its load edge, the bits, and pad_to_q0_ps / pad_to_q7_ps at each pair: from the start of the
   bit's unit interval at the pad (the pad waveform's vref-crossing grid) to q_k's vdd/2 crossing at
   that bit's load, mean over the loads where q_k changed (the lane bench's definition).
3. Logic (Icarus; rtl/retime_2to1.sv as it is and behind it rtl/repair_mux.sv with the instance mapped
   into an output position as the spare is after a repair, harness tb/latency_tb.sv; the mux is one
   2:1 level and adds no word clock, its gate delay is the flow's). One retime_2to1 a PI code
   (64) x start state (4) x word offset (16), and for the pairs next to a flip two copies with their
   clk250q FLIP_PAST either side of the lane clock's edge, so that both choices the sampling flop may
   make there are taken. clk250_lane rises at ck's rise of the code + the divider's delay, on the start state's ck
   edges; q_k changes at its load edge (clk4 for q0 q2 q4 q6, clk4b for q1 q3 q5 q7) + its measured
   delay; the group loaded on ck edge m holds the decisions of sample instants 2m-9 .. 2m-2
   (spice/lane.spice's order); a clock edge at time t decides the bit whose unit interval at the pad
   holds t - (pad-to-din delay). clk250, clk250q and clk125 rise and fall at clk_wdiv's measured edges
   plus the clock tree's insertion-delay budget (clock_tree_budget_ns, read from flow/constraint.sdc;
   the bench fails without it). The far end sends a word marker (rx_pkg) in every second word and
   PRBS7 words between; the harness runs the capture-edge pick and the alignment as the RTL does them
   (pick, then align_en until `aligned`), drops align_en and records the word register at each clk125
   edge. Latency of an instance: the clk125 edge (at the flops) at which the word register takes a
   payload word, less the start of that word's first bit at the pad (every word gives the same).
4. The row and its parts (UI = 500 ps), for the worst instance and the word's last bit (bit 15):
   word_span = 15 UI (bit 0 to bit 15 at the pad); slicer = bit 15's unit interval start at the pad to
   its decision at the slicer output (sampling edge + the eye-centre deck's clk->q); demux = that to its
   q_k crossing after the load edge; retime = that to the clk250 rising edge (at the flops) on which
   its group is first held on clk250's rising edges (the chosen capture edge, or the rising edge after
   a falling-edge capture); word_reg = that to the clk125 edge that takes the word (the history, the
   2:1 and the wait for the word clock). They sum to latency_ui. capture_margin_min_ps: over every instance, the chosen capture edge's
   distance from the data change of the groups, at the flops (negative: an edge inside the change).
5. The join's check: the harness's q changes at the data decks' pairs against the transistor q_k
   crossings (join_q_time_max_diff_ps), and the bits read there against the assignment of 3
   (join_bit_mismatches: decisions made in the pad's transition, at codes sampling a bit edge, can go
   either way; there the latency may be one UI less than the assignment gives).

Stand-ins: step 2's ideal clocks and pad source; the data paths from the lane's pins to the flops taken
as zero (the SDC bounds them to lane_path_ns); the marker in every second word (the far end sends one
in MK_PERIOD; the latency does not depend on it); the RTL's clocks as ideal edges at the measured
delays plus the budget, no tree skew; codes between those stepped, interpolated. A failed simulation,
a missing crossing, an Icarus error or a word never taken exits non-zero.
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck as D  # noqa: E402  (deck runner, stimulus and crossing helpers)
import pi as P    # noqa: E402  (the clock path's deck body, its code sources and sweep timing)

ROOT = D.ROOT
UI, T, LSB = D.UI, D.T, D.LSB
TG0 = 1e-9                        # data deck: bit 0's unit interval at the pad starts here
PAD_EDGE = 130e-12                # the pad waveform's linear edge (the pi bench's pad clock edge)
DATA_STOP = 16.2e-9               # data decks: rstb released by 5.5 ns; two groups read, on ck edges 5..12;
                                  # each deck stops after its own second group is read (data_stop)
FIRST_EDGE = 5                    # a load on ck edge m holds instants 2m-9 .. 2m-2: from m = 5 on, all were
                                  # decided after ck started (its edge 0, at TG0 + phase); q_k's changes
                                  # are read from m = FIRST_EDGE + 4 on, where the group before was whole
JOBS = D.JOBS                      # data decks at a time, one ngspice thread each (BENCH_JOBS, deck.py)
PAD_TO_DIN_GUESS = 15e-12         # to choose the eye-centre code before the data decks measure it
                                  # (rx_pad's series R into the slicers; 11-16 ps at tt in design runs)
READ_AFTER = 1.5e-9               # a group's bits are read this long after its clk4 rise (the even bits
                                  # settle by 0.8 ns at ss; the next clk4 comes 4 ns after)
SDC = ROOT / "flow/constraint.sdc"
SDC_VAR = "clock_tree_budget_ns"
TB = ROOT / "tb/latency_tb.sv"
HT0 = 16000                       # harness (ps): bit 0 of the stream starts at the pad here (whole clk125
                                  # periods, so harness time = grid time + HT0 for every clock)
FLIP_PAST = 20e-12                # the choice copies' clk250q: this far either side of the lane clock's edge
H_WORDS = 12                      # harness: word clocks in a round after the reset's release
PICK_AT, ALIGN_FROM, ALIGN_TO, READ_FROM_W = 2, 3, 10, 10   # harness schedule, in word clocks
H_INSTANCES = 256                 # retime_2to1 instances a round (Icarus elaborates many more slowly)
WDIV_LOAD = "50f"                 # clk_wdiv's outputs: the logic's clock-tree roots (clk_wdiv's header)
EVERY = 2                         # the clock deck steps every 2nd PI code (CPU budget); the rest interpolated
SWEEP_T0 = 14.5e-9                # clock deck: PI code FIRST until SWEEP_T0 + HOLD (the pi bench's tap read and
                                  # tap_dcb's settling inside), then every EVERY-th code for HOLD each
HOLD = 3e-9                       # whole periods, so that each code's edges are read alike
READ_FROM = 2e-9                  # each edge the last one from here after its code's change to the next change
COMMON_STOP = 9.6e-9              # common-clock deck: rstb released at 1 ns; read from COMMON_READ: two rises
COMMON_READ = 3e-9                # of clk250 and clk250q, a rise and a fall of clk125 (ss: 4.3 and 8.3 ns)


class Failed(Exception):
    pass


# ---------------------------------------------------------------- small arithmetic (tests/test_latency.py)

def sdc_budget(text):
    """The clock tree's insertion-delay budget (s) from the SDC's `set clock_tree_budget_ns N`."""
    found = re.findall(rf"^\s*set\s+{SDC_VAR}\s+([0-9.eE+-]+)\s*(?:;.*)?$", text, re.M)
    if len(found) != 1:
        raise Failed(f"{SDC_VAR}: {len(found)} settings in flow/constraint.sdc, one expected")
    return float(found[0]) * 1e-9


def last_in(times, lo, hi):
    """The last of the times in (lo, hi], or nan."""
    inside = times[(times > lo) & (times <= hi)]
    return inside[-1] if len(inside) else np.nan


def delay_after(ref, t):
    """Each time of t less the last reference time at or before it (nan where there is none)."""
    ref = np.sort(np.asarray(ref))
    out = []
    for x in np.atleast_1d(t):
        i = np.searchsorted(ref, x, side="right") - 1
        out.append(x - ref[i] if i >= 0 else np.nan)
    return np.array(out)


def sampled_bit(t, d_in):
    """The bit decided by a clock edge at t (s from the grid's bit 0): the one whose unit interval at
    the pad holds t - d_in."""
    return int(np.floor((t - d_in) / UI + 1e-9))


def group_bits(m):
    """Sample instants (UI) of q0..q7 in the group loaded on the clk4 of ck edge m (lane.spice's order:
    odd first, 2m-9 .. 2m-2)."""
    return [2 * m - 9 + j for j in range(8)]


def lane_rise(phase_ck, d_div, state):
    """clk250_lane's rise (s, mod 4T) for a ck rise phase, the divider's delay and a start state."""
    return (phase_ck + d_div + state * T) % (4 * T)


def capture_choice(rise, fall_after, q_rise):
    """retime_2to1's sample: 1 (falling-edge capture) if clk250_lane is high at clk250q's rise."""
    return int((q_rise - rise) % (4 * T) < fall_after)


def flip_neighbours(rises, choices):
    """Indices (i, j) of the pairs adjacent on the circle of lane-clock rises whose choices differ."""
    order = np.argsort(rises)
    pairs = []
    for a, b in zip(order, np.roll(order, -1)):
        if choices[a] != choices[b]:
            pairs.append((int(a), int(b)))
    return pairs


def circle_distance(x, y, period):
    d = (x - y) % period
    return min(d, period - d)


def latency_parts(first_bit, edge_word, t_dec, t_q, t_grp):
    """The parts (s) of one word's latency, from its first bit's start at the pad: word span (15 UI),
    slicer, demux, retime and word register, each for the word's last bit; they sum to the total."""
    start = first_bit * UI
    last = start + 15 * UI
    parts = {"word_span": 15 * UI, "slicer": t_dec - last, "demux": t_q - t_dec,
             "retime": t_grp - t_q, "word_reg": edge_word - t_grp}
    return edge_word - start, parts


# ---------------------------------------------------------------- step 1: the clock path

def clock_step(run):
    """The pi bench's deck (its clock path, lock and code sweep), the pad clock probed: the ck and ckb
    edges against the pad clock at every EVERY-th code, the codes between interpolated."""
    vdd = run.vdd
    stop = SWEEP_T0 + (64 // EVERY) * HOLD
    simulated = (len(P.CURVE_CODES) + P.WALK_MAX + 1) * P.STEP_STOP + stop
    codes = [(P.FIRST + j * EVERY) % 64 for j in range(64 // EVERY)]
    where = run.deck("clock", D.code_sources("s", 6, codes, vdd, HOLD, start=SWEEP_T0), {"tstop": simulated},
                     body=P.body(vdd, probes="v(ckpad_p)-v(ckpad_n)", sweep_stop=stop),
                     transients=None)
    got = P.echoed((where / "clock.log").read_text(errors="replace"))
    if got.get("track_done") != 1 or "sweep_code" not in got:
        raise Failed(f"clock: the DLL walk found no dither pair (track_done = {got.get('track_done')}); "
                     f"see {where / 'clock.log'}")
    dac = int(got["sweep_code"])
    print(f"dac_code = {dac}")
    t, (_, ck, ckb, _, pad) = D.columns(where / "sweep.dat", 5)
    half = vdd / 2
    pad_r = D.crossings(t, pad, 0, +1)
    edges = {"ck_r": D.crossings(t, ck, half, +1), "ck_f": D.crossings(t, ck, half, -1),
             "ckb_r": D.crossings(t, ckb, half, +1), "ckb_f": D.crossings(t, ckb, half, -1)}
    measured = {name: {} for name in edges}
    for j in range(64 // EVERY):
        code = (P.FIRST + j * EVERY) % 64
        lo = (0.0 if j == 0 else SWEEP_T0 + j * HOLD) + READ_FROM
        hi = SWEEP_T0 + (j + 1) * HOLD
        for name, times in edges.items():
            x = last_in(times, lo, hi)
            if np.isnan(x):
                raise Failed(f"clock: no {name} edge read at code {code}")
            measured[name][code] = delay_after(pad_r, x)[0] % T
    phase, bound = {}, 0.0
    for name, got_name in measured.items():
        phase[name], b = interpolate(got_name)
        bound = max(bound, b)
    steps = np.diff(np.unwrap(phase["ck_r"] * 2 * np.pi / T) * T / (2 * np.pi))
    print(f"codes_measured = {64 // EVERY}")
    print(f"interpolation_error_bound_ps = {bound * 1e12:.2f}")
    print(f"ck_step_min_lsb = {steps.min() / LSB:.3f}")
    print(f"ck_step_max_lsb = {steps.max() / LSB:.3f}")
    # ck's 20-80 % rise time, median over the sweep's rises
    r20, r80 = D.crossings(t, ck, 0.2 * vdd, +1), D.crossings(t, ck, 0.8 * vdd, +1)
    rise = float(np.median([r80[r80 > x][0] - x for x in r20 if (r80 > x).any() and r80[r80 > x][0] - x < 200e-12]))
    print(f"ck_rise_20_80_ps = {rise * 1e12:.2f}")
    np.savetxt(run.folder / "phases.csv",
               np.column_stack([np.arange(64)] + [phase[n] * 1e12 for n in ("ck_r", "ck_f", "ckb_r", "ckb_f")]),
               fmt="%.3f", delimiter=",", header="code,ck_rise_ps,ck_fall_ps,ckb_rise_ps,ckb_fall_ps", comments="")
    return phase, rise, dac


def interpolate(measured):
    """Phases (mod T) at all 64 codes from those measured, linear between measured neighbours on the
    circle; the bound (s) on the error at a code between two: with a monotonic interpolator the code's
    phase lies between its neighbours', so it is off the line by less than their step less one step's
    share (EVERY = 2: half the measured step)."""
    codes = sorted(measured)
    out, bound = np.zeros(64), 0.0
    for a, b in zip(codes, codes[1:] + [codes[0] + 64]):
        step = (measured[b % 64] - measured[a] + T / 2) % T - T / 2     # the short way round
        for k in range(a, b):
            out[k % 64] = (measured[a] + step * (k - a) / (b - a)) % T
        if b - a > 1:
            bound = max(bound, abs(step) * (1 - 1 / (b - a)))
    return out, bound


def common_step(run, dac, edge):
    """The common clocks in transistors from the forwarded clock at the pads: the line at the lock's DAC
    code (lane_line, as in the lane: its clk_rx output l0 loaded by the line and the phase detector),
    a cml2cmos on l0 into clk_wdiv with 50 fF on each output (the logic's clock-tree roots, clk_wdiv's
    header), and a lane divider on ideal clocks with ck's edge (its delay, to choose the data deck's
    codes; the data deck measures it again)."""
    vdd = run.vdd
    nodes = " ".join(f"n{i}" for i in range(64))
    stim = D.code_sources("b", 7, [dac], vdd, COMMON_STOP)
    stim += "\n".join(P.pad_clock(vdd, COMMON_STOP)) + "\n"     # from the crossing level, as the pi bench's
    stim += pulse("ckd", "ckd", 1.3e-9, 1.8e-9, edge, vdd) + pulse("ckbd", "ckbd", 1.8e-9, 2.3e-9, edge, vdd)
    body = ["* generated by benches/latency.py: the common clocks from the forwarded-clock pads (the pi",
            "* bench's pad clock), through the lane's clock input and a cml2cmos into clk_wdiv",
            f"xline ckpad_p ckpad_n b0 b1 b2 b3 b4 b5 b6 {nodes} late vdd 0 lane_line",
            "cpdl late 0 5f",
            "xc2w xline.l0p xline.l0n wck wckb vdd 0 cml2cmos",
            "xwdiv wck wckb rstb clk250 clk250q clk125 vdd 0 clk_wdiv",
            f"cw250 clk250 0 {WDIV_LOAD}", f"cw250q clk250q 0 {WDIV_LOAD}", f"cw125 clk125 0 {WDIV_LOAD}",
            f"vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})",
            "* a lane divider on ideal clocks with ck's edge; clk4 and clk4b each loaded by the first inverter",
            "* of a demux's ld buffer (demux14's XCla1, XCla2), as the demuxes load them in the lane",
            "xdivc ckd ckbd rstb clk4 clk4b vdd 0 clk_div",
            ] + [f"XL{n}{d} l{n} {n} {'vdd vdd' if d == 'p' else '0 0'} sky130_fd_pr__{d}fet_01v8 W={w} L=0.15 nf=1 "
                 f"ad={a} as={a} pd={pp} ps={pp}" for n in ("clk4", "clk4b")
                 for d, w, a, pp in (("p", 1.26, 0.3654, 3.1), ("n", 0.64, 0.1856, 1.86))] + [
            ".tran 10p {tstop}", ".control", "run",
            "wrdata common.dat v(ckpad_p)-v(ckpad_n) v(wck) v(clk250) v(clk250q) v(clk125) v(ckd) v(ckbd) v(clk4) v(clk4b)",
            "rusage all", ".endc"]
    where = run.deck("common", stim, {"tstop": COMMON_STOP}, body="\n".join(body))
    t, (pad, wck, c250, c250q, c125, ckd, ckbd, clk4, clk4b) = D.columns(where / "common.dat", 9)
    half = vdd / 2
    keep = t > COMMON_READ
    tl = t[keep]
    up = lambda v: D.crossings(tl, v[keep], half, +1)      # noqa: E731
    down = lambda v: D.crossings(tl, v[keep], half, -1)    # noqa: E731
    pad_r = D.crossings(tl, pad[keep], 0, +1)
    wck_r = up(wck)
    w = {"clk250": (up(c250), down(c250)), "clk250q": (up(c250q), down(c250q)), "clk125": (up(c125), down(c125))}
    for name, (r, f) in w.items():
        if len(r) < (1 if name == "clk125" else 2) or not (f > r[0]).any():
            raise Failed(f"common: clk_wdiv's {name} does not toggle after {COMMON_READ * 1e9:g} ns")
    if len(wck_r) < 2 or len(pad_r) < 2:
        raise Failed("common: no clock at the pads or at clk_wdiv's input")
    pad_to_wck = float(np.nanmedian(delay_after(pad_r, wck_r)))
    wdiv = {}
    for name, (r, f) in w.items():
        wdiv[f"{name}_delay"] = float(np.nanmedian(delay_after(wck_r, r)))   # from clk_wdiv's ck rise
        wdiv[f"{name}_high"] = float(np.nanmedian(delay_after(r, f)))
    # each clock's rise against the pad clock, mod its own period (the divider's start is arbitrary)
    wdiv["clk250_rise"] = float((w["clk250"][0][0] - pad_r[0]) % (4 * T))
    wdiv["clk250q_rise"] = wdiv["clk250_rise"] + float(delay_after(w["clk250"][0], w["clk250q"][0][-1])[0])
    wdiv["clk125_rise"] = float((w["clk125"][0][0] - pad_r[0]) % (8 * T))
    wdiv["skew"] = float(max(abs(x - w["clk250"][0][np.argmin(abs(w["clk250"][0] - x))]) for x in w["clk125"][0]))
    div = {"clk4": float(np.nanmedian(delay_after(up(ckd), up(clk4)))),
           "clk4b": float(np.nanmedian(delay_after(up(ckbd), up(clk4b)))),
           "clk4_high": float(np.nanmedian(delay_after(up(clk4), down(clk4))))}
    print(f"wdiv_pad_to_ck_ps = {pad_to_wck * 1e12:.2f}")
    for name in ("clk250", "clk250q", "clk125"):
        print(f"wdiv_{name}_delay_ps = {wdiv[f'{name}_delay'] * 1e12:.2f}")
        print(f"wdiv_{name}_from_pad_ps = {(pad_to_wck + wdiv[f'{name}_delay']) * 1e12:.2f}")
        print(f"wdiv_{name}_high_ps = {wdiv[f'{name}_high'] * 1e12:.2f}")
    print(f"wdiv_clk250q_after_clk250_ps = {(wdiv['clk250q_rise'] - wdiv['clk250_rise']) * 1e12:.2f}")
    print(f"wdiv_skew_ps = {wdiv['skew'] * 1e12:.2f}")
    print(f"common_deck_clk4_delay_ps = {div['clk4'] * 1e12:.2f}")
    return wdiv, div


# ---------------------------------------------------------------- choosing the data deck's codes

def choices(phase, div, wdiv, budget):
    """(code, state) -> (lane clock rise mod 4T, capture choice) with the common clocks at the flops."""
    q_rise = (wdiv["clk250q_rise"] + budget) % (4 * T)
    table = {}
    for code in range(64):
        for state in range(4):
            rise = lane_rise(phase["ck_r"][code], div["clk4"], state)
            table[(code, state)] = (rise, capture_choice(rise, div["clk4_high"], q_rise))
    return table, q_rise


def chosen_pairs(table, q_rise, high, phase, d_in):
    """The (code, state) pairs either side of each flip of the capture choice, and a mid-region one: the
    code whose ck samples nearest the middle of a bit (a stand-in for a trained code, which this bench
    does not find), in its start state furthest from both flips."""
    keys = list(table)
    rises = np.array([table[k][0] for k in keys])
    pick = np.array([table[k][1] for k in keys])
    flips = flip_neighbours(rises, pick)
    edge = sorted({keys[i] for pair in flips for i in pair})
    flip_points = [q_rise % (4 * T), (q_rise - high) % (4 * T)]
    centre = min(range(64), key=lambda c: abs((phase["ck_r"][c] - d_in) % UI - UI / 2))
    mid = max([(centre, s) for s in range(4)],
              key=lambda k: min(circle_distance(table[k][0], f, 4 * T) for f in flip_points))
    return edge, mid, flips


# ---------------------------------------------------------------- step 2: the data path

def pad_bits(count):
    """The data decks' pattern: eight PRBS7 bits (its bits 24..31, 01010001: five changes), then their
    complement, repeated: every q_k changes at every load, whatever the group's alignment, so each
    group gives one delay a position."""
    head = D.prbs7(32)[24:]
    return [head[n % 8] ^ ((n // 8) % 2) for n in range(count)]


def pulse(name, node, rise, fall, edge, vdd):
    """An ideal clock of period T crossing vdd/2 rising at `rise` and falling at the next `fall`."""
    high = (fall - rise) % T
    return (f"v{name} {node} 0 pulse(0 {vdd:.4g} {rise - edge / 2:.6g} {edge:.4g} {edge:.4g} "
            f"{high - edge:.6g} {T:.6g})\n")


def pad_source(bits, vdd):
    """The data pad: bit n from TG0 + n*UI, linear PAD_EDGE ramps centred on the grid."""
    pts, level = [(0.0, bits[0] * vdd)], bits[0]
    for n, b in enumerate(bits[1:], 1):
        if b != level:
            tc = TG0 + n * UI
            pts += [(tc - PAD_EDGE / 2, level * vdd), (tc + PAD_EDGE / 2, b * vdd)]
            level = b
    return "vpad pad 0 pwl(" + " ".join(f"{a:.6g} {v:.4g}" for a, v in pts) + ")\n"


def release_time(phase_ck, state):
    """rstb's release, between two ck edges, so that clk4 first rises on a ck edge m = state (mod 4):
    clk_div's synchroniser takes it on the next edge j, run follows on j+1 and clk4 rises on j+2."""
    j = 1
    while (j + 2) % 4 != state:
        j += 1
    return TG0 + phase_ck + (j - 0.5) * T


def data_stop(phase_ck, state, d_div):
    """A data deck's end: its second group read (ck edges FIRST_EDGE .. FIRST_EDGE + 3 hold the first
    whole group of the start state, the second comes four edges later), 0.2 ns spare."""
    m = FIRST_EDGE + (state - FIRST_EDGE) % 4 + 4
    return min(TG0 + phase_ck + m * T + d_div + READ_AFTER + 0.2e-9, DATA_STOP)


def data_step(run, j, code, state, phase, edge, bits, d_div):
    """One deck: the data path at one (code, state); returns its time points, vref and waveforms."""
    vdd = run.vdd
    stop = data_stop(phase["ck_r"][code], state, d_div)
    stim = pad_source(bits, vdd)
    stim += pulse("ck", "ck", TG0 + phase["ck_r"][code], TG0 + phase["ck_f"][code], edge, vdd)
    stim += pulse("ckb", "ckb", TG0 + phase["ckb_r"][code], TG0 + phase["ckb_f"][code], edge, vdd)
    rel = release_time(phase["ck_r"][code], state)
    stim += f"vrst rstb 0 pwl(0 0 {rel:.6g} 0 {rel + 20e-12:.6g} {vdd:.4g})\n"
    body = ["* generated by benches/latency.py: the data path from the pad to q0..q7 (spice/lane.spice's",
            f"* data path) at PI code {code}, divider start state {state}: ideal ck and ckb at the code's",
            "* phases from the clock deck, an ideal pad source; vref from the bench divider through vref_path",
            "xpad pad din vdd 0 rx_pad",
            "xvrp vref vrs vdd 0 vref_path",
            "xse din vrs ck qe qeb vdd 0 slicer",
            "xso din vrs ckb qo qob vdd 0 slicer",
            "xde qe ck clk4b q1 q3 q5 q7 vdd 0 demux14",
            "xdo qo ckb clk4 q0 q2 q4 q6 vdd 0 demux14",
            "xdiv ck ckb rstb clk4 clk4b vdd 0 clk_div",
            ".tran 10p {tstop}", ".control", "run",
            "wrdata data.dat v(vref) v(din) v(qe) v(qo) v(clk4) v(clk4b) " + " ".join(f"v(q{k})" for k in range(8)),
            "rusage all", ".endc"]
    where = run.deck(f"data{j}", stim, {"tstop": stop}, body="\n".join(body))
    t, c = D.columns(where / "data.dat", 14)
    return t, c[0], {"stop": stop, "din": c[1], "qe": c[2], "qo": c[3], "clk4": c[4], "clk4b": c[5], "q": c[6:14]}


def read_instance(t, vref, wave, code, state, phase, vdd):
    """One data-path instance's delays (s, times from the grid's bit 0 at TG0) and, for every group
    loaded on ck edge FIRST_EDGE or later and every position k, the sample instant, the level read and the time q_k
    changed after its load edge."""
    half = vdd / 2
    x = lambda v, d: D.crossings(t, v, half, d) - TG0     # noqa: E731  (crossings on the grid's time base)
    ck_r = phase["ck_r"][code] + T * np.arange(-1, int(DATA_STOP / T) + 1)
    kb_r = phase["ckb_r"][code] + T * np.arange(-1, int(DATA_STOP / T) + 1)
    # pad to din at vref: each din crossing less the grid point before it (the pad crosses on the grid)
    din_x = D.crossings(t, wave["din"] - vref, 0) - TG0
    d_in = float(np.median([d for d in (din_x - np.floor(din_x / UI + 1e-9) * UI) if d < UI]))
    clkq_e = delay_after(ck_r, x(wave["qe"], 0))
    clkq_o = delay_after(kb_r, x(wave["qo"], 0))
    rises, falls = x(wave["clk4"], +1), x(wave["clk4"], -1)
    if len(rises) < 2 or len(falls) < 1:
        raise Failed(f"data: code {code} state {state}: clk4 does not run")
    d4 = delay_after(ck_r, rises)
    d4b = delay_after(kb_r, x(wave["clk4b"], +1))
    d4f = delay_after(rises, falls[falls > rises[0]])
    d_div, d_divb = float(np.nanmedian(d4)), float(np.nanmedian(d4b))
    edge_index = np.round((rises - d_div - phase["ck_r"][code]) / T).astype(int)
    if any((m - state) % 4 for m in edge_index):
        raise Failed(f"data: code {code}: clk4 rises on ck edges {list(edge_index)}, start state {state} wanted")
    keep = (edge_index >= FIRST_EDGE) & (rises + READ_AFTER + 0.1e-9 < wave["stop"] - TG0)
    loads, edge_index = rises[keep], edge_index[keep]
    if len(loads) < 1:
        raise Failed(f"data: code {code} state {state}: no clk4 rise on ck edge {FIRST_EDGE} or later to read")
    kb_after = (phase["ckb_r"][code] - phase["ck_r"][code]) % T
    reads, dq = [], [[] for _ in range(8)]
    for load, m in zip(loads, edge_index):
        load_b = load + kb_after - d_div + d_divb
        for k, s in enumerate(group_bits(m)):
            level = int(np.interp(load + READ_AFTER + TG0, t, wave["q"][k]) > half)
            at = load if k % 2 == 0 else load_b
            qx = x(wave["q"][k], 0)
            moved = qx[(qx > at) & (qx < at + 4 * UI)]
            change = float(moved[0]) if len(moved) and m >= FIRST_EDGE + 4 else None
            if change is not None:
                dq[k].append(change - at)
            reads.append((k, s, level, change))
    return {"d_in": d_in, "clkq_e": float(np.nanmean(clkq_e)), "clkq_o": float(np.nanmean(clkq_o)),
            "clkq_max": float(max(np.nanmax(clkq_e), np.nanmax(clkq_o))),
            "d_div": d_div, "d_divb": d_divb, "clk4_high": float(np.nanmedian(d4f)),
            "dq": dq, "reads": reads, "code": code, "state": state}


def mismatches(meas, phase, bits, d_eff):
    """Bits read from the transistor instances that differ from the bits the assignment gives them (the
    decision at an edge at t is the bit whose unit interval at the pad holds t - d_eff)."""
    wrong = 0
    for m in meas:
        ck, kb_after = phase["ck_r"][m["code"]], (phase["ckb_r"][m["code"]] - phase["ck_r"][m["code"]]) % T
        for k, s, level, _ in m["reads"]:
            n = sampled_bit(instant_time(s, ck, kb_after), d_eff)
            wrong += int(0 <= n < len(bits) and level != bits[n])
    return wrong


def pad_to_q(m, phase, d_eff):
    """Mean pad-to-q time of each position: from the start of the bit's unit interval at the pad to q_k's
    vdd/2 crossing after its load edge, over the groups where q_k changed."""
    ck, kb_after = phase["ck_r"][m["code"]], (phase["ckb_r"][m["code"]] - phase["ck_r"][m["code"]]) % T
    out = [[] for _ in range(8)]
    for k, s, _, change in m["reads"]:
        if change is not None:
            out[k].append(change - sampled_bit(instant_time(s, ck, kb_after), d_eff) * UI)
    return [float(np.mean(v)) if v else np.nan for v in out]


# ---------------------------------------------------------------- step 3: the logic

def instant_time(s, ck, kb_after):
    """The clock edge of sample instant s (UI): ck's rise s/2 for even s, the ckb rise after ck's
    rise (s-1)/2 for odd s (s from the grid's time 0)."""
    return ck + (s // 2) * T + (kb_after if s % 2 else 0.0)


class Lane:
    """One lane's timing at a (code, state), as the harness builds it (s, from the grid's time 0)."""

    def __init__(self, phase, timing, code, state):
        self.ck = phase["ck_r"][code]
        self.kb_after = (phase["ckb_r"][code] - self.ck) % T
        self.t = timing
        self.state = state
        # q_k's change after its group's clk4 rise: clk4 for q0 q2 q4 q6, clk4b for q1 q3 q5 q7
        to_b = self.kb_after - timing["d_div"] + timing["d_divb"]
        self.change = [timing["dq"][k] + (to_b if k % 2 else 0.0) for k in range(8)]

    def load(self, m):
        """clk4's rise on ck edge m."""
        return self.ck + m * T + self.t["d_div"]

    def bit(self, s):
        return sampled_bit(instant_time(s, self.ck, self.kb_after), self.t["d_in"])

    def group_of(self, s):
        """(m, k): the clk4 edge m (m = state mod 4) whose group holds sample instant s at q_k."""
        for m in range((s + 2) // 2 - 1, (s + 9) // 2 + 2):
            if (m - self.state) % 4 == 0 and 0 <= s - (2 * m - 9) <= 7:
                return m, s - (2 * m - 9)
        raise Failed(f"no group holds sample instant {s}")

    def instant_of(self, n):
        """The sample instant that decides bit n."""
        guess = int(round((n * UI + self.t["d_in"] - self.ck) / UI))
        found = [s for s in range(guess - 4, guess + 5) if self.bit(s) == n]
        if len(found) != 1:
            raise Failed(f"{len(found)} sample instants decide bit {n}")
        return found[0]


def harness_rows(phase, timing, keys):
    """One row a retime_2to1 instance (ps and bit indices; harness time = grid time + HT0):
    code state offset t_lane0 clk4_high clk4b_after dq0..dq7 n_first qshift trace."""
    rows = []
    ps = lambda v: int(round(v * 1e12))                  # noqa: E731
    for code, state, offset, qshift, trace in keys:
        lane = Lane(phase, timing, code, state)
        m = state + 4 * int(np.ceil((8e-9 - lane.load(state)) / (4 * T)))   # the first load from 8 ns on
        n_first = lane.bit(2 * m - 9)
        rows.append([code, state, offset, ps(lane.load(m)) + HT0, ps(timing["clk4_high"]),
                     ps(lane.kb_after - timing["d_div"] + timing["d_divb"])]
                    + [ps(d) for d in timing["dq"]] + [n_first, qshift, trace])
    return rows


def consecutive_bits(phase, timing):
    """Codes whose eight sample instants of a group do not decide eight consecutive bits (an edge
    pair inside one unit interval: the harness's n_first + k then differs from the lane's bits)."""
    bad = []
    for code in range(64):
        lane = Lane(phase, timing, code, 0)
        bits = [lane.bit(s) for s in range(-9 + 8, -1 + 8)]
        if bits != list(range(bits[0], bits[0] + 8)):
            bad.append(code)
    return bad


def payload_word(w):
    """Word w of the harness's stream as the word register holds it (bit 0 first), odd w."""
    prbs = D.prbs((7, 6), 7, 0x7F, 254)
    return sum(prbs[((w // 2) * 16) % 127 + j] << j for j in range(16))


def run_logic(run, rows, clocks):
    """tb/latency_tb.sv around rtl/retime_2to1.sv and rtl/repair_mux.sv in Icarus: its words.txt and
    trace.txt lines."""
    where = run.folder / "logic"
    where.mkdir(exist_ok=True)
    (where / "rows.txt").write_text("".join(" ".join(str(v) for v in r) + "\n" for r in rows))
    (where / "clocks.txt").write_text(" ".join(str(v) for v in clocks) + "\n")
    sources = [ROOT / "rtl/rx_pkg.sv", ROOT / "rtl/retime_2to1.sv", ROOT / "rtl/repair_mux.sv", TB]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(where / "lat.vvp"), f"-Platency_tb.NR={len(rows)}",
                            f"-Platency_tb.M={min(H_INSTANCES, len(rows))}",
                            "-s", "latency_tb"] + [str(s) for s in sources], capture_output=True, text=True)
    (where / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise Failed(f"logic: iverilog exit {build.returncode}: {build.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(where / "lat.vvp")], cwd=where, capture_output=True, text=True)
    (where / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode or "DONE" not in sim.stdout or "ERROR" in sim.stdout:
        raise Failed(f"logic: vvp exit {sim.returncode} or no DONE: {(sim.stdout + sim.stderr).strip()[-400:]}")
    return (where / "words.txt").read_text().splitlines(), (where / "trace.txt").read_text().splitlines()


def words_latency(lines, rows):
    """Per row: the latencies (ps) of the payload words its word register took (edge less the start of
    the word's first bit at the pad), the first such edge and first bit, its edge choice, aligned, slip."""
    payload = {payload_word(w): w for w in range(1, 254, 2)}
    out = {i: {"lat": [], "edge": None, "n0": None} for i in range(len(rows))}
    for line in lines:
        f = line.split()
        if f[0] == "W":
            i, edge = int(f[1]), int(f[2])
            w = payload.get(int(f[3], 16)) if "x" not in f[3].lower() else None
            if w is None:
                continue
            n0 = rows[i][2] + 16 * w
            if out[i]["edge"] is None:
                out[i]["edge"], out[i]["n0"] = edge, n0
            out[i]["lat"].append(edge - HT0 - n0 * 500)
        elif f[0] == "E":
            out[int(f[1])].update({"fall": int(f[2]), "aligned": int(f[3]), "slip": int(f[4])})
    return out


def capture_margin(lane, fall, c250, h250):
    """The chosen capture edge's distance (s) from the data change of the groups, at the flops: q
    changes from `first` to `last` after each clk4 rise; one edge of the chosen kind every 4T.
    Negative when the edge falls inside the change (by the distance to its nearer end)."""
    first, last = min(lane.change), max(lane.change)
    x = (c250 + (h250 if fall else 0.0) - lane.load(lane.state)) % (4 * T)
    if first <= x <= last:
        return -min(x - first, last - x)
    return min((x - last) % (4 * T), (first - x) % (4 * T))


def main():
    run = D.Run()
    if not SDC.exists():
        raise Failed("flow/constraint.sdc is missing: no clock-tree budget (no default)")
    budget = sdc_budget(SDC.read_text())
    print(f"clock_tree_budget_ps = {budget * 1e12:.1f}")
    if ".subckt clk_wdiv " not in Path(os.environ["SIGNOFF_NETLIST"]).read_text():
        raise Failed("clk_wdiv is not among the cells signoff gives (its transistors are needed)")
    vdd = run.vdd

    # 1. the clock path: phases against code; the common clocks; the divider's delay (estimate)
    phase, rise, dac = clock_step(run)
    edge = rise / 0.6                                    # a linear ramp with ck's 20-80 % time
    wdiv, div = common_step(run, dac, edge)
    table, q_rise = choices(phase, div, wdiv, budget)
    edge_pairs, mid, flips = chosen_pairs(table, q_rise, div["clk4_high"], phase, PAD_TO_DIN_GUESS)
    insts = edge_pairs + [mid]
    keys = list(table)
    print(f"capture_flips = {len(flips)}")
    for a, b in flips:
        print(f"# capture choice flips between code {keys[a][0]} state {keys[a][1]} and code {keys[b][0]} state {keys[b][1]}")
    print("# data decks (code, state): " + ", ".join(f"({c}, {s})" for c, s in insts) + ", the last mid-region at the eye centre")

    # 2. the data path at the chosen codes, one deck each, JOBS at a time
    bits = pad_bits(int(DATA_STOP / UI) + 2)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(data_step, run, j, c, s, phase, edge, bits, div["clk4"] + 0.1e-9)
                for j, (c, s) in enumerate(insts)]
        decks = [job.result() for job in jobs]
    meas = [read_instance(t, vref, w, c, s, phase, vdd) for (t, vref, w), (c, s) in zip(decks, insts)]
    timing = {key: float(np.mean([m[key] for m in meas])) for key in ("d_in", "d_div", "d_divb", "clk4_high")}
    for k in range(8):
        moved = [d for m in meas for d in m["dq"][k]]
        if not moved:
            raise Failed(f"data: q{k} never changed after its load edge in any data deck")
        timing["dq"] = timing.get("dq", []) + [float(np.mean(moved))]
    d_in = timing["d_in"]
    print(f"pad_to_din_ps = {d_in * 1e12:.2f}")
    for (code, state), m in zip(insts, meas):
        # where the code's ck and ckb sample: the distance from the nearer bit boundary at din
        edge = min(circle_distance((phase[n][code] - d_in) % UI, 0.0, UI) for n in ("ck_r", "ckb_r"))
        print(f"sample_to_bit_edge_code{code}_s{state}_ps = {edge * 1e12:.2f}")
        for k in (0, 7):
            pq = pad_to_q(m, phase, d_in)[k]
            if np.isfinite(pq):
                print(f"pad_to_q{k}_code{code}_s{state}_ps = {pq * 1e12:.2f}")
            else:
                print(f"# pad_to_q{k} at code {code} state {state}: q{k} never changed (decisions in the bit edge)")
    # the parts' clk->q: the eye-centre deck's (full-swing decisions); the others are printed
    clkq = {"e": meas[-1]["clkq_e"], "o": meas[-1]["clkq_o"]}
    for (code, state), m in zip(insts, meas):
        print(f"slicer_clkq_code{code}_s{state}_ps = {max(m['clkq_e'], m['clkq_o']) * 1e12:.2f}")
    print(f"slicer_clkq_e_ps = {clkq['e'] * 1e12:.2f}")
    print(f"slicer_clkq_o_ps = {clkq['o'] * 1e12:.2f}")
    print(f"slicer_clkq_max_ps = {max(m['clkq_max'] for m in meas) * 1e12:.2f}")
    print(f"clk4_delay_ps = {timing['d_div'] * 1e12:.2f}")
    print(f"clk4b_delay_ps = {timing['d_divb'] * 1e12:.2f}")
    print(f"clk4_high_ps = {timing['clk4_high'] * 1e12:.2f}")
    for k in range(8):
        print(f"load_to_q{k}_ps = {timing['dq'][k] * 1e12:.2f}")
    print(f"clk4_delay_spread_ps = {max(abs(m['d_div'] - timing['d_div']) for m in meas) * 1e12:.2f}")
    print(f"clk4_delay_common_deck_diff_ps = {(div['clk4'] - timing['d_div']) * 1e12:.2f}")
    print(f"join_bit_mismatches = {mismatches(meas, phase, bits, d_in)}")
    for (code, state), m in zip(insts, meas):
        print(f"join_bit_mismatches_code{code}_s{state} = {mismatches([m], phase, bits, d_in)}")
    print(f"join_bits_compared = {sum(len(m['reads']) for m in meas)}")
    print(f"codes_not_consecutive = {len(consecutive_bits(phase, timing))}")

    # the choice again with the data deck's divider: the chosen pairs must straddle every flip
    div2 = dict(div, clk4=timing["d_div"], clk4_high=timing["clk4_high"])
    table, q_rise = choices(phase, div2, wdiv, budget)
    _, _, flips2 = chosen_pairs(table, q_rise, div2["clk4_high"], phase, timing["d_in"])
    print(f"flips_straddled = {int(all({keys[a], keys[b]} <= set(edge_pairs) for a, b in flips2))}")

    # 3. the logic: every code x state x offset; next to each flip, a copy with the other choice
    near = {keys[i] for pair in flips2 for i in pair}
    h = div2["clk4_high"]
    keyrows = []
    for code in range(64):
        for state in range(4):
            for offset in range(16):
                keyrows.append((code, state, offset, 0, int((code, state) in insts and offset == 0)))
                if (code, state) in near:
                    # two copies: clk250q FLIP_PAST before and after the nearer of the lane clock's
                    # edges, so both choices are taken whatever the nominal row's flop resolves
                    d0 = (q_rise - table[(code, state)][0]) % (4 * T)   # clk250q's rise after the lane's
                    p = min((0.0, h), key=lambda f: circle_distance(d0, f, 4 * T))
                    diff = (d0 - p + 2 * T) % (4 * T) - 2 * T
                    for side in (-1, 1):
                        keyrows.append((code, state, offset, int(round((side * FLIP_PAST - diff) * 1e12)), 0))
    rows = harness_rows(phase, timing, keyrows)
    ps = lambda v: int(round(v * 1e12))                  # noqa: E731
    clocks = {"c250": (wdiv["clk250_rise"] + budget) % (4 * T), "h250": wdiv["clk250_high"],
              "c250q": (wdiv["clk250q_rise"] + budget) % (4 * T), "h250q": wdiv["clk250q_high"],
              "c125": (wdiv["clk125_rise"] + budget) % (8 * T), "h125": wdiv["clk125_high"]}
    lines, trace = run_logic(run, rows, [ps(v) for v in clocks.values()]
                             + [HT0, PICK_AT, ALIGN_FROM, ALIGN_TO, READ_FROM_W, H_WORDS])
    res = words_latency(lines, rows)
    return report(run, rows, res, trace, meas, insts, phase, timing, clkq, clocks)


def report(run, rows, res, trace, meas, insts, phase, timing, clkq, clocks):
    """Step 5's join check, the row, its parts and the capture margins."""
    # the join: the harness's q changes at the chosen (code, state) against the transistor instances'
    trace_row = {(r[0], r[1]): i for i, r in enumerate(rows) if r[16] == 1}
    events = {}
    for line in trace:
        f = line.split()
        events.setdefault(int(f[1]), []).append((int(f[2]), (int(f[3]) - HT0) * 1e-12))
    worst_join = 0.0
    for (code, state), m in zip(insts, meas):
        ev = events.get(trace_row[(code, state)], [])
        for k, tq in [(k, c) for k, _, _, c in m["reads"] if c is not None]:
            cand = [e for kk, e in ev if kk == k]
            if not cand:
                raise Failed(f"join: the harness changed q{k} never at code {code} state {state}")
            worst_join = max(worst_join, min(circle_distance(tq, e, 4 * T) for e in cand))
    print(f"join_q_time_max_diff_ps = {worst_join * 1e12:.2f}")

    bad = [i for i in range(len(rows)) if not res[i]["lat"] or not res[i].get("aligned")]
    if bad:
        r = rows[bad[0]]
        raise Failed(f"logic: {len(bad)} instances never aligned or never took a payload word "
                     f"(first: code {r[0]} state {r[1]} offset {r[2]} qshift {r[15]} ps)")
    uneven = [i for i in range(len(rows)) if len(set(res[i]["lat"])) != 1]
    if uneven:
        raise Failed(f"logic: {len(uneven)} instances took words at different latencies")
    lat = {i: res[i]["lat"][0] * 1e-12 for i in range(len(rows))}
    variants = [i for i, r in enumerate(rows) if r[15] != 0]
    taken = {}
    for i, r in enumerate(rows):
        taken.setdefault(tuple(r[:3]), set()).add(res[i]["fall"])
    print(f"choice_copies = {len(variants)}")
    print(f"choice_copied_rows_with_both_choices = "
          f"{sum(len(taken[tuple(rows[i][:3])]) == 2 for i in variants) // 2}")
    print(f"choice_copied_rows = {len(variants) // 2}")

    # capture margins at the flops, every (code, state) and copy
    margins = {}
    for i, r in enumerate(rows):
        lane = Lane(phase, timing, r[0], r[1])
        c250 = clocks["c250"]
        margins[i] = capture_margin(lane, res[i]["fall"], c250, clocks["h250"])
    wm = min(margins, key=margins.get)
    print(f"capture_margin_min_ps = {margins[wm] * 1e12:.2f}")
    print(f"capture_margin_min_code = {rows[wm][0]}")
    print(f"capture_margin_min_state = {rows[wm][1]}")

    worst = max(lat, key=lat.get)
    r = rows[worst]
    code, state, offset = r[0], r[1], r[2]
    got = res[worst]
    lane = Lane(phase, timing, code, state)
    n15 = got["n0"] + 15
    s15 = lane.instant_of(n15)
    t_dec = instant_time(s15, lane.ck, lane.kb_after) + (clkq["o"] if s15 % 2 else clkq["e"])
    m, k = lane.group_of(s15)
    t_q = lane.load(m) + lane.change[k]
    # the group is first held on clk250's rising edges: the first edge of the chosen kind after its last
    # q change (the rising edge after it, for a falling-edge capture)
    last = lane.load(m) + max(lane.change)
    edge0 = clocks["c250"] + (clocks["h250"] if got["fall"] else 0.0)
    cap = edge0 + np.ceil((last - edge0) / (4 * T)) * 4 * T
    t_grp = cap + ((4 * T - clocks["h250"]) if got["fall"] else 0.0)
    edge_word = (got["edge"] - HT0) * 1e-12
    total, parts = latency_parts(got["n0"], edge_word, t_dec, t_q, t_grp)
    if abs(total - lat[worst]) > 1e-12:
        raise Failed(f"parts: the worst case's total {total} differs from its latency {lat[worst]}")
    print(f"latency_ui = {total / UI:.4f}")
    for name in ("word_span", "slicer", "demux", "retime", "word_reg"):
        print(f"latency_{name}_ui = {parts[name] / UI:.4f}")
    grid = (parts["word_reg"] + 2 * T) % (4 * T) - 2 * T
    print(f"latency_word_reg_off_clk250_ps = {grid * 1e12:.2f}")     # clk125 to clk250 skew: near 0
    print(f"latency_best_ui = {min(lat.values()) / UI:.4f}")
    print(f"latency_worst_code = {code}")
    print(f"latency_worst_state = {state}")
    print(f"latency_worst_offset = {offset}")
    print(f"latency_worst_qshift_ps = {r[15]}")
    print(f"latency_worst_edge_fall = {got['fall']}")
    print(f"latency_worst_slip = {got['slip']}")
    print(f"logic_instances = {len(rows)}")
    by_code = {}
    for i, v in lat.items():
        by_code[rows[i][0]] = max(by_code.get(rows[i][0], 0.0), v)
    np.savetxt(run.folder / "latency_by_code.csv", np.array([[c, by_code[c] / UI] for c in range(64)]),
               fmt=["%d", "%.4f"], delimiter=",", header="code,worst_latency_ui", comments="")
    return 0


def finish():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        code = main()
        finish()
        sys.exit(code)
    except (Failed, D.SimulationFailed) as failure:
        finish()
        sys.stderr.write(f"latency.py: {failure}\n")
        sys.exit(1)
