"""Own tests of the lane bench's glue (benches/deck.py, blocks.py, lane.py): patterns, stimulus, crossings, eye, netlist swap.

They run no circuit; the lane itself is judged by `signoff run` (benches `model` and `lane`)."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import deck  # noqa: E402
import lane  # noqa: E402


def test_prbs7_is_maximal_length():
    bits = deck.prbs7(254)
    assert bits[:127] == bits[127:]                      # period 127
    assert sum(bits[:127]) == 64                         # 64 ones, 63 zeros
    words = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words   # every nonzero 7-bit state once


def test_aggressor_pattern_differs_from_victim():
    assert deck.prbs9(127) != deck.prbs7(127)
    assert deck.prbs9(1022)[:511] == deck.prbs9(1022)[511:]


def test_pwl_times_rise_strictly():
    text = deck.pwl("t", "n", deck.prbs7(300), 1.8)
    numbers = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    times = numbers[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_crossings_interpolate():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(-1, 1, 11)
    assert np.allclose(deck.crossings(t, v, 0.0, +1), [0.5e-9])
    assert len(deck.crossings(t, v, 0.0, -1)) == 0


def test_eye_width_of_known_jitter():
    # bit boundaries at T0 + k UI, each shifted by +-20 ps: crossings spread 40 ps, eye 460 ps
    rng = np.random.default_rng(7)
    bits = deck.prbs7(200)
    t = np.arange(0, 100e-9, 1e-12)
    v = np.zeros_like(t)
    for k in range(1, 199):
        edge = deck.T0 + k * deck.UI + rng.choice([-20e-12, 20e-12])
        v[t >= edge] = bits[k]
    width, _, _ = blocks.eye(t, v, np.full_like(t, 0.5), 5e-9)
    assert abs(width - (deck.UI - 40e-12) / deck.UI) < 0.01


def test_without_drops_named_subcircuits_only():
    text = ".subckt a x y\nr1 x y 1\n.ends a\n.subckt b x y\nr1 x y 2\n.ends b\n"
    assert deck.without(text, {"a"}) == ".subckt b x y\nr1 x y 2\n.ends b\n"


def test_lane_netlist_documents_odd_first_order():
    text = (ROOT / "spice/lane.spice").read_text()
    assert "xde   qe ck  clk4b q1 q3 q5 q7" in text     # even bits on odd outputs, loaded on clk4b
    assert "xdo   qo ckb clk250_lane q0 q2 q4 q6" in text


def test_pad_eye_by_superposition_of_known_responses():
    # a victim response that is a 1-UI box 100 ps after launch and no crosstalk: the superposed NRZ
    # crosses vref exactly on the shifted bit grid, so the eye is 1 UI wide, centred 350 ps after T0
    grid = np.arange(blocks.PULSE_START, blocks.PULSE_STOP - blocks.PULSE_DT / 2, blocks.PULSE_DT)
    rel = grid - blocks.PULSE_LAUNCH
    box = ((rel >= 100e-12 - 1e-15) & (rel < 100e-12 + deck.UI - 1e-15)).astype(float)
    m = {"victim_zero_v": [0.2] * len(grid), "victim_pulse_v": (0.2 + box).tolist(),
         "aggressor_pulse_v": [0.2] * len(grid), "vref_v": 0.7, "response_t_start_s": blocks.PULSE_START,
         "victim_launch_s": blocks.PULSE_LAUNCH}
    width, centre = blocks.pad_eye(m)
    assert abs(width - 1.0) < 0.01
    assert abs(centre - 350e-12) < 2e-12


def test_pad_eye_closes_with_crosstalk_spike():
    # an aggressor spike of 0.6 V for 50 ps right after each victim edge moves some crossings later
    grid = np.arange(blocks.PULSE_START, blocks.PULSE_STOP - blocks.PULSE_DT / 2, blocks.PULSE_DT)
    rel = grid - blocks.PULSE_LAUNCH
    ramp = np.clip((rel - 100e-12) / 100e-12, 0, 1) - np.clip((rel - 100e-12 - deck.UI) / 100e-12, 0, 1)
    spike = np.where((rel > 150e-12) & (rel < 200e-12), -0.6, 0.0)
    m = {"victim_zero_v": [0.0] * len(grid), "victim_pulse_v": ramp.tolist(), "aggressor_pulse_v": spike.tolist(),
         "vref_v": 0.5, "response_t_start_s": blocks.PULSE_START, "victim_launch_s": blocks.PULSE_LAUNCH}
    alone = dict(m, aggressor_pulse_v=[0.0] * len(grid))
    assert blocks.pad_eye(m)[0] < blocks.pad_eye(alone)[0] - 0.02


def test_recorded_groups_case_is_prbs7():
    # the committed case for the logic bench's replay: 8 characters a line, and PRBS7 without error
    lines = [line for line in (ROOT / "tests/cases/lane_groups_tt.txt").read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) >= 16 and all(len(line) == 8 and set(line) <= {"0", "1"} for line in lines)
    got = [int(c) for line in lines for c in line]
    sent = deck.prbs((7, 6), 7, 0x7F, 300)
    assert min(sum(a != b for a, b in zip(got, sent[lag:])) for lag in range(127)) == 0


def test_compare_uses_one_margin_definition_for_model_and_lane():
    # a lane whose din crosses vref at T0 + k UI +- 20 ps (eye 460 ps, left edge at 20 ps) with ck at
    # 250 ps and ckb at 750 ps: both 230 ps from the nearer eye edge, margin 230 ps less the aperture
    class Stub:
        def at_code(self, code):
            return {"margin_s": 200e-12, "eye_width_ui": 0.9, "eye_left_s": 25e-12, "ck_phase_s": 250e-12,
                    "ckb_phase_s": 750e-12}
    times = [deck.T0 + k * deck.UI + (20e-12 if k % 2 else -20e-12) for k in range(40)]
    lane_run = {"din_crossings_s": np.array(times), "ck_phase_s": 250e-12, "ckb_phase_s": 750e-12}
    out = lane.compare(Stub(), 5, lane_run, 30e-12)
    assert abs(out["lane_eye_width_ui"] - 0.92) < 1e-9
    assert abs(out["lane_margin_ps"] - 200.0) < 1e-6
    assert abs(out["model_margin_error_pct"]) < 1e-6
    assert abs(out["model_eye_error_pct"] - 100 * 0.02 / 0.92) < 1e-6


def test_measure_case_holds_every_model_key_and_names_its_allocations():
    import json
    sys.path.insert(0, str(ROOT))
    from model.measure import LISTS, SCALARS
    m = json.loads((ROOT / "tests/cases/measure_tt.json").read_text())
    assert not [k for k in ["corner"] + SCALARS + LISTS if k not in m]
    assert set(m["allocated"]) == {"slicer_offset_sigma_v", "clock_jitter_rms_s"}
    assert all("architecture allocation, no block run" in why for why in m["allocated"].values())
    assert "generated_by" in m


def test_failed_training_prints_a_time_above_the_row(tmp_path):
    # every lane's phase detector reads late from code 0: walk-up acquisition can't lock, the training
    # fails with a failure code and train.py prints its time as the run's length, above 4096
    import shutil
    import subprocess
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "tests/cases/model_tables_tt/draw1", tables)
    (tables / "pd_late.mem").write_text(("f" * 32 + "\n") * 16)
    done = subprocess.run([sys.executable, str(ROOT / "tb/train.py"), "--tables", str(tables), "--out",
                           str(tmp_path / "train")], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and line[0] != "#")
    assert int(figures["failure_code"]) != 0
    assert int(figures["train_word_clocks"]) > 4096
    assert any(line.startswith("# training did not finish") for line in done.stdout.splitlines())


def test_pad_to_q_reads_a_known_channel_delay_and_load_time():
    # the pad carries the sent bits with edges at T0 + k UI + D (D = 2 UI + 123 ps); group g is loaded
    # at L_g and holds bits best + 8g .. best + 8g + 7; q0 changes 300 ps after L_g, q7 800 ps after it
    vdd, D, best = 1.8, 2 * deck.UI + 123e-12, 5
    sent = deck.prbs7(200)
    t = np.arange(0, 90e-9, 1e-12)
    pad = np.zeros_like(t)
    for k, bit in enumerate(sent):
        pad[t >= deck.T0 + k * deck.UI + D] = bit * vdd
    loads = 12e-9 + 4e-9 * np.arange(16)
    q = [np.zeros_like(t) for _ in range(8)]
    expected = {0: [], 7: []}
    for j, delay in ((0, 300e-12), (7, 800e-12)):
        for g, load in enumerate(loads):
            k = best + 8 * g + j
            q[j][t >= load + delay] = sent[k] * vdd
            before = sent[k - 8] if g else 0
            if sent[k] != before:
                expected[j].append(load + delay - (deck.T0 + k * deck.UI + D))
    out = lane.pad_to_q(t, pad, np.full_like(t, vdd / 2), sent, best, loads, t, q, vdd)
    assert abs(out["pad_grid_delay_ps"] - D * 1e12) < 0.5
    assert abs(out["pad_to_q0_ps"] - np.mean(expected[0]) * 1e12) < 0.5
    assert abs(out["pad_to_q7_ps"] - np.mean(expected[7]) * 1e12) < 0.5
    assert out["pad_to_q0_groups"] == len(expected[0]) and out["pad_to_q7_groups"] == len(expected[7])


def test_energy_groups_add_up_to_the_supply():
    ib = {name.split(".")[-1]: 1e-4 * (n + 1) for n, names in enumerate(lane.ENERGY_GROUPS.values())
          for name in names}
    total = -sum(ib.values())                    # the supply's current flows out of its + node
    out = lane.energy_by_group(ib, total, 1.8)
    assert abs(out["energy_groups_sum_error_pct"]) < 1e-9 and out["energy_groups_sum_ok"] == 1
    assert abs(out["energy_line_pj_bit"] - 1.8 * 1e-4 * deck.UI * 1e12) < 1e-12
    assert abs(out["energy_rx_pad_pj_bit"] - 1.8 * 6e-4 * deck.UI * 1e12) < 1e-12
    short = dict(ib)
    short.pop("vipad")
    try:
        lane.energy_by_group(short, total, 1.8)
    except deck.SimulationFailed:
        pass
    else:
        raise AssertionError("a missing ammeter measure must fail")


def test_lane_netlist_meters_every_block_supply():
    # every instance of the level `lane` takes its vdd through one of the ammeters the bench reads,
    # and lane_line has none inside (they slowed KLU in the pi bench's deck)
    text = (ROOT / "spice/lane.spice").read_text()
    meters = {name.split(".")[-1] for names in lane.ENERGY_GROUPS.values() for name in names}
    lines = [line.split("$")[0].split() for line in text.splitlines() if line and line[0] not in "*+"]
    assert meters <= {w[0] for w in lines if w and w[0].startswith("vi")}
    joined = text.replace("\n+", " ")
    top = joined[joined.index(".subckt lane pad"):]
    line_level = joined[joined.index(".subckt lane_line"):joined.index(".ends lane_line")]
    instances = [line.split() for line in top.splitlines() if line.startswith("x")]
    assert instances
    for words in instances:
        assert words[-3].startswith("vdd_"), words[0]
    assert not [line for line in line_level.splitlines() if line.startswith("vi")]
