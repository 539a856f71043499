"""MEASURE.json, checked: the keys of one corner's block measurements (listed with their units and
runs at the top of the entry module, model/__main__.py)."""

import json
import math
import numbers

import numpy as np

SCALARS = ["vdd_v", "vref_v", "grid_t0_s", "response_t_start_s", "response_dt_s",
           "victim_launch_s", "aggressor_launch_s", "clk250_delay_s", "pd_offset_s", "slicer_aperture_s",
           "slicer_offset_v", "slicer_offset_sigma_v", "slicer_kickback_v", "slicer_sensitivity_v",
           "clock_jitter_rms_s", "joint_window_s", "slicer_shift_late_rise_s", "slicer_shift_early_rise_s",
           "slicer_shift_late_fall_s", "slicer_shift_early_fall_s"]
LISTS = ["victim_zero_v", "victim_pulse_v", "aggressor_pulse_v", "aggressor_extra_skew_s", "pi_codes",
         "ck_rise_phase_s", "ckb_rise_phase_s", "dac_codes", "line_half_period_s", "joint_skews_s",
         "joint_victim_bits", "joint_aggressor_bits"]
JOINT = [f"joint_{pair}_crossings_s" for pair in ("rr", "rf", "fr", "ff")]   # [first, last] a skew
PAIRED = [("pi_codes", "ck_rise_phase_s"), ("pi_codes", "ckb_rise_phase_s"), ("dac_codes", "line_half_period_s"),
          ("victim_pulse_v", "aggressor_pulse_v"), ("victim_zero_v", "victim_pulse_v"),
          ("joint_victim_bits", "joint_aggressor_bits")]


def load_measure(path_or_dict):
    """The measurement dict, checked: every key present, numbers finite, paired lists alike long.

    A path to MEASURE.json, or the dict itself (lists may be numpy arrays); returns a checked copy."""
    if isinstance(path_or_dict, dict):
        m = dict(path_or_dict)
    else:
        with open(path_or_dict) as f:
            m = json.load(f)
    missing = [k for k in ["corner"] + SCALARS + LISTS + JOINT if k not in m]
    if missing:
        raise ValueError(f"MEASURE keys missing: {', '.join(missing)}")
    if not isinstance(m["corner"], str):
        raise ValueError("corner must be text")
    for key in SCALARS:
        if not isinstance(m[key], numbers.Real) or isinstance(m[key], bool) or not math.isfinite(m[key]):
            raise ValueError(f"{key} must be a finite number, not {m[key]!r}")
        m[key] = float(m[key])
    for key in LISTS:
        if not isinstance(m[key], (list, tuple, np.ndarray)) or np.ndim(m[key]) != 1 or not all(
                isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v) for v in m[key]):
            raise ValueError(f"{key} must be a list of finite numbers")
        m[key] = [float(v) for v in m[key]]
    for a, b in PAIRED:
        if len(m[a]) != len(m[b]):
            raise ValueError(f"{a} and {b} differ in length ({len(m[a])}, {len(m[b])})")
    if len(m["aggressor_extra_skew_s"]) != 2:
        raise ValueError("aggressor_extra_skew_s must be [lo, hi]")
    for key in JOINT:
        rows = m[key]
        if (not isinstance(rows, (list, tuple, np.ndarray)) or len(rows) != len(m["joint_skews_s"]) or not all(
                isinstance(row, (list, tuple, np.ndarray)) and len(row) == 2 and all(
                    isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v) for v in row)
                for row in rows)):
            raise ValueError(f"{key} must hold a [first, last] pair of finite numbers a joint skew")
        m[key] = [[float(v) for v in row] for row in rows]
    for key in ("joint_victim_bits", "joint_aggressor_bits"):
        if not all(v in (0.0, 1.0) for v in m[key]):
            raise ValueError(f"{key} must be bits (0 or 1)")
        m[key] = [int(v) for v in m[key]]
    if m["joint_window_s"] <= 0:
        raise ValueError("joint_window_s must be positive")
    for key in ("pi_codes", "dac_codes"):
        if not all(float(v).is_integer() for v in m[key]):
            raise ValueError(f"{key} must be integers")
    for key in ("slicer_offset_sigma_v", "slicer_kickback_v", "slicer_sensitivity_v", "slicer_aperture_s",
                "clock_jitter_rms_s", "slicer_shift_late_rise_s", "slicer_shift_early_rise_s",
                "slicer_shift_late_fall_s", "slicer_shift_early_fall_s"):
        if m[key] < 0:
            raise ValueError(f"{key} must not be negative")
    return m
