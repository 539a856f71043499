#!/usr/bin/env python3
"""The lane's sign-off benches, `model` and `lane`.

    python3 benches/lane.py model   the blocks at the corner (blocks.py), printed; writes measure.json
                                    (the model's input), runs the model (its figures and its three lane
                                    draws' tables), and lets the logic train 16 lanes on each draw's
                                    tables in Icarus (tb/train.py): train_word_clocks, failure_code,
                                    lane 0's dac_code and pi_code (draw1), the trained pass windows'
                                    least and largest length
    python3 benches/lane.py lane    the same, then the whole transistor lane at lane 0's trained codes:
                                    PRBS7 through driver, channel and pad with the aggressor switching at
                                    the skew the model finds worst; errors, eye, energy, and the model
                                    against the lane at that code (model_eye_error_pct,
                                    model_margin_error_pct, model_minus_lane_eye_ui)

The deck runner and stimulus are deck.py's. A failed simulation, model or training run exits non-zero
(a training that fails is its failure_code, not an exit, for the `model` bench; the `lane` bench has
no codes then and exits non-zero). Design only, never set by sign-off: LANE_CODES="DAC,PI" runs only
the whole lane at those codes, its aggressor LANE_SKEW_PS after the victim, compared with the model
of LANE_MEASURE (a measure.json) if given.
"""

import os
import resource
import subprocess
import sys

import numpy as np

from deck import (CK_READ, ROOT, SETTLE, T, T0, UI, Run, SimulationFailed, circular_spread, columns, crossings, finish,
                  prbs7, prbs9, pwl, show, stimulus)
from blocks import eye, measure_blocks, write_measure

sys.path.insert(0, str(ROOT))
from model import Model, eye_from_crossings, load_measure, sampling_margin  # noqa: E402


# ---------------------------------------------------------------- the whole lane

FULL_GROUPS = 16                  # 16 groups of 8 bits: 128 compared, one whole PRBS7 and a bit
FIRST_LOAD = 9e-9                 # a group loaded at L holds decisions from L - 4.5 ns on; ck runs from
# about 3.2 ns, so groups loaded from 9 ns on hold only decisions made after 4.5 ns. (Loads from 7 ns
# on read two errors in the first group at ss: run lane-patterns/0x15-0x1C7, before this limit.)
FULL_STOP = FIRST_LOAD + FULL_GROUPS * 8 * UI + 3e-9


# Energy by block group: the 0 V ammeters of spice/lane.spice, one a group, averaged over the energy
# window as iavg is. `line` is lane_line whole: the forwarded clock's two pads, clk_rx, the four delay
# cells, dll_pd, bias_gen, bias_dac and the ring's buffers.
ENERGY_GROUPS = {
    "line": ["v.xl.viline"],
    "pi_mux": ["v.xl.vimux"],
    "cml2cmos": ["v.xl.vic2c"],
    "slicers": ["v.xl.vislc"],
    "demux_div": ["v.xl.vidmx"],                   # the two demux14 and clk_div
    "rx_pad": ["v.xl.vipad"],                      # the data pad
}


def meter_key(name):
    """The key of an ammeter's mean-current measure (ib_<key>): its path below the deck's instance,
    v.xl.vimux -> vimux, v.xp.xa.vimux -> xa_vimux."""
    return "_".join(name.split(".")[2:])


# A second control section, after lane_full.cir's own (ngspice runs them in turn, on the same
# transient): the data pad's waveform for pad_to_q, and each ammeter's mean current.
FULL_EXTRA = "\n".join(
    [".control", "wrdata pad.dat v(pad)"]
    + [f"meas tran ib_{meter_key(name)} avg i({name}) from=$&tmeas to=$&tstop"
       for names in ENERGY_GROUPS.values() for name in names]
    + [".endc"])


