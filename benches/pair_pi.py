#!/usr/bin/env python3
"""Bench `pair_pi`: the second bit's interpolator in pair mode, the ring loaded by both bits' muxes.

    python3 benches/pair_pi.py      one run at the corner signoff gives, nominal devices

One deck: the pi bench's clock path (benches/pi.py, locked by its own walk on the phase detector) with
the pair's two muxes and converters (spice/lane.spice, pair_mux, as the pair has them) in place of its
own, 40 fF on each ck and ckb. Bit 1's mux (pair_mux's bit a) is parked at code PARK; bit 2's (bit b)
is stepped over all 64 codes from pi.py's FIRST.

PARK: an RC solve of the ring (model/ring.py's ring, buffers as currents, 9.2 fF a node: the drawn
wiring 6.9 fF, poly 1.5 fF, two off level-1 gates; the mux's loads from b_mux at tt: 5.5 fF on each node
of the selected member, 12 fF on n(c) and n(c+32)) gives the swept bit's largest DNL with the parked
mux on member 7 (0.316 LSB against 0.267 alone; member 4 0.301, member 0 0.290); the ring repeats every
8 nodes, so code 7 stands for 15, 23 .. 63.

Lock: pi.py's curve and walk. Sweep: pi.py's schedule and reads (Schedule, select_sources, placing,
read_sweep) with SCHEDULE below: bit 2's code steps every HOLD = 2T + LSB, each change placed from the
last walk transient's ck rise so that every code's ck rise comes READ_AT = 1.8 ns after its change, as
before; the nine codes of LONG are held 3T + LSB, for ck's rise a period later and ckb's before it. A
read more than 0.4 ns early fails the bench, as does one after the next change. The first change comes
no earlier than CHANGE_MIN. The mux settles in more than 1 ns at ss (b_mux), into even
codes later than into odd ones: at ss the even codes read at 1.8 ns are 0.30 ps late on average, 0.57
at most, the odd ones within 0.39 ps, against their rise 5.95 ns after the change with every code held
6T + LSB (design run /work/runs/pi/exp_long_pairpi_ss, codes read after CK_READ); the pi bench holds
even codes a period longer, which here would cost 31 ns of the sweep a run.

Figures (LSB = T/64):
  dnl_lsb, inl_lsb, monotonic   bit 2's ck over its 64 codes, as the pi bench reads them
  ck_spacing_ps, ck_spacing_mean_ps  bit 2's ckb rise against its ck rise, less T/2, at the codes of
                                LONG: the largest magnitude, the signed mean
  c2c_input_vpp_min, c2c_input_vpp_max  bit 2's cml2cmos input (differential) peak to peak, least and
                                largest over its codes, one period each, as the pi bench reads it;
                                partner_c2c_input_vpp_min and _max bit 1's over the same periods
  partner_move_lsb              bit 1's ck phase over bit 2's sweep, largest less smallest (one rise a
                                code, the first from PARTNER_FROM after bit 2's change)
  ring_swing_min_vpp, ring_swing_max_vpp  the 32 node-to-complement swings, both muxes at their
                                first codes (bit 2 at FIRST), one period before the first change
  ring_node_dnl_lsb             the ring's own step DNL over its 64 nodes, read there
  read_delay_min_ns, read_delay_max_ns  where the read rises fell after their changes
and the lock, the settling (the pi bench's settle_ps), and CPU.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck as D  # noqa: E402
import pi as P  # noqa: E402

T, LSB = D.T, D.LSB
PARK = 7                          # bit 1's code (header)
FIRST = P.FIRST                   # bit 2's first code, held through lock and the ring read
PARTNER_FROM = 1.0e-9             # bit 1's rise read from here after bit 2's change
CHANGE_MIN = 9e-9                 # the first change no earlier: the clamp opens at 2.5 ns, the ring is
                                  # read in the period before 8.8 ns
RING_AT = CHANGE_MIN - 1.2e-9     # tap_read's period starts here (pi.py's tap_read)
READ_AT = 1.8e-9                  # a code's read ck rise after its change
LONG = (8, 15, 22, 29, 36, 43, 50, 57, 0)   # read ckb too: every 7th code, every member of the ring's
                                  # eight-node repeat, each read after tap_dcb has settled (CK_READ)
SCHEDULE = P.Schedule(READ_AT, LONG, (), CHANGE_MIN)   # every code read at READ_AT, as before
# the pair's own muxes (spice/lane.spice, pair_mux): bit 1 is its bit a (code p0..p5, ck1 and ckb1), bit 2
# its bit b (the pi bench's code s0..s5, ck and ckb)
MUX = ("xpm " + " ".join(f"n{i}" for i in range(64)) + " p0 p1 p2 p3 p4 p5 s0 s1 s2 s3 s4 s5 ck1 ckb1 ck ckb vdd vdd vdd vdd 0 "
       "pair_mux")


def circuit(vdd):
    """Bit 1's slicer-clock loads and its code sources, fixed at PARK."""
    lines = ["cck1 ck1 0 40f   $ bit 1's slicer clocks, demux tree and divider, as bit 2's",
             "cckb1 ckb1 0 40f"]
    lines += [f"vp{b} p{b} 0 dc {((PARK >> b) & 1) * vdd:.4g}" for b in range(6)]
    return lines


