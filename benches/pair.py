#!/usr/bin/env python3
"""The pair's sign-off bench, `pair`: two data bits on one clock path.

    python3 benches/pair.py     the blocks at the corner (blocks.py), the model with its tables for 8
                                clock paths of two bits (python3 -m model --pair), the logic training
                                16 bits on 8 clock paths in Icarus (tb/train.py --pair) on each of the
                                three pair draws, then
                                the whole two-bit transistor lane (spice/lane.spice, pair) at path 0's
                                trained DAC code and each bit's own PI code: PRBS7 on both bits through
                                driver, coupled trace and pad, each with its own neighbour switching
                                at the model's worst skew

Figures: each bit's as the lane bench prints them, with _a (bit 0) or _b (bit 1) added; the rows'
prbs_errors (both bits), prbs_bits (the fewer), eye_width_ui (the narrower), energy_pj_bit (the
supply's whole current over two bits: the shared clock path and both data paths) with its split by
block group (energy_line_pj_bit, energy_a_<group>_pj_bit ...), train_word_clocks; and bit 0's model
comparison as the lane bench prints it (model_eye_error_pct ...), so that this deck could carry the
single bit's rows for bit 0.

The blocks are measured as the lane's model bench measures them (under make test, once a corner for
both configurations: blocks.py, measure_blocks): the sampling clock against PI code
(the clock deck) has one mux on the ring, so the model's curve does not hold the partner mux's load;
the pair deck's ck phases (ck_phase_ps_a, _b) and bit 0's comparison show how far it moves (the
pair_pi bench sweeps it).

The deck runner and stimulus are deck.py's, the bit decoding and the energy split lane.py's. Bit 0
sends PRBS7 from LANE_PRBS7_START, its neighbour PRBS9 from LANE_AGGRESSOR_SEED (deck.py); bit 1 and
its neighbour have their own start states (B_PRBS7_START, B_PRBS9_SEED), so the two bits carry
different data. A failed simulation, model or training exits non-zero. Design only, never set by
sign-off: PAIR_CODES="DAC,PIA,PIB" runs only the whole pair at those codes, the neighbours
LANE_SKEW_PS after their victims.
"""

import os
import resource
import sys

from deck import (ROOT, SETTLE, T0, UI, Run, SimulationFailed, code_sources, columns, finish, prbs, prbs7, prbs9, pwl,
                  show, stimulus)
from blocks import measure_blocks, write_measure
from lane import FULL_STOP, compare, energy_by_group, meter_key, pad_to_q, read_bit, run_model, supply_means, train

sys.path.insert(0, str(ROOT))
from model import Model, load_measure  # noqa: E402

B_PRBS7_START = 0x0E              # bit 1's PRBS7 start state: bit 0's sequence 64 bits on (half a period)
B_PRBS9_SEED = 0x1C7              # bit 1's neighbour's PRBS9 seed

# Energy by block group: lane_line once, each bit's five groups (spice/lane.spice: its mux's and
# converter's ammeters in pair, its data path's in pair_bit).
BIT_GROUPS = {"pi_mux": "vimux{bit}", "cml2cmos": "vic2c{bit}", "slicers": "x{bit}.vislc",
              "demux_div": "x{bit}.vidmx", "rx_pad": "x{bit}.vipad"}
PAIR_GROUPS = {"line": ["v.xp.viline"]}
PAIR_GROUPS.update({f"{bit}_{group}": ["v.xp." + meter.format(bit=bit)] for bit in "ab" for group, meter in BIT_GROUPS.items()})
PAIR_EXTRA = "\n".join(
    [".control"]
    + [f"meas tran ib_{meter_key(name)} avg i({name}) from=$&tmeas to=$&tstop"
       for names in PAIR_GROUPS.values() for name in names]
    + [".endc"])
# The pair draws the logic trains on (model/lanes.py, PAIR_DRAWS); the whole pair runs at draw1's path 0,
# the measured pair (about 16 CPU-s of Icarus a draw).
PAIR_TRAINED = ["draw1", "draw2", "draw3"]
# pair.dat: vref, then per bit din, clk250, q0..q7, ck, ckb, qe, qo, clk4b (benches/pair_full.cir)
BIT_COLUMNS = 15


def patterns(nbits):
    """The four far-end patterns: bit 0, its neighbour, bit 1, its neighbour."""
    return (prbs7(nbits), prbs9(nbits), prbs((7, 6), 7, B_PRBS7_START, nbits), prbs((9, 5), 9, B_PRBS9_SEED, nbits))