def whole_lane(run, dac, pi, skew=0.0):
    """The lane at DAC code dac and PI code pi, its aggressor's bits `skew` (s) after the victim's."""
    tstop = FULL_STOP
    body = f".include {ROOT / 'benches/lane_full.cir'}\n{FULL_EXTRA}"
    nbits = int((tstop - T0) / UI) + 2
    stim = (stimulus(run.vdd, tstop, data=False, dac=dac, pi=pi) + pwl("txd", "txd_i", prbs7(nbits), run.vdd)
            + pwl("txa", "txa_i", prbs9(nbits), run.vdd, start=T0 + skew))
    where = run.deck("full", stim, {"tstop": tstop, "tmeas": SETTLE}, body=body)
    t, (din, vref, clk4, *rest) = columns(where / "full.dat", 16)
    waves = {"din": din, "clk4": clk4, "q": rest[:8], "ck": rest[8], "ckb": rest[9], "qe": rest[10],
             "qo": rest[11], "clk4b": rest[12]}
    t_pad, (pad,) = columns(where / "pad.dat", 1)
    log = (where / "full.log").read_text(errors="replace")
    iavg, ib = supply_means(log)
    sent = prbs7(int((tstop - T0) / UI) + 2)
    figures, lane, best, loads = read_bit(run, where, "full", tstop, t, vref, waves, sent)
    if not iavg:
        raise SimulationFailed(f"full: the supply-current measure iavg is missing from {where / 'full.log'}")
    if iavg:
        power = run.vdd * abs(iavg[-1])
        figures["receiver_power_mw"] = power * 1e3
        figures["energy_pj_bit"] = power * UI * 1e12
    figures.update(energy_by_group(ib, iavg[-1], run.vdd))
    if best is None:                                   # no bits read: no alignment, nothing to time
        figures.update({"pad_to_q0_ps": float("nan"), "pad_to_q7_ps": float("nan")})
    else:
        figures.update(pad_to_q(t_pad, pad, vref, sent, best, loads, t, waves["q"], run.vdd))
    return figures, lane


def supply_means(log):
    """From a whole-lane deck's log: the supply's mean currents (iavg lines) and each ammeter's
    (ib_<key> lines) as {key: A}."""
    iavg = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.strip().startswith("iavg")]
    ib = {line.split("=")[0].strip()[3:]: float(line.split("=")[1].split()[0])
          for line in log.splitlines() if line.strip().startswith("ib_") and "=" in line}
    return iavg, ib


def read_bit(run, where, deck, tstop, t, vref, waves, sent, groups="groups.txt"):
    """One data bit of a whole-lane deck: its bits read from q0..q7 and compared with `sent`, the
    demux capture margins, the eye at the slicer input and the sampling clock's phases. waves holds
    the bit's din, clk4, q (eight arrays), ck, ckb, qe, qo and clk4b. Returns the figures, the lane
    dict for the model comparison, the PRBS alignment (None if no bits) and the load times."""
    din, clk4, q, ck, ckb = waves["din"], waves["clk4"], waves["q"], waves["ck"], waves["ckb"]
    figures = {}
    # bits: each clk4 rise loads a group; read all eight 2.5 ns later, between clk4b and the next clk4
    loads = crossings(t, clk4, run.vdd / 2, +1)
    loads = loads[(loads > FIRST_LOAD) & (loads + 2.5e-9 < tstop)]
    got = []
    for edge in loads:
        i = np.searchsorted(t, edge + 2.5e-9)
        got += [int(q[k][i] > run.vdd / 2) for k in range(8)]
    # the recorded groups, q0..q7 a line in time order, for the logic bench's replay
    (where / groups).write_text("".join("".join(map(str, got[k:k + 8])) + "\n" for k in range(0, len(got), 8)))
    if len(got) >= 8:
        best = min(range(len(sent) - len(got)), key=lambda lag: sum(a != b for a, b in zip(got, sent[lag:])))
        errors = sum(a != b for a, b in zip(got, sent[best:]))
        figures["prbs_bits"] = len(got)
        figures["prbs_errors"] = errors
        figures["prbs_lag_bits"] = best
    else:
        figures["prbs_bits"] = len(got)
        figures["prbs_errors"] = float("nan")
        best = None
    figures.update(capture_margins(t, run.vdd, ck, ckb, waves["qe"], waves["qo"], clk4, waves["clk4b"]))
    figures["demux_shift_hold_min_ps"] = min(figures["demux_e_shift_hold_ps"], figures["demux_o_shift_hold_ps"])
    width, crossing, din_crossings = eye(t, din, vref, SETTLE)
    figures["eye_width_ui"] = width
    figures["eye_centre_ps"] = (crossing + UI / 2) % UI * 1e12
    # for the model comparison: din's crossings at vref, and ck's and ckb's rising vdd/2 crossings at
    # the slicers as phases (mean, mod T) on the far-end bit grid, as the clock deck reads them
    lane = {"din_crossings_s": din_crossings}
    for name, wave in (("ck", ck), ("ckb", ckb)):          # from CK_READ: tap_dcb settled
        rises = crossings(t[t > CK_READ], wave[t > CK_READ], run.vdd / 2, +1)
        if len(rises) < 2:
            raise SimulationFailed(f"{deck}: {name} has no rising edges after {CK_READ * 1e9:g} ns")
        lane[f"{name}_phase_s"] = float(circular_spread(rises - T0, T)[1])
    figures["ck_phase_ps"] = lane["ck_phase_s"] % UI * 1e12
    return figures, lane, best, loads