def main():
    run = D.Run()
    vdd = run.vdd
    sources, vectors = P.select_sources(vdd, SCHEDULE)
    stop = SCHEDULE.stop()
    text = P.body(vdd, extra=circuit(vdd), probes="v(ck1) v(xpm.mxpb)-v(xpm.mxnb) v(xpm.mxpa)-v(xpm.mxna)", sweep_stop=stop, mux=[MUX], tap_at=RING_AT,
                  before_sweep=P.placing(vectors, SCHEDULE), ck_probe=True)
    stim = sources                # the pad clock is in pi.py's body
    simulated = (len(P.CURVE_CODES) + P.WALK_MAX + 1) * P.STEP_STOP + stop   # at most
    where = run.deck("pair_pi", stim, {"tstop": simulated}, body=text, transients=None)
    got = P.echoed((where / "pair_pi.log").read_text(errors="replace"))
    P.walk_report(got, "pair_pi", where / "pair_pi.log")
    print(f"park_code = {PARK}")
    c1 = got.get("first_change_s")
    if c1 is None:
        raise D.SimulationFailed("pair_pi: no first change time in the log")
    print(f"first_change_ns = {c1 * 1e9:.3f}")

    # the ring at both muxes' first codes, one period from RING_AT
    names = ["rd_ref1", "rd_ref2"] + [f"rd_{q}{i}" for i in range(P.RING_PAIRS) for q in ("rr", "rf", "sw")]
    missing = [n for n in names if n not in got]
    if missing:
        raise D.SimulationFailed(f"pair_pi: {len(missing)} ring reads missing ({missing[0]} ...)")
    ref = np.array([got["rd_ref1"], got["rd_ref2"]])
    node = [P.phase_after(ref, [got[f"rd_rr{i}"]])[0] for i in range(P.RING_PAIRS)]
    node += [P.phase_after(ref, [got[f"rd_rf{i}"]])[0] for i in range(P.RING_PAIRS)]
    print(f"ring_node_dnl_lsb = {P.linearity(node)[0]:.4f}")
    swing = [got[f"rd_sw{i}"] for i in range(P.RING_PAIRS)]
    print(f"ring_swing_min_vpp = {min(swing):.4f}")
    print(f"ring_swing_max_vpp = {max(swing):.4f}")

    # bit 2's sweep (pi.py's reads), and bit 1's ck one rise a code from PARTNER_FROM after bit 2's change
    t, (l0, ck, ckb, _, ck1, c2c_in, c2c_in1) = D.columns(where / "sweep.dat", 7)
    phases, change = P.sweep_report(t, l0, ck, ckb, vdd, c1, "pair_pi", SCHEDULE)
    P.input_swing(t, c2c_in, c1, "c2c_input", SCHEDULE)
    P.input_swing(t, c2c_in1, c1, "partner_c2c_input", SCHEDULE)
    ref = D.crossings(t, l0, 0, +1)
    rises1 = D.crossings(t, ck1, vdd / 2, +1)
    partner = []
    for j in range(64):
        lo1 = (change[1] - T) if j == 0 else change[j] + PARTNER_FROM
        e1 = rises1[(rises1 > lo1) & (rises1 <= lo1 + T)]
        if len(e1) < 1:
            raise D.SimulationFailed(f"pair_pi: no bit-1 ck rise at code {(FIRST + j) % 64}")
        partner.append(P.phase_after(ref, e1[:1])[0])
    spread, _, _ = D.circular_spread(partner, T)
    print(f"partner_move_lsb = {spread / LSB:.4f}")
    np.savetxt(run.folder / "pair_pi_phases.csv",
               np.column_stack([np.arange(64), np.array(phases) * 1e12,
                                np.array([partner[(c - FIRST) % 64] for c in range(64)]) * 1e12]),
               fmt="%.4f", delimiter=",", header="code,ck_phase_ps,partner_ck_phase_ps", comments="")
    return D.finish(run)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except D.SimulationFailed as failure:
        sys.stderr.write(f"pair_pi.py: {failure}\n")
        sys.exit(1)