def whole_pair(run, dac, pi_a, pi_b, skew=0.0):
    """The pair at DAC code dac and PI codes pi_a (bit 0) and pi_b (bit 1), each neighbour's bits
    `skew` (s) after its victim's. Returns the figures and bit 0's lane dict (for the comparison)."""
    tstop = FULL_STOP
    nbits = int((tstop - T0) / UI) + 2
    sent_a, agg_a, sent_b, agg_b = patterns(nbits)
    stim = (stimulus(run.vdd, tstop, data=False, dac=dac)
            + code_sources("sa", 6, [pi_a], run.vdd, tstop) + code_sources("sb", 6, [pi_b], run.vdd, tstop)
            + pwl("txd", "txd_i", sent_a, run.vdd) + pwl("txa", "txa_i", agg_a, run.vdd, start=T0 + skew)
            + pwl("txe", "txe_i", sent_b, run.vdd) + pwl("txf", "txf_i", agg_b, run.vdd, start=T0 + skew))
    body = f".include {ROOT / 'benches/pair_full.cir'}\n{PAIR_EXTRA}"
    where = run.deck("pair", stim, {"tstop": tstop, "tmeas": SETTLE}, body=body)
    t, (vref, *rest) = columns(where / "pair.dat", 1 + 2 * BIT_COLUMNS)
    t_pad, pads = columns(where / "pads.dat", 2)
    iavg, ib = supply_means((where / "pair.log").read_text(errors="replace"))
    if not iavg:
        raise SimulationFailed(f"pair: the supply-current measure iavg is missing from {where / 'pair.log'}")
    figures, lanes = {}, {}
    for k, (bit, sent) in enumerate((("a", sent_a), ("b", sent_b))):
        w = rest[k * BIT_COLUMNS:(k + 1) * BIT_COLUMNS]
        waves = {"din": w[0], "clk4": w[1], "q": w[2:10], "ck": w[10], "ckb": w[11], "qe": w[12], "qo": w[13],
                 "clk4b": w[14]}
        own, lanes[bit], best, loads = read_bit(run, where, "pair", tstop, t, vref, waves, sent, f"groups_{bit}.txt")
        if best is None:
            own.update({"pad_to_q0_ps": float("nan"), "pad_to_q7_ps": float("nan")})
        else:
            own.update(pad_to_q(t_pad, pads[k], vref, sent, best, loads, t, waves["q"], run.vdd))
        figures.update({f"{name}_{bit}": value for name, value in own.items()})
    power = run.vdd * abs(iavg[-1])
    figures["prbs_errors"] = figures["prbs_errors_a"] + figures["prbs_errors_b"]
    figures["prbs_bits"] = min(figures["prbs_bits_a"], figures["prbs_bits_b"])
    figures["eye_width_ui"] = min(figures["eye_width_ui_a"], figures["eye_width_ui_b"])
    figures["receiver_power_mw"] = power * 1e3
    figures["energy_pj_bit"] = power * UI * 1e12 / 2          # two bits a unit interval
    figures.update(energy_by_group(ib, iavg[-1], run.vdd, PAIR_GROUPS, bits=2))
    for group in BIT_GROUPS:                                  # both bits' share of each data-path group
        figures[f"energy_{group}_pj_bit"] = figures[f"energy_a_{group}_pj_bit"] + figures[f"energy_b_{group}_pj_bit"]
    return figures, lanes["a"]


def main():
    run = Run()
    given = os.environ.get("PAIR_CODES", "")
    if given:
        # design only: PAIR_CODES="DAC,PIA,PIB" skips the block measurements, the model and the training
        dac, pi_a, pi_b = (int(x) for x in given.split(","))
        skew = float(os.environ.get("LANE_SKEW_PS", "0")) * 1e-12
        print("given_codes = 1")
        show({"dac_code": dac, "pi_code_a": pi_a, "pi_code_b": pi_b, "lane_aggressor_skew_ps": skew * 1e12})
        figures, _ = whole_pair(run, dac, pi_a, pi_b, skew)
        show(figures)
        return finish(run)
    measure = measure_blocks(run)
    measure_path, tables = run.folder / "measure.json", run.folder / "tables"
    write_measure(measure_path, measure)
    run_model(run, measure_path, tables, pair=True)
    trained = train(run, tables, PAIR_TRAINED, pair=True)
    if "pi_code" not in trained or "pi_code_b" not in trained:
        raise SimulationFailed(f"the training of draw1 failed (failure code {trained['failure_code']}): "
                               "no trained codes to run the pair at")
    model = Model(load_measure(measure))
    print(f"lane_aggressor_skew_ps = {model.worst_skew * 1e12:.4g}")     # the model's worst skew
    figures, bit0 = whole_pair(run, trained["dac_code"], trained["pi_code"], trained["pi_code_b"], model.worst_skew)
    show(figures)
    show(compare(model, trained["pi_code"], bit0, measure["slicer_aperture_s"]))
    return finish(run)


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: benches/pair.py")
    try:
        sys.exit(main())
    except SimulationFailed as failure:          # signoff reads a non-zero exit as a failed run
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        sys.stderr.write(f"pair.py: {failure}\n")
        sys.exit(1)
