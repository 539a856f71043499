"""python3 -m model MEASURE.json --tables DIR [--pair] [--seeds CK.csv --seeds-ckb CKB.csv]

Reads the block measurements of one corner, prints every figure of the peak-distortion model as
`name = number` and writes the logic bench's six tables of each lane draw into DIR/draw1, DIR/draw2
and DIR/draw3 (lanes.py); with --pair, the pair mode's draws: 16 bits on 8 clock paths, bit 2p and
2p + 1 on path p, sharing its DLL code and keeping their own PI code and deskew (lanes.pair_draw).
The lanes' interpolator mismatch comes from the pi bench's mismatch seeds at tt, ck's and ckb's
tables (seeds.py; default tests/cases/pi_phase_seeds_tt.csv and
tests/cases/pi_ckb_phase_seeds_tt.csv). Exits non-zero, with
the reason on stderr, if a key is missing or malformed or a measurement cannot be used (a record
too short, a curve that does not cover the codes, ...): nothing is defaulted.

MEASURE.json holds one object; every key below is required. Times in seconds, voltages in volts.
Every figure comes from block runs at the one corner named; "phase" means the time of an event less
grid_t0_s, folded into the period named.

  corner                   text   the corner the runs were made at (tt, ss, ff)
  vdd_v                    V      the corner's supply
  vref_v                   V      the slicers' reference as the lane bench sets it (vdd/2 divider)
  grid_t0_s                s      the victim's first bit boundary at the far-end driver input: the
                                  origin of the bit grid and of the forwarded clock's rising edges
  response_t_start_s       s      time of the first sample of both responses below
  response_dt_s            s      their uniform sample step
  victim_zero_v            [V]    din (slicer input) while victim and aggressor send only zeros, on
                                  the same time base: taken off both responses sample by sample;
                                  its mean is the level the eye sits on
  victim_pulse_v           [V]    din while the victim sends one 1-UI one among zeros, aggressor at
                                  zero (pad deck at the corner, both slicers on din as load with
                                  their clocks held low, so that their kickback, which the voltage
                                  budget holds, stays out of the response); the record starts
                                  before the bit arrives and ends after it has died away (within
                                  1 % of its peak: checked)
  victim_launch_s          s      far-end start of that bit (on the bit grid)
  aggressor_pulse_v        [V]    din while the aggressor sends one 1-UI one among zeros, victim at
                                  zero; same time base and the same record rule
  aggressor_launch_s       s      far-end start of the aggressor's bit
  aggressor_extra_skew_s   [s, s] range of further delay of the aggressor's bit grid beyond its
                                  launch: the far end's lane-to-lane skew, a stated input with no
                                  block run (the bench lists it under `stated`); shorter than one UI
                                  (the aggressor shares the victim's bit grid). The eye compared
                                  with the lane is the one at the worst skew of the range; the
                                  budget's is open at every skew of it
  joint_skews_s            [s]    skews s of the joint-edge deck (the aggressor's edges s after the
                                  victim's); they must hold every extra skew of the range that the
                                  model reads, both ends included
  joint_victim_bits        [0/1]  the joint-edge deck's victim pattern, bit k from grid_t0_s + k UI
  joint_aggressor_bits     [0/1]  its aggressor pattern, bit k from grid_t0_s + k UI + s; the two
                                  hold one joint edge of each direction pair rr, rf, fr, ff
  joint_window_s           s      the crossings of each joint edge are read this long after its
                                  far-end boundary
  joint_<p>_crossings_s    [[s, s]] for p in rr, rf, fr, ff (victim direction, aggressor
                                  direction), a pair a skew: din's first and last crossing of vref
                                  in that window, from the boundary (joint-edge deck: transistor
                                  far ends, channel, pad and both slicers, clocks held low)
  slicer_shift_<w>_<d>_s   s      for w in late, early and d in rise, fall: the largest shift of
                                  din's rising (falling) crossings later (earlier) with the slicers
                                  clocked than with their clocks held low, >= 0 (data-path deck as
                                  the lane connects it, ck at the pad eye's centre, PRBS7 and PRBS9)
  pi_codes                 [int]  PI codes at which the sampling clock was measured (0..63)
  ck_rise_phase_s          [s]    ck's rising vdd/2 crossing at the slicers, phase mod T, a code each
                                  (the lane bench's clock deck, line at its DAC code)
  ckb_rise_phase_s         [s]    ckb's, the same way (same run)
  clk250_delay_s           s      ck rise to clk250_lane (clk4) rise (clk_div at the corner)
  dac_codes                [int]  DAC codes at which the line was measured; must include 0 and 127
  line_half_period_s       [s]    half-period delay of the line (input to stage-4 output, as the
                                  phase detector compares them) at those codes (delay-line deck)
  pd_offset_s              s      dll_pd static offset: the delay error above T/2 at which `late`
                                  flips (dll_pd block bench at the corner)
  slicer_aperture_s        s      slicer aperture, full-swing setup-plus-hold window (slicer block
                                  bench at the corner, aperture_fs)
  slicer_offset_v          V      slicer systematic input offset, nominal devices (slicer bench)
  slicer_offset_sigma_v    V      slicer input offset sigma over mismatch samples: the slicer bench
                                  run over 30 mismatch seeds (no such run exists yet: the bench
                                  must give it, the model does not assume it)
  slicer_kickback_v        V      kickback at the pad, peak to peak (slicer bench at the corner)
  slicer_sensitivity_v     V      least input overdrive whose decision reaches q within the
                                  StrongARM's regeneration window, the clock's high phase (T/2)
                                  (the lane bench's slicer deck at the corner)
  clock_jitter_rms_s       s      random jitter of ck, clk_rx to cml2cmos, rms: a noise run of the
                                  clock path at the corner (none exists yet: the bench must give it)

Figures printed (model_ prefix; ps, mV, UI; phases on the far-end bit grid mod UI):
  eye at the worst skew: model_eye_width_ui, model_eye_left_ps, model_eye_centre_ps,
       model_eye_height_mv, and the cursor sums at its centre model_main_cursor_mv,
       model_isi_low_mv, model_isi_high_mv, model_xtalk_low_mv, model_xtalk_high_mv (low: the sum
       of the negative cursors, which pulls a one down; high: of the positive ones)
  the bound: model_worst_skew_ps (the skew of the range whose eye is narrowest, at which the lane
       runs its aggressor; the eye figures above are at it), model_eye_width_linear_ui (the linear
       superposition alone there), model_joint_edge_cost_ui and model_slicer_shift_cost_ui (the
       width the joint edges and then the clocked slicers take off it), model_joint_late_rise_ps,
       _early_rise_ps, _late_fall_ps, _early_fall_ps (the joint-edge shifts there), and the width
       at each skew of the range, model_eye_width_skew_m50_ui .. _p50_ui
  eye over the skew range: model_eye_width_skewed_ui (open at every skew), model_eye_width_banded_ui
       (the same at vref -+ the voltage budget)
  voltage budget: model_vbudget_offset_mv, _kickback_mv, _sensitivity_mv, _total_mv
  timing budget: model_tbudget_aperture_ps, _offset_time_ps, _pi_ps, _dll_ps, _duty_ps,
       _jitter_ps, _total_ps, _left_ps (eye half width less the total)
  clock: model_pi_inl_lsb, model_duty_error_ps, model_line_delay_code<c>_ps at each measured
       DAC code c, model_line_monotonic, model_dll_lock_found,
       model_dac_lock_code (nearest T/2 + pd_offset, where the DLL settles), model_dac_code_nearest_t2,
       model_dac_step_ps, model_line_delay_at_lock_ps, model_pd_flip_code, model_dll_residual_ps
  lane 0 at its centre code: model_centre_code, model_centre_ck_phase_ps, model_margin_ps
       (architecture's definition, compared with the lane), model_pass_margin_ps (after the
       budget), model_vertical_margin_mv, model_pass_codes (of 64), all under the budget's 3 sigma
  each draw D of 16 lanes: model_D_seed_lane<l> (the lane's mismatch seed, 0 the nominal curve),
       model_D_lanes_without_pass, model_D_lanes_without_lock, model_D_pass_codes_min,
       model_D_window_min_codes and _max_codes (the largest circular pass window modulo 32, as the
       deskew searches it), model_D_pi_inl_max_lsb (the lanes' ck INL), model_D_duty_error_max_ps
       (the lanes' largest |ckb - ck - T/2|), model_D_offset_max_mv (largest |slicer offset| drawn)
  with --pair, each draw's lanes are its 16 bits, and also model_D_paths_without_lock (clock paths
       whose DLL finds no lock: both bits lost) and model_D_data_skew_max_ps (the largest |data skew|
       of a path's second bit)
"""

