"""Own tests of the mux select bench's decoding (benches/mux_select.py): levels, plan, log reads, judge.

They run no circuit; the muxes themselves are judged by `signoff run` (benches `mux_select`, `pair_select`)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import mux_select as M  # noqa: E402

VDD = 1.8
LEVELS = M.ring_levels(VDD)


def clean_read(step, bit, code, vdd=VDD):
    """What a correct mux gives at a code: its two nodes' levels, outputs of their sign."""
    p, n = M.routed(code)
    sign = 1.0 if LEVELS[p] > LEVELS[n] else -1.0
    return {"step": step, "bit": bit, "code": code, "xp": LEVELS[p], "xn": LEVELS[n],
            "out": 0.25 * sign, "ck": vdd * sign}


def clean_reads(mode):
    return [clean_read(j, bit, code) for j, step in enumerate(M.plan(mode)) for bit, code in step.items()]


def log_of(reads):
    return "\n".join(f"r{r['step']}{r['bit']}_{q} = {r[q]:.10e}" for r in reads for q in M.QUANTITIES)


def test_levels_and_routes_known_answer():
    assert LEVELS[0] == pytest.approx(1.35)
    assert LEVELS[63] == pytest.approx(1.665)
    assert LEVELS[1] - LEVELS[0] == pytest.approx(0.005)
    assert M.routed(5) == (5, 37)
    assert M.routed(40) == (40, 8)
    assert M.decode(LEVELS[17] + 0.4e-3, LEVELS) == (17, pytest.approx(0.4e-3))
    assert M.decode(LEVELS[17] - 2.4e-3, LEVELS) == (17, pytest.approx(-2.4e-3))
    assert M.decode(LEVELS[17] + 2.6e-3, LEVELS)[0] == 18


def test_plan_counts_and_partner_codes():
    assert [s["mux"] for s in M.plan("mux")] == list(range(64))
    pair = M.plan("pair")
    assert len(pair) == 128
    assert pair[0] == {"a": 0, "b": 23} and pair[64] == {"a": 23, "b": 0} and pair[50] == {"a": 50, "b": 9}
    assert all(s["a"] != s["b"] for s in pair)
    for bit in "ab":                             # each bit reads every code in each pass
        assert sorted(s[bit] for s in pair[:64]) == list(range(64))
        assert sorted(s[bit] for s in pair[64:]) == list(range(64))