def energy_by_group(ib, itotal, vdd, groups=None, bits=1):
    """energy_<group>_pj_bit from the ammeters' mean currents (A, into each group; keyed by
    meter_key), over `bits` bits a unit interval, and the check that they add up to the lane's own
    energy_pj_bit (the vdd source's current, which flows out of it: itotal < 0):
    energy_groups_sum_error_pct, within 1 % (noise of the averages only: KCL makes the groups'
    currents the supply's)."""
    out, total = {}, 0.0
    for group, names in (groups or ENERGY_GROUPS).items():
        keys = [meter_key(name) for name in names]
        missing = [k for k in keys if k not in ib]
        if missing:
            raise SimulationFailed(f"full: the ammeter measure(s) {', '.join('ib_' + k for k in missing)} missing from the log")
        current = sum(ib[k] for k in keys)
        total += current
        out[f"energy_{group}_pj_bit"] = vdd * current * UI * 1e12 / bits
    out["energy_groups_sum_error_pct"] = 100 * (total - abs(itotal)) / abs(itotal)
    out["energy_groups_sum_ok"] = int(abs(out["energy_groups_sum_error_pct"]) <= 1.0)
    return out


def pad_to_q(t_pad, pad, vref, sent, best, loads, t, q, vdd):
    """pad_to_q0_ps and pad_to_q7_ps: the data path's own pad-to-q time at the trained code, a
    cross-check of the latency bench, which defines it the same way.

    Definition: from the start of bit o0's unit interval at the pad to q0's vdd/2 crossing when that
    bit is loaded (on the clk4 rise of its group), mean over the record's groups in which q0 changes;
    pad_to_q7_ps likewise for bit e3 at q7 (loaded on clk4b). The start of a bit's unit interval is a
    point of the pad waveform's own bit grid: the pad's crossings of vref (found as the eye code finds
    din's) give the grid's phase, their circular mean mod UI; bit k of the far end's stream (sent[k],
    q_j of group g being bit best + 8g + j) has the grid point T0 + k*UI + D, where D is that phase
    plus the whole UIs of the channel, chosen as the number of UIs that best matches the pad's level
    at the middle of each grid interval to the bits sent."""
    width, phase, _ = eye(t_pad, pad, np.interp(t_pad, t, vref), SETTLE)
    if not np.isfinite(phase):
        raise SimulationFailed("full: too few pad crossings at vref for the pad's bit grid")
    level = float(np.median(vref[t > SETTLE]))
    ks = np.arange(len(sent))
    best_d, best_agree = None, -1
    for whole in range(0, 8):                              # the channel is well under 8 UI long
        d = phase + whole * UI
        mid = T0 + ks * UI + d + UI / 2
        keep = (mid > SETTLE) & (mid < t_pad[-1])
        agree = int(np.sum((np.interp(mid[keep], t_pad, pad) > level) == (np.array(sent)[keep] == 1)))
        if agree > best_agree:
            best_d, best_agree = d, agree
    out = {}
    for j, name in ((0, "q0"), (7, "q7")):
        times = []
        for g, load in enumerate(loads):
            k = best + 8 * g + j
            qx = crossings(t, q[j], vdd / 2)
            moved = qx[(qx > load) & (qx < load + 4 * T)]
            if len(moved) and k < len(sent):
                times.append(moved[0] - (T0 + k * UI + best_d))
        if not times:
            raise SimulationFailed(f"full: {name} never changed after a load in the record")
        out[f"pad_to_{name}_ps"] = float(np.mean(times)) * 1e12
        out[f"pad_to_{name}_groups"] = len(times)
    out["pad_grid_delay_ps"] = best_d * 1e12                # far-end launch to the pad's grid
    return out