import argparse
import sys

import numpy as np

from .clocking import LSB, T
from pathlib import Path

from .lanes import Model, write_draws
from .margin import UI
from .measure import load_measure
from .seeds import seed_deviations

CASES = Path(__file__).resolve().parents[1] / "tests/cases"


def figures(model, drawn, pair=False):
    """Every figure as (name, value), in print order; drawn: {draw: per-lane figures}; pair: the
    draws are pair draws (bit 2p and 2p + 1 on clock path p)."""
    ps, mv = 1e12, 1e3
    e, tb, vb, line = model.eye_lane, model.tbudget, model.vbudget, model.line
    def at(levels):                     # a cursor sum at the eye centre
        return float(np.interp(model.eye_centre_tau, e.taus, levels))

    centre = model.centre_code()
    late = line.late()
    out = [
        ("model_eye_width_ui", model.eye_width / UI),
        ("model_eye_left_ps", model.eye_left * ps),
        ("model_eye_centre_ps", model.eye_centre * ps),
        ("model_eye_height_mv", model.eye_height * mv),
        ("model_main_cursor_mv", at(e.main) * mv),
        ("model_isi_low_mv", at(e.isi_down) * mv),
        ("model_isi_high_mv", at(e.isi_up) * mv),
        ("model_xtalk_low_mv", at(e.xt_down) * mv),
        ("model_xtalk_high_mv", at(e.xt_up) * mv),
        ("model_worst_skew_ps", model.worst_skew * ps),
        ("model_eye_width_linear_ui", model.linear_width / UI),
        ("model_joint_edge_cost_ui", (model.linear_width - model.joint_width) / UI),
        ("model_slicer_shift_cost_ui", (model.joint_width - model.eye_width) / UI),
    ]
    out += [(f"model_joint_{name}_ps", value * ps) for name, value in model.joint_shift(model.worst_skew)._asdict().items()]
    out += [(f"model_eye_width_skew_{'m' if delta < 0 else 'p'}{abs(delta) * ps:.0f}_ui", width / UI)
            for delta, width in model.widths.items()]
    out += [
        ("model_eye_width_skewed_ui", model.skewed_width / UI),
        ("model_eye_width_banded_ui", model.banded_width / UI),
        ("model_vbudget_offset_mv", vb["offset"] * mv),
        ("model_vbudget_kickback_mv", vb["kickback"] * mv),
        ("model_vbudget_sensitivity_mv", vb["sensitivity"] * mv),
        ("model_vbudget_total_mv", vb["total"] * mv),
    ]
    out += [(f"model_tbudget_{k}_ps", v * ps) for k, v in tb.items()]
    out += [
        ("model_pi_inl_lsb", model.pi_inl / LSB),
        ("model_duty_error_ps", model.duty * ps),
    ]
    out += [(f"model_line_delay_code{int(code)}_ps", delay * ps)
            for code, delay in zip(line.measured_codes, line.measured_delays)]
    out += [
        ("model_line_monotonic", int(line.monotonic())),
        ("model_dll_lock_found", line.lock_found()),
        ("model_dac_lock_code", line.lock_code()),
        ("model_dac_code_nearest_t2", int(np.argmin(np.abs(line.delay - T / 2)))),
        ("model_dac_step_ps", line.step_at(line.lock_code()) * ps),
        ("model_line_delay_at_lock_ps", line.delay[line.lock_code()] * ps),
        ("model_pd_flip_code", int(late.argmax()) if late.any() else -1),
        ("model_dll_residual_ps", line.residual() * ps),
        ("model_centre_code", centre),
        ("model_centre_ck_phase_ps", model.phases(centre)[0] * ps),
        ("model_margin_ps", model.margin(centre) * ps),
        ("model_pass_margin_ps", model.pass_margin(centre) * ps),
        ("model_vertical_margin_mv", model.vertical_margin(centre) * mv),
        ("model_pass_codes", int(model.pass_map()[0].sum())),
    ]
    for name, lanes in drawn.items():
        out += [(f"model_{name}_seed_lane{l}", lane["seed"]) for l, lane in enumerate(lanes)]
        passing, windows = [lane["passing"] for lane in lanes], [lane["window"] for lane in lanes]
        out += [
            (f"model_{name}_lanes_without_pass", sum(p == 0 for p in passing)),
            (f"model_{name}_lanes_without_lock", sum(lane["lock_found"] == 0 for lane in lanes)),
            (f"model_{name}_pass_codes_min", min(passing)),
            (f"model_{name}_window_min_codes", min(windows)),
            (f"model_{name}_window_max_codes", max(windows)),
            (f"model_{name}_pi_inl_max_lsb", max(lane["inl_s"] for lane in lanes) / LSB),
            (f"model_{name}_duty_error_max_ps", max(lane["duty_s"] for lane in lanes) * ps),
            (f"model_{name}_offset_max_mv", max(abs(o) for lane in lanes for o in lane["offsets_v"]) * mv),
        ]
        if pair:
            out += [
                (f"model_{name}_paths_without_lock", sum(lane["lock_found"] == 0 for lane in lanes[::2])),
                (f"model_{name}_data_skew_max_ps", max(abs(lane["data_skew_s"]) for lane in lanes) * ps),
            ]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[2])
    parser.add_argument("measure", help="MEASURE.json of one corner")
    parser.add_argument("--tables", required=True, help="folder for the draws' tables (DIR/draw1 ...)")
    parser.add_argument("--pair", action="store_true",
                        help="pair mode: 16 bits on 8 clock paths (lanes.pair_draw)")
    parser.add_argument("--seeds", default=str(CASES / "pi_phase_seeds_tt.csv"),
                        help="ck's phases over the pi bench's mismatch seeds (seeds.py)")
    parser.add_argument("--seeds-ckb", default=str(CASES / "pi_ckb_phase_seeds_tt.csv"),
                        help="ckb's phases over the same seeds")
    args = parser.parse_args(argv)
    try:
        model = Model(load_measure(args.measure))
        drawn = write_draws(model, seed_deviations(args.seeds, args.seeds_ckb), args.tables, args.pair)
        rows = figures(model, drawn, args.pair)
    except (OSError, ValueError, KeyError, TypeError) as failure:
        sys.stderr.write(f"model: {failure}\n")
        return 1
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