def test_clean_mux_reads_pass():
    reads = M.reads_from(log_of(clean_reads("mux")), M.plan("mux"))
    figures, wrong = M.judge(reads, LEVELS, 64)
    assert figures["wrong_codes"] == 0 and wrong == []
    assert figures["codes_read"] == 64
    assert figures["level_error_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["out_min_mv"] == pytest.approx(250.0)
    assert figures["ck_min_v"] == pytest.approx(VDD)


def test_level_error_is_the_worst_in_either_order():
    for first, second in ((0.3e-3, -0.7e-3), (-0.7e-3, 0.3e-3)):
        reads = clean_reads("mux")
        reads[10]["xp"] += first
        reads[40]["xn"] += second
        figures, _ = M.judge(reads, LEVELS, 64)
        assert figures["level_error_max_mv"] == pytest.approx(0.7)
        assert figures["wrong_codes"] == 0


def test_output_minimum_in_either_order():
    for a, b in ((0.1, 0.2), (0.2, 0.1)):
        reads = clean_reads("mux")
        reads[3]["out"] = -a                     # code 3: n3 below n35, outp - outn negative
        reads[50]["out"] = b
        assert M.judge(reads, LEVELS, 64)[0]["out_min_mv"] == pytest.approx(100.0)


def test_swapped_nodes_caught():
    # n26 and n29 crossed on a level-1 row: codes 26, 29 on the outp side, 58, 61 on the outn side
    reads = clean_reads("mux")
    swap = {26: 29, 29: 26}
    for r in reads:
        p, n = M.routed(r["code"])
        r["xp"], r["xn"] = LEVELS[swap.get(p, p)], LEVELS[swap.get(n, n)]
    figures, wrong = M.judge(reads, LEVELS, 64)
    assert figures["wrong_codes"] == 4
    assert sorted(int(w.split("code ")[1].split(":")[0]) for w in wrong) == [26, 29, 58, 61]
    assert figures["level_error_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_partial_short_caught():
    reads = clean_reads("mux")
    reads[28]["xp"] = (LEVELS[28] + LEVELS[29]) / 2 - 0.1e-3   # decodes to n28, 2.4 mV off
    figures, wrong = M.judge(reads, LEVELS, 64)
    assert figures["wrong_codes"] == 1 and "code 28" in wrong[0]
    assert figures["level_error_max_mv"] == pytest.approx(2.4)


def test_wrong_output_sign_caught():
    for q in ("out", "ck"):
        reads = clean_reads("mux")
        reads[7][q] = -reads[7][q]
        figures, wrong = M.judge(reads, LEVELS, 64)
        assert figures["wrong_codes"] == 1 and f"{q} " in wrong[0]
        reads[7][q] = 0.0
        assert M.judge(reads, LEVELS, 64)[0]["wrong_codes"] == 1


def test_crossed_bits_caught():
    # the two bits' select buses crossed: each bit's mux routes its partner's code
    steps = M.plan("pair")
    reads = []
    for j, step in enumerate(steps):
        for bit, code in step.items():
            partner = step["b" if bit == "a" else "a"]
            read = clean_read(j, bit, partner)
            read["code"] = code
            reads.append(read)
    figures, wrong = M.judge(M.reads_from(log_of(reads), steps), LEVELS, 256)
    assert figures["codes_read"] == 256
    assert figures["wrong_codes"] == 256


def test_one_bit_wrong_in_pair_caught():
    # bit b's select bits 3 and 4 crossed: its codes with bit 3 != bit 4 take the other group
    reads = clean_reads("pair")
    for r in reads:
        if r["bit"] == "b":
            c = r["code"]
            swapped = (c & ~0b11000) | ((c >> 1) & 0b01000) | ((c << 1) & 0b10000)
            p, n = M.routed(swapped)
            r["xp"], r["xn"] = LEVELS[p], LEVELS[n]
    figures, wrong = M.judge(reads, LEVELS, 256)
    assert figures["wrong_codes"] == 64          # 32 codes of bit b, in both passes
    assert all(" bit b " in w for w in wrong)


def test_missing_read_fails():
    text = log_of(clean_reads("mux"))
    lines = [line for line in text.splitlines() if not line.startswith("r12mux_xn ")]
    with pytest.raises(deck.SimulationFailed):
        M.reads_from("\n".join(lines), M.plan("mux"))


def test_garbled_or_repeated_read_fails():
    text = log_of(clean_reads("mux"))
    with pytest.raises(deck.SimulationFailed):
        M.reads_from(text.replace("r5mux_xp = 1.375", "r5mux_xp = 1.3.75"), M.plan("mux"))
    with pytest.raises(deck.SimulationFailed):
        M.reads_from(text + "\nr5mux_xp = 1.375", M.plan("mux"))


def test_non_finite_or_missing_values_fail():
    reads = clean_reads("mux")
    reads[9]["xn"] = math.nan
    with pytest.raises(deck.SimulationFailed):
        M.judge(reads, LEVELS, 64)
    reads = clean_reads("mux")
    del reads[9]["ck"]
    with pytest.raises(deck.SimulationFailed):
        M.judge(reads, LEVELS, 64)
    with pytest.raises(deck.SimulationFailed):
        M.judge(clean_reads("mux")[:63], LEVELS, 64)
    with pytest.raises(deck.SimulationFailed):
        M.decode(math.inf, LEVELS)


def test_bad_levels_fail():
    with pytest.raises(deck.SimulationFailed):
        M.judge(clean_reads("mux"), LEVELS[:63], 64)
    with pytest.raises(deck.SimulationFailed):
        M.judge(clean_reads("mux"), LEVELS[:20] + [math.nan] + LEVELS[21:], 64)
    with pytest.raises(deck.SimulationFailed):
        M.judge(clean_reads("mux"), LEVELS[:20] + [LEVELS[19]] + LEVELS[21:], 64)


def test_deck_reads_each_bit_and_alters_changed_bits_only():
    text = M.body("pair", VDD, M.plan("pair"))
    assert text.count("\nop\n") == 128
    assert "let r0a_xp = v(xpm.xmuxa.xp)" in text and "let r0b_xn = v(xpm.xmuxb.xn)" in text
    assert "let r0b_ck = v(ck_b) - v(ckb_b)" in text
    # step 1: bit a 0 -> 1 (sa0 only), bit b 23 -> 24 (sb0, sb1, sb2, sb3)
    step1 = text.split("destroy all")[0:2][1].split("op")[0]
    assert sorted(line.split()[1] for line in step1.split("\n") if line.startswith("alter")) == \
        ["vsa0", "vsb0", "vsb1", "vsb2", "vsb3"]
    stim = M.stim("pair", VDD, M.plan("pair")[0])
    assert "vn0 n0 0 dc 1.350000" in stim and "vn63 n63 0 dc 1.665000" in stim
    assert "vsb0 sb0 0 dc 1.8" in stim and "vsb3 sb3 0 dc 0" in stim   # 23 = 0b010111