def capture_margins(t, vdd, ck, ckb, qe, qo, clk4, clk4b):
    """Demux capture margins from the lane's own waveforms, in ps, worst over the record.

    Shift: each demux takes its slicer's previous decision on its clock's rising edge, so the
    decision must not change for a while after that edge (hold: clock edge to the slicer output's
    change, to be held against the flop's hold window, from the demux bench) and must have changed
    before the next edge (setup). Load: the time from the last shift edge to the load edge, and from
    the load edge to the next shift edge (E loads on clk4b between ck edges, O on clk4 between ckb
    edges). Read from CK_READ on (tap_dcb settled)."""
    keep = t > CK_READ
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


def run_model(run, measure_path, tables, pair=False):
    """python3 -m model on the corner's measure.json (--pair: the pair's tables, 8 clock paths of two
    bits): its figures printed as it prints them."""
    done = subprocess.run([sys.executable, "-m", "model", str(measure_path), "--tables", str(tables)]
                          + (["--pair"] if pair else []), cwd=ROOT, capture_output=True, text=True)
    (run.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationFailed(f"model: exit {done.returncode}: {done.stderr.strip()}")
    print(done.stdout, end="")


# Lane draws each bench trains on (the model's tables hold draw1, draw2 and draw3). draw1 comes
# first: its lane 0 is the measured lane, whose codes the `lane` bench runs at, so that bench needs
# no other.
TRAINED_DRAWS = {"model": ["draw1", "draw2", "draw3"], "lane": ["draw1"]}


def train(run, tables, draws, pair=False):
    """tb/train.py on each of the draws in turn: the logic trains 16 lanes on that draw's tables in
    Icarus (the first draw's trace in train/, the others' in train_DRAW/). Each draw's lines are printed with the draw's name added (train_word_clocks_draw1 ...), then
    the bench's own: train_word_clocks the longest over the draws, lock_word_clocks likewise,
    failure_code the first draw's that is not 0 (else 0), dac_code and pi_code draw1's lane 0, and
    trained_window_min_codes and trained_window_max_codes over every lane of every draw. pair: the
    tables are the pair's (16 bits on 8 clock paths, python3 -m model --pair), tb/train.py trains
    them in rx_top's pair setting (--pair), and pi_code_b (draw1's bit 1, path 0's second bit) is
    printed after pi_code.

    Returns those figures (a dict of ints); train.py itself prints a failed training's time as the
    length it simulated, a lower bound, with a comment line."""
    drawn = {}
    for name in draws:
        out = run.folder / ("train" if name == draws[0] else f"train_{name}")
        done = subprocess.run([sys.executable, str(ROOT / "tb/train.py"), "--tables", str(tables / name),
                               "--out", str(out)] + (["--pair"] if pair else []), cwd=ROOT, capture_output=True,
                              text=True)
        (run.folder / f"train_{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise SimulationFailed(f"training {name}: tb/train.py exit {done.returncode}: {done.stderr.strip()}")
        figures = {}
        for line in done.stdout.splitlines():
            if line.startswith("#"):
                print(f"# {name}: {line[1:].strip()}")
            elif " = " in line:
                key, value = line.split(" = ", 1)
                figures[key] = int(value)
                print(f"{key}_{name} = {value}")
        if "train_word_clocks" not in figures or "failure_code" not in figures:
            raise SimulationFailed(f"training {name}: tb/train.py printed no train_word_clocks or failure_code")
        print(f"# training trace {name}: {out / 'train_trace.csv'}")
        drawn[name] = figures
    first = drawn[draws[0]]
    failures = [f["failure_code"] for f in drawn.values() if f["failure_code"] != 0]
    out = {"train_word_clocks": max(f["train_word_clocks"] for f in drawn.values()),
           "lock_word_clocks": max(f["lock_word_clocks"] for f in drawn.values()),
           "failure_code": failures[0] if failures else 0}
    if first["failure_code"] == 0:
        out.update(dac_code=first["dac_code"], pi_code=first["pi_code"])
        if pair:
            if "pi_code_lane1" not in first:
                raise SimulationFailed(f"training {draws[0]}: tb/train.py printed no pi_code_lane1 (bit 1)")
            out["pi_code_b"] = first["pi_code_lane1"]
    trained = [f for f in drawn.values() if f["failure_code"] == 0]
    if trained:
        out["trained_window_min_codes"] = min(f["trained_window_min_codes"] for f in trained)
        out["trained_window_max_codes"] = max(f["trained_window_max_codes"] for f in trained)
    show(out)
    return out


def compare(model, code, lane, aperture):
    """The model against the transistor lane at the trained PI code, the lane's aggressor at the
    model's worst skew: eye width and the sampling-phase margin, both by the one definition of
    model/margin.py (the lane's from its own crossing times and its own ck and ckb edges), and the
    signed eye difference model less lane, which is <= 0 where the model bounds the lane."""
    at = model.at_code(code)
    left, width = eye_from_crossings(lane["din_crossings_s"], T0)
    margin = sampling_margin(left, width, lane["ck_phase_s"], lane["ckb_phase_s"], aperture)
    out = {
        "lane_eye_width_ui": width / UI, "lane_eye_left_ps": left * 1e12,
        "lane_ck_phase_ps": lane["ck_phase_s"] * 1e12, "lane_ckb_phase_ps": lane["ckb_phase_s"] * 1e12,
        "lane_margin_ps": margin * 1e12,
        "model_trained_eye_width_ui": at["eye_width_ui"], "model_trained_eye_left_ps": at["eye_left_s"] * 1e12,
        "model_trained_ck_phase_ps": at["ck_phase_s"] * 1e12, "model_trained_ckb_phase_ps": at["ckb_phase_s"] * 1e12,
        "model_trained_margin_ps": at["margin_s"] * 1e12,
        "model_eye_error_pct": 100 * abs(at["eye_width_ui"] - width / UI) / (width / UI),
        "model_minus_lane_eye_ui": at["eye_width_ui"] - width / UI,
        "model_margin_error_pct": 100 * abs(at["margin_s"] - margin) / abs(margin) if margin else float("inf"),
    }
    return out


def main(bench):
    run = Run()
    given = os.environ.get("LANE_CODES", "")
    if given and bench == "lane":
        # design only: LANE_CODES="DAC,PI" skips the block measurements, the model and the training
        # and runs the whole lane at those codes (to rerun a pattern at a corner's known codes);
        # sign-off never sets it
        # LANE_SKEW_PS puts the aggressor that much after the victim, and LANE_MEASURE (a measure.json
        # of the same corner) adds the model's comparison at the given PI code
        dac, pi = (int(x) for x in given.split(","))
        skew = float(os.environ.get("LANE_SKEW_PS", "0")) * 1e-12
        print("given_codes = 1")
        print(f"dac_code = {dac}")
        print(f"pi_code = {pi}")
        print(f"lane_aggressor_skew_ps = {skew * 1e12:.4g}")
        figures, lane = whole_lane(run, dac, pi, skew)
        show(figures)
        if os.environ.get("LANE_MEASURE"):
            measure = load_measure(os.environ["LANE_MEASURE"])
            show(compare(Model(measure), pi, lane, measure["slicer_aperture_s"]))
        return finish(run)
    measure = measure_blocks(run)
    measure_path, tables = run.folder / "measure.json", run.folder / "tables"
    write_measure(measure_path, measure)
    run_model(run, measure_path, tables)
    trained = train(run, tables, TRAINED_DRAWS[bench])
    model = Model(load_measure(measure))
    if "pi_code" in trained:
        at = model.at_code(trained["pi_code"])
        print(f"model_trained_margin_ps = {at['margin_s'] * 1e12:.4g}")
        print(f"model_trained_ck_phase_ps = {at['ck_phase_s'] * 1e12:.4g}")
    if bench == "lane":
        if "pi_code" not in trained:
            raise SimulationFailed(f"the training of {TRAINED_DRAWS[bench][0]} failed (failure code "
                                   f"{trained['failure_code']}): no trained codes to run the lane at")
        print(f"lane_aggressor_skew_ps = {model.worst_skew * 1e12:.4g}")     # the model's worst skew
        figures, lane = whole_lane(run, trained["dac_code"], trained["pi_code"], model.worst_skew)
        show(figures)
        show(compare(model, trained["pi_code"], lane, measure["slicer_aperture_s"]))
    return finish(run)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        sys.exit("usage: benches/lane.py model|lane")
    try:
        sys.exit(main(sys.argv[1]))
    except SimulationFailed as failure:          # signoff reads a non-zero exit as a failed run
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")      # what the failed run cost
        sys.stderr.write(f"lane.py: {failure}\n")
        sys.exit(1)
