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

Lock: pi.py's curve and track, the track walking one code a step from the preset (pi.py gallops by 4).
Sweep: bit 2's code steps every HOLD = 2T + LSB, so that each code's ck rise sits at the same time
after its change; the first change is placed from the last track transient's ck rise so that every
code's rise comes READ_AT after its change (the read window runs from READ_MIN after the change to the
next change; a read outside it fails the bench). The mux settles in more than 1 ns at ss (b_mux).

Figures (LSB = T/64):
  dnl_lsb, inl_lsb, monotonic   bit 2's ck over its 64 codes, as the pi bench reads them
  partner_move_lsb              bit 1's ck phase over bit 2's sweep, largest less smallest (one rise a
                                code, the first from PARTNER_FROM after bit 2's change)
  ring_swing_min_vpp, ring_swing_max_vpp  the 32 node-to-complement swings, both muxes at their
                                first codes (bit 2 at FIRST), one period before the first change
  ring_node_dnl_lsb             the ring's own step DNL over its 64 nodes, read there
  read_delay_min_ns, read_delay_max_ns  where the read rises fell after their changes
and the lock, the settling between the last two rises of a hold, and CPU.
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
HOLD = 2 * T + LSB                # a code's hold: each code's rise a constant time after its change
READ_AT = 1.8e-9                  # where a code's read rise is placed after its change
READ_MIN = 1.4e-9                 # a read rise earlier than this after its change fails the bench
PARTNER_FROM = 1.0e-9             # bit 1's rise read from here after bit 2's change
CHANGE_MIN = 9e-9                 # the first change no earlier: the clamp opens at 2.5 ns, the ring is
                                  # read in the period before 8.8 ns
RING_AT = CHANGE_MIN - 1.2e-9     # tap_read's period starts here (pi.py's tap_read)
CURVE = P.CURVE_CODES
# the pair's own muxes (spice/lane.spice, pair_mux): bit 1 is its bit a (code p0..p5, ck1 and ckb1), bit 2
# its bit b (the pi bench's code s0..s5, ck and ckb)
MUX = ("xpm " + " ".join(f"n{i}" for i in range(64)) + " p0 p1 p2 p3 p4 p5 s0 s1 s2 s3 s4 s5 ck1 ckb1 ck ckb vdd vdd vdd vdd 0 "
       "pair_mux")
SWEEP_STOP = CHANGE_MIN + T + 63 * HOLD + 2.2e-9


def circuit(vdd):
    """Bit 1's slicer-clock loads and its code sources, fixed at PARK."""
    lines = ["cck1 ck1 0 40f   $ bit 1's slicer clocks, demux tree and divider, as bit 2's",
             "cckb1 ckb1 0 40f"]
    lines += [f"vp{b} p{b} 0 dc {((PARK >> b) & 1) * vdd:.4g}" for b in range(6)]
    return lines


def select_sources(vdd):
    """Bit 2's select bits s0..s5: PWL sources, code FIRST + j from change j (1..63), change 1 at
    CHANGE_MIN until the control section moves every change by the first change's place (placing)."""
    codes = [(FIRST + j) % 64 for j in range(64)]
    text, vectors = "", {}
    for b in range(6):
        points = [(0.0, ((codes[0] >> b) & 1) * vdd)]
        shift = [0]
        for j in range(1, 64):
            old, new = (codes[j - 1] >> b) & 1, (codes[j] >> b) & 1
            if old != new:
                t = CHANGE_MIN + (j - 1) * HOLD
                points += [(t, old * vdd), (t + 20e-12, new * vdd)]
                shift += [1, 1]
        vectors[b] = (points, shift)
        text += f"vs{b} s{b} 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})\n"
    return text, vectors


def placing(vectors):
    """Control lines before the sweep: the first change c1 from the last track transient's ck rise
    (ckl[0]) so that code FIRST + 1's rise comes READ_AT after it, no earlier than CHANGE_MIN; then
    every select source's change times moved from CHANGE_MIN to c1."""
    out = [f"let c1 = ckl[0] + {LSB:.6g} - {READ_AT:.6g}",
           f"let c1 = c1 + {T:.6g} * ceil(({CHANGE_MIN:.6g} - c1) / {T:.6g})",
           "echo first_change_s = $&c1"]
    for b, (points, shift) in vectors.items():
        flat = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        mask = " ".join(f"{m} 0" for m in shift)
        out += [f"compose pw{b} values {flat}", f"compose pm{b} values {mask}",
                f"let pw{b} = pw{b} + pm{b} * (c1 - {CHANGE_MIN:.6g})", f"alter @vs{b}[pwl] = pw{b}"]
    return out


def main():
    run = D.Run()
    vdd = run.vdd
    sources, vectors = select_sources(vdd)
    text = P.body(vdd, extra=circuit(vdd), probes="v(ck1)", sweep_stop=SWEEP_STOP, gallop=1, mux=[MUX],
                  tap_at=RING_AT, before_sweep=placing(vectors), ck_probe=True)
    stim = sources                # the pad clock is in pi.py's body
    simulated = len(CURVE) * P.STEP_STOP + (P.WALK_MAX + 1) * P.STEP_STOP + SWEEP_STOP   # at most
    where = run.deck("pair_pi", stim, {"tstop": simulated}, body=text, transients=None)
    got = P.echoed((where / "pair_pi.log").read_text(errors="replace"))
    if got.get("track_done") != 1:
        raise D.SimulationFailed(f"pair_pi: the DLL walk did not end on a pair (track_done = {got.get('track_done')})")
    steps = [s for s in range(P.WALK_MAX + 1) if f"track_step{s}_code" in got]
    print(f"preset_code = {got['preset_code']:.0f}")
    print(f"track_steps = {len(steps)}")
    print(f"dac_code = {got['sweep_code']:.0f}")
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

    data = np.loadtxt(where / "sweep.dat")
    t, l0, ck, ck1 = data[:, 0], data[:, 1], data[:, 3], data[:, 9]
    ref = D.crossings(t, l0, 0, +1)
    rises = D.crossings(t, ck, vdd / 2, +1)
    rises1 = D.crossings(t, ck1, vdd / 2, +1)
    change = [0.0] + [c1 + (j - 1) * HOLD for j in range(1, 65)]   # change 64: the last hold's end
    read, partner, delay, settle = [], [], [], []
    for j in range(64):
        lo = (change[1] - T) if j == 0 else change[j] + READ_MIN
        hi = change[j + 1]
        edges = rises[(rises > lo) & (rises <= hi)]
        if len(edges) != 1:
            raise D.SimulationFailed(f"pair_pi: {len(edges)} ck rises read for code {(FIRST + j) % 64} "
                                     f"in {lo * 1e9:.3f}..{hi * 1e9:.3f} ns (one expected)")
        read.append(P.phase_after(ref, edges)[0])
        if j:
            delay.append(edges[0] - change[j])
            before = rises[(rises > change[j]) & (rises < edges[0])]
            if len(before):
                p = P.phase_after(ref, [before[-1], edges[0]])
                settle.append(abs((p[1] - p[0] + T / 2) % T - T / 2))
        lo1 = (change[1] - T) if j == 0 else change[j] + PARTNER_FROM
        e1 = rises1[(rises1 > lo1) & (rises1 <= lo1 + T)]
        if len(e1) < 1:
            raise D.SimulationFailed(f"pair_pi: no bit-1 ck rise at code {(FIRST + j) % 64}")
        partner.append(P.phase_after(ref, e1[:1])[0])
    phases = [0.0] * 64
    for j in range(64):
        phases[(FIRST + j) % 64] = read[j]
    dnl, inl, inl_ep, mono, steps_s = P.linearity(phases)
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_ep_lsb = {inl_ep:.4f}")
    print(f"monotonic = {mono}")
    print(f"step_min_lsb = {steps_s.min() / LSB:.4f}")
    print(f"step_max_lsb = {steps_s.max() / LSB:.4f}")
    spread, _, _ = D.circular_spread(partner, T)
    print(f"partner_move_lsb = {spread / LSB:.4f}")
    print(f"read_delay_min_ns = {min(delay) * 1e9:.3f}")
    print(f"read_delay_max_ns = {max(delay) * 1e9:.3f}")
    print(f"settle_ps = {max(settle) * 1e12:.3f}")   # the rise a period before the read against it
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
