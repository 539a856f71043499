"""Own tests of the latency bench's arithmetic (benches/latency.py) on small cases written here.

They run no circuit and no logic; the bench itself is judged by `signoff run` (bench `latency`)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import latency as lat  # noqa: E402

UI, T, LSB = lat.UI, lat.T, lat.LSB


def test_sdc_budget_read_once_and_only_once():
    text = "# tree\nset clock_tree_budget_ns 1.25\nset wdiv_skew_ns 0.05\n"
    assert lat.sdc_budget(text) == pytest.approx(1.25e-9)
    with pytest.raises(lat.Failed):
        lat.sdc_budget("set wdiv_skew_ns 0.05\n")                       # missing: no default
    with pytest.raises(lat.Failed):
        lat.sdc_budget(text + "set clock_tree_budget_ns 2\n")           # two settings


def test_sampled_bit_counts_from_the_grid_less_the_pad_delay():
    assert lat.sampled_bit(250e-12, 20e-12) == 0
    assert lat.sampled_bit(510e-12, 20e-12) == 0                       # 490 ps into bit 0 at din
    assert lat.sampled_bit(530e-12, 20e-12) == 1
    assert lat.sampled_bit(-100e-12, 0.0) == -1


def test_interpolate_fills_every_second_code_and_wraps():
    measured = {c: (c * LSB + 300e-12) % T for c in range(0, 64, 2)}
    phases, bound = lat.interpolate(measured)
    ideal = (np.arange(64) * LSB + 300e-12) % T
    assert np.allclose(phases, ideal, atol=1e-15)
    assert bound == pytest.approx(LSB)                                 # half the measured 2-LSB step
    # a measured step of 1.5 LSB around the wrap (62 -> 0) is shared evenly
    measured[0] = (measured[0] + 0.5 * LSB) % T
    phases, bound = lat.interpolate(measured)
    assert phases[63] == pytest.approx((measured[62] + 1.25 * LSB) % T)
    assert bound == pytest.approx(1.25 * LSB)


def test_capture_choice_samples_the_lane_clock_at_clk250q():
    # lane clock high 2 ns from its rise; clk250q at 1 ns
    assert lat.capture_choice(0.5e-9, 2e-9, 1e-9) == 1                 # rose 0.5 ns before: high
    assert lat.capture_choice(1.5e-9, 2e-9, 1e-9) == 0                 # rises after clk250q
    assert lat.capture_choice(3.5e-9, 2e-9, 1e-9) == 1                 # rose 1.5 ns before (mod 4 ns)
    assert lat.capture_choice(2.5e-9, 2e-9, 1e-9) == 0                 # fell 0.5 ns before (rose 2.5 ns before)


def test_flip_neighbours_on_the_circle():
    rises = np.array([0.1, 0.9, 0.5, 0.3, 0.7])
    choices = np.array([1, 0, 0, 1, 1])                               # sorted: 0.1:1 0.3:1 0.5:0 0.7:1 0.9:0
    pairs = lat.flip_neighbours(rises, choices)
    got = {tuple(sorted((rises[a], rises[b]))) for a, b in pairs}
    assert got == {(0.3, 0.5), (0.5, 0.7), (0.7, 0.9), (0.1, 0.9)}    # 0.9 -> 0.1 wraps


def test_circle_distance():
    assert lat.circle_distance(0.1, 3.9, 4.0) == pytest.approx(0.2)
    assert lat.circle_distance(1.0, 3.0, 4.0) == pytest.approx(2.0)


def test_latency_parts_sum_to_the_total():
    total, parts = lat.latency_parts(first_bit=3, edge_word=30e-9, t_dec=9.3e-9, t_q=10.5e-9, t_grp=13e-9)
    assert total == pytest.approx(30e-9 - 3 * UI)
    assert sum(parts.values()) == pytest.approx(total)
    assert parts["word_span"] == pytest.approx(15 * UI)
    assert parts["slicer"] == pytest.approx(9.3e-9 - 18 * UI)


def timing(d_in=20e-12):
    return {"d_in": d_in, "d_div": 350e-12, "d_divb": 400e-12, "clk4_high": 2e-9, "dq": [190e-12] * 8}


def phases(ck):
    return {"ck_r": np.full(64, ck), "ckb_r": np.full(64, (ck + UI) % T)}


def test_lane_group_holds_the_order_of_lane_spice():
    lane = lat.Lane(phases(250e-12), timing(), 0, 1)
    # ck edge m = 1 (state 1): instants 2m-9 .. 2m-2 = -7 .. 0, q0 first
    for k, s in enumerate(range(-7, 1)):
        assert lane.group_of(s) == (1, k)
    assert lane.group_of(1) == (5, 0)                                  # the next group, four ck edges on
    # the bits: an edge 250 ps into a bit decides that bit
    assert [lane.bit(s) for s in range(-7, 1)] == list(range(-7, 1))
    assert lane.instant_of(12) == 12


def test_lane_changes_follow_their_load_edges():
    lane = lat.Lane(phases(250e-12), timing(), 0, 0)
    assert lane.change[0] == pytest.approx(190e-12)                    # odd bits: clk4
    assert lane.change[1] == pytest.approx(500e-12 - 350e-12 + 400e-12 + 190e-12)   # even bits: clk4b
    assert lane.load(4) == pytest.approx(250e-12 + 4 * T + 350e-12)


def test_harness_rows_start_after_eight_ns_and_carry_their_bits():
    rows = lat.harness_rows(phases(250e-12), timing(), [(5, 2, 7, -30, 1)])
    code, state, offset, t0, high, kb, *dq_nf = rows[0]
    dq, n_first, qshift, trace = dq_nf[:8], dq_nf[8], dq_nf[9], dq_nf[10]
    assert (code, state, offset, qshift, trace) == (5, 2, 7, -30, 1)
    lane = lat.Lane(phases(250e-12), timing(), 5, 2)
    m = round((t0 - lat.HT0) * 1e-12 / T - 250e-12 / T - 0.35)         # the row's ck edge
    assert (m - 2) % 4 == 0 and (t0 - lat.HT0) >= 8000
    assert n_first == lane.bit(2 * m - 9)
    assert dq == [190] * 8 and high == 2000 and kb == 550


def test_consecutive_bits_flags_two_edges_in_one_interval():
    assert lat.consecutive_bits(phases(250e-12), timing()) == []
    p = phases(10e-12)
    p["ckb_r"] = np.full(64, 530e-12)                                   # ckb 520 ps after ck: 10 - 20 < 0
    assert lat.consecutive_bits(p, timing(d_in=20e-12)) == list(range(64))


def test_capture_margin_inside_and_outside_the_change():
    lane = lat.Lane(phases(0.0), timing(), 0, 0)                      # q changes 0.54 .. 0.93 ns after load
    load = lane.load(0)
    first, last = min(lane.change), max(lane.change)
    assert lat.capture_margin(lane, 0, load + 2e-9, 2e-9) == pytest.approx(min(2e-9 - last, first + 2e-9))
    assert lat.capture_margin(lane, 0, load + first + 10e-12, 2e-9) == pytest.approx(-10e-12)
    assert lat.capture_margin(lane, 1, load - 2e-9 + 3e-9, 2e-9) == pytest.approx(min(3e-9 - last, first + 1e-9))


def test_payload_words_are_distinct_and_never_the_marker():
    words = [lat.payload_word(w) for w in range(1, 254, 2)]
    assert len(set(words)) == 127
    assert 0xFF00 not in words


def test_words_latency_reads_the_first_bit_of_the_word_taken():
    rows = [[0, 0, 3] + [0] * 14]
    w = 5
    edge = lat.HT0 + (3 + 16 * w) * 500 + 25000
    lines = [f"W 0 {edge} {lat.payload_word(w):04x}", f"W 0 {edge + 8000} ff00", "E 0 1 1 9"]
    got = lat.words_latency(lines, rows)[0]
    assert got["lat"] == [25000] and got["n0"] == 3 + 16 * w
    assert (got["fall"], got["aligned"], got["slip"]) == (1, 1, 9)


def test_data_decks_reach_their_second_whole_group():
    for state in range(4):
        for ck in (0.0, 0.4e-9, 0.99e-9):
            # clk_div's first clk4 comes on ck edge j + 2 after rstb's release between edges j-1 and j
            j = round((lat.release_time(ck, state) - lat.TG0 - ck) / T + 0.5)
            first = j + 2
            assert first % 4 == state
            valid = [m for m in range(first, 20, 4) if m >= lat.FIRST_EDGE]
            second = valid[1]
            stop = lat.data_stop(ck, state, 0.45e-9)
            assert stop >= lat.TG0 + ck + second * T + 0.45e-9 + lat.READ_AFTER
            assert stop <= lat.DATA_STOP
