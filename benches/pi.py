#!/usr/bin/env python3
"""The interpolator's sign-off bench, `pi`: DNL, INL and monotonicity of the sampling clock over the
64 PI codes, after lock, ck against ckb spacing, and the tap and ring phase errors of the same run.

    python3 benches/pi.py           one run at the corner signoff gives (one mismatch sample when
                                    signoff runs the kit's mismatch models with a seed)

One ngspice deck (benches/pi.py writes it), one circuit instance, so one mismatch sample throughout:
the clock path from the forwarded-clock pads to ck and ckb (rx_pad x2, clk_rx, four cml_dcell, dll_pd,
bias_dac, bias_gen, tap_dcb, pi_ring, pi_mux, cml2cmos with the architecture's 40 fF on ck and ckb), the
pads driven by an ideal 1 GHz differential clock with the channel's edges, which starts from the
crossing level (both pads at vdd/2 in the operating point, none at a rail). Its control section runs
transients in turn, each from the operating point of its DAC code; every one of them reads the line's
half-period delay (input l0 to stage-3 output t3, rising zero crossings, from the first l0 rise after
the clamp opens), the phase detector's `late` as the logic reads it (its level in the last ns, a 1
when above vdd/2) and its last ck rise:

  1. curve: DAC codes 24 and 120 (about every lock at tt, ss and ff with mismatch lies between them);
  2. walk: secant steps on the half-period toward T/2 (the architecture's "preset from the
     delay-against-code curve"), at most SECANT_MAX, each inside the bracket that the `late` readings
     so far leave (highest early code, lowest late code); then from the bracket's end it stands at,
     moves of GALLOP, 2 GALLOP, 4 GALLOP .. codes toward the other reading until the reading changes,
     then halving, down to the adjacent pair of codes k (early) and k+1 (late). The reading at a code
     is static, so this ends on the pair that the DLL's +-1 tracking (rtl/dll_ctrl.sv) dithers on
     once locked, whatever the order of visits. The sweep runs at the code of the pair whose
     half-period is further from T/2 (the worse of the two states the locked loop takes);
  3. sweep (SCHEDULE, a Schedule): PI code FIRST until the first change, then the codes after it round
     the circle, each held HOLD = 2T + LSB, so that every code's ck rise comes at one time after its
     change, and read READ_AT after it; the codes of LONG (every even code, and odd codes 9, 27, 45,
     63) held LONG_HOLD = 3T + LSB, which gives ck's rise a period later and ckb's T/2 before that,
     settled; the even codes are read at that later rise (a change into an even code settles later
     at ss). The first change is placed from the last walk transient's ck rise so that each read
     falls in place, and no earlier than CHANGE_MIN (the first hold then covers tap_dcb's settling
     and the tap read); a read more than READ_AT - READ_MIN before its place fails the bench, as does
     one after the next change. With 2T + LSB no ckb rise T/2 from the read ck rise falls, settled,
     before the next change. Taps, ring and buffer inputs are read in one period from TAP_READ, in
     the first hold, once tap_dcb has settled (deck.py's CK_READ).

Each transient holds vctl at the DAC's own operating-point voltage of that code (this instance's DAC)
through a 50 ohm switch for the first CLAMP_END: when the delay cells start switching from rest their
varactors take a charge from vctl that the DAC's 4 pF and 2.3 kohm (tau about 9 ns) would need some
40 ns to give back (run x-drift-tt: the line read 18 ps long at 4 ns); the switch gives it back at
once, and is then opened, so that the DAC alone holds the code while anything is read.

Figures (LSB = T/64 = 15.625 ps; the 64 steps of the circle, 63 -> 0 included):
  dnl_lsb            largest |step - LSB| / LSB
  inl_lsb            largest |phase - best-fit line| / LSB, the line's slope fixed at one LSB a code
                     and its offset the mean (best fit); inl_ep_lsb: end-point line through codes 0, 63
  monotonic          1 if every step is positive
  ck_spacing_ps      largest |ckb rise - ck rise - T/2| over the codes of LONG, ck's rise a period after
                     READ_AT and ckb's T/2 before it (the difference taken mod T); ck_spacing_mean_ps:
                     its signed mean; ck_spacing_codes: how many codes
  c2c_input_vpp_min, c2c_input_vpp_max  least and largest peak-to-peak of v(mp) - v(mn), cml2cmos's
                     differential input, over the codes read, one period each (the period that ends at
                     the code's read place; the architecture's floor there is 0.40 V pp)
  settle_ps          largest move of the ck phase from the rise READ_AT after the change to the rise a
                     period later, at the odd codes of LONG (the check on reading odd codes at READ_AT)
  even_move_ps       the same at the even codes (why they are read a period later)
  read_delay_min_ns, read_delay_max_ns  where the read ck rises fell after their changes
  tap_msq_ps2        mean square of the eight tap phase errors (t0p t1p t2p t3p t0n t1n t2n t3n against
                     k*T/8), their common offset removed, read at the sweep's code from TAP_READ, the
                     mux at code FIRST (no driven ring node carries its buses)
  ring_msq_ps2       the same for the eight driven ring nodes (n8 n16 .. n56, n0)
  ring_node_dnl_lsb  the ring's own step DNL over its 64 nodes (node-to-complement crossings), read there
  lock_half_error_ps line input rise to stage-3 rise, less T/2, at the sweep's code (the phase
                     detector compares the input's rise with stage 3's fall, so this holds the line's
                     duty error besides the detector's offset)
  lock_span_error_ps the DLL's residual under mismatch: t0p to t3p (three stages) times 4/3, less
                     T/2, the rising edges' span of the line
  tap_duty_error_max_ps  the largest |fall - rise - T/2| of the four differential taps
  tap_dc_max_mv      the largest differential DC (mean over the read period) of the four taps
  buffer_input_dc_max_mv  the same at the ring buffers' inputs g0..g3, after tap_dcb: what is left of
                     the taps' offsets and of the blocking capacitors' settling
  ring_floor_ratio, ring_offset_ratio  model/ring.py for the drawn ring (its extracted node capacitance
                     from the netlist signoff gives) with ideal buffers: the tap-to-ring sigma ratio
                     for stage delay errors (design review F4's floor) and for the taps' DC offsets
  ring_model_ratio_open, ring_model_ratio_blocked  model/ring.py's sigma ratio for the drawn ring with
                     the error sizes of MODEL below, without and with the DC block
and the curve, the walk, the code swept, ring swing, and CPU.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck as D  # noqa: E402  (deck runner, stimulus and crossing helpers)
sys.path.insert(0, str(D.ROOT))
from model.ring import floor_ratio, offset_ratio, sigma_ratio  # noqa: E402

T, LSB, T0 = D.T, D.LSB, D.T0
CURVE_CODES = [24, 120]           # about every lock at tt, ss and ff with mismatch lies between them
TSTEP = os.environ.get("PI_TSTEP", "10p")   # design only: the transients' largest step
CK_START = 0.2e-9                 # the pads' clock starts here, from the crossing level (pad_clock)
PAD_EDGE = 130e-12                # the pad clock's edges (the channel's)
STEP_STOP = 4.5e-9                # one curve or walk transient: the half-period from the first line-input
                                  # rise after the clamp opens (any phase of l0 leaves its stage-3 rise inside),
                                  # `late` in the last ns
CLAMP_END = 2.5e-9                # vctl switch opens here (every transient)
WALK_MAX = 13                     # walk steps at most after the first (a walk that finds no pair fails):
                                  # 16 transients with the curve's two, as the four and twelve before
SECANT_MAX = 3                    # secant steps at most
GALLOP = 2                        # the walk's first move after the secant steps, in codes; doubled each move
FIRST = 4                         # the sweep's first code, held through curve and walk: member 4's nodes
                                  # carry the mux's buses, and no driven ring node does (read there)
TAP_READ = D.CK_READ              # taps, ring and buffer inputs read in the sweep's first hold, one
                                  # period from here: tap_dcb settled within 0.1 mV
HOLD = 2 * T + LSB                # a code's hold: each code's ck rise a constant time after its change, mod T
LONG_HOLD = 3 * T + LSB           # a long code's hold: ck's rise a period after the read place and ckb's T/2
                                  # before that fall inside it, settled (a Schedule's `long` codes; its
                                  # `late` ones are read at that later rise)
READ_MIN = 1.4e-9                 # a read rise more than READ_AT - READ_MIN before its place fails the bench,
                                  # as does one after the next change: room for the placing's miss (-17..+46
                                  # ps over three seeds at tt: its walk transient reads ck before the taps
                                  # settle), INL, and a fault's steps of 8 LSB (pair_pi, pair_select_bits)
CHANGE_MIN = TAP_READ + 1.5e-9    # the first code change no earlier (17.5 ns, where it was with 3 ns holds)
READ_AT = 1.9e-9                  # an odd code's read ck rise after its change: at ss codes 29 and 61 read
                                  # 0.36 and 0.41 ps early at 1.8 ns (a design run of commit f394b89), within
                                  # 0.06 at 1.95 (design run /work/runs/pi/new_pi_ss), against the 6T + LSB
                                  # run /work/runs/pi/exp_long_ss; 0.115 ns before the next change
LONG = tuple(range(0, 64, 2)) + (9, 27, 45, 63)   # held LONG_HOLD: even codes, read a period later (a
                                  # change into an even code settles later: at ss its rise 1.95 ns after
                                  # the change is 0.46 ps early on average, 0.72 at most, within 0.17 of
                                  # settled a period later: design run /work/runs/pi/exp_long_ss), and odd
                                  # codes 9, 27, 45, 63 (members 1, 3, 5, 7 of the ring's eight-node
                                  # repeat) for their ckb and the check on READ_AT
RING_PAIRS = 32                   # n(i) - n(i+32), i = 0..31


class Schedule:
    """A sweep's timing: code FIRST until the first change, then code FIRST + j from change j (j = 1..63),
    each code held HOLD and read `read_at` after its change; the codes of `long` held LONG_HOLD, which
    gives ck's rise a period after that and ckb's rise T/2 before it (the spacing read), the codes of
    `late` (some of `long`) read at that later rise; the first change no earlier than `change_min`,
    placed by the control section (placing) so that each read falls where it is placed."""

    def __init__(self, read_at, long, late, change_min):
        self.read_at, self.long, self.late, self.change_min = read_at, frozenset(long), frozenset(late), change_min
        assert self.late <= self.long

    def read_delay(self, code):
        """Where a code's read ck rise comes after its change."""
        return self.read_at + (T if code in self.late else 0.0)

    def offsets(self):
        """Change j (j = 1..63) and the last hold's end (j = 64) after the first change; index 0 unused."""
        out = [np.nan, 0.0]
        for j in range(1, 64):
            out.append(out[-1] + (LONG_HOLD if (FIRST + j) % 64 in self.long else HOLD))
        return out

    def stop(self):
        """The sweep transient's end: the last hold's end with the first change at its latest."""
        return self.change_min + T + self.offsets()[64] + 0.1e-9


SCHEDULE = Schedule(READ_AT, LONG, range(0, 64, 2), CHANGE_MIN)


def select_sources(vdd, sched=SCHEDULE, prefix="s"):
    """The PI code's six select bits (sources vPREFIX0..5 on nodes PREFIX0..5): PWL, code FIRST + j from
    change j, the changes from sched.change_min until the control section moves them all by the first
    change's place (placing). Returns the sources' text and each source's points and shift mask."""
    codes = [(FIRST + j) % 64 for j in range(64)]
    offsets = sched.offsets()
    text, vectors = "", {}
    for b in range(6):
        points, shift = [(0.0, ((codes[0] >> b) & 1) * vdd)], [0]
        for j in range(1, 64):
            old, new = (codes[j - 1] >> b) & 1, (codes[j] >> b) & 1
            if old != new:
                t = sched.change_min + offsets[j]
                points += [(t, old * vdd), (t + 20e-12, new * vdd)]
                shift += [1, 1]
        vectors[b] = (points, shift)
        text += f"v{prefix}{b} {prefix}{b} 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})\n"
    return text, vectors


def placing(vectors, sched=SCHEDULE, prefix="s"):
    """Control lines before the sweep: the first change c1 from the last walk transient's ck rise (ckl[0])
    so that code FIRST + 1's rise comes sched.read_delay after it, no earlier than sched.change_min; then
    every select source's change times moved from change_min to c1."""
    cm = sched.change_min
    out = [f"let c1 = ckl[0] + {LSB:.6g} - {sched.read_delay((FIRST + 1) % 64):.6g}",
           f"let c1 = c1 + {T:.6g} * ceil(({cm:.6g} - c1) / {T:.6g})",
           "echo first_change_s = $&c1"]
    for b, (points, shift) in vectors.items():
        flat = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        mask = " ".join(f"{m} 0" for m in shift)
        out += [f"compose pw{b} values {flat}", f"compose pm{b} values {mask}",
                f"let pw{b} = pw{b} + pm{b} * (c1 - {cm:.6g})", f"alter @v{prefix}{b}[pwl] = pw{b}"]
    return out


def pad_clock(vdd, stop):
    """The forwarded clock at the pads, ideal, PAD_EDGE edges, from the crossing level (deck.py's
    clock_from_rest): both pads at vdd/2 until CK_START, the first rise crossing at CK_START + 65 ps."""
    return [D.clock_from_rest("ckp", "ckpad_p", vdd, stop, PAD_EDGE, CK_START).strip(),
            D.clock_from_rest("ckn", "ckpad_n", vdd, stop, PAD_EDGE, CK_START, invert=True).strip()]


def body(vdd, extra=(), probes="", sweep_stop=None, curve_codes=CURVE_CODES, gallop=GALLOP,
         tap_at=TAP_READ, before_sweep=(), ck_probe=False, mux=None):
    """The deck's circuit and control section. Hooks for a bench that runs this clock path with more
    beside it (benches/latency.py, benches/pair_pi.py) and for this bench's own sweep: `extra`, more
    circuit lines placed before the control section; `probes`, more vectors on the sweep's wrdata line,
    after this bench's own; `sweep_stop`, the sweep's end (default SCHEDULE's); `curve_codes` and
    `gallop`, the curve's codes and the walk's first move after its secant steps; `tap_at`, where
    tap_read reads; `before_sweep`, control lines run after the sweep's code is set, before its
    transient (placing); `ck_probe`, each curve and walk transient keeps its last ck rise (ck at vdd/2)
    in ckl[0]; `mux`, the lines from the ring nodes and the code s0..s5 to ck and ckb in place of this
    bench's pi_mux and cml2cmos."""
    sweep_stop = SCHEDULE.stop() if sweep_stop is None else sweep_stop
    nodes = " ".join(f"n{i}" for i in range(64))
    lines = [
        "* generated by benches/pi.py: the clock path from the forwarded-clock pads to ck, one instance",
        *pad_clock(vdd, max(sweep_stop, STEP_STOP)),
        f"xline ckpad_p ckpad_n b0 b1 b2 b3 b4 b5 b6 {nodes} late vdd 0 lane_line",
        *(mux or [f"xmux {nodes} s0 s1 s2 s3 s4 s5 mp mn vdd 0 pi_mux", "xc2c mp mn ck ckb vdd 0 cml2cmos"]),
        "cck ck 0 40f   $ two slicer clocks, a demux clock tree and the divider (architecture, cml2cmos)",
        "cckb ckb 0 40f",
        "cpdl late 0 5f  $ the synchroniser's input",
        "* DAC code: DC sources set by the control section",
    ]
    lines += [f"vb{b} b{b} 0 dc 0" for b in range(7)]
    lines += list(extra)
    lines += [
        "* vctl start-up switch (bench only): 50 ohm to the DAC's own operating-point voltage, open after CLAMP_END",
        "vclamp vcl 0 dc 1",
        f"vclon clon 0 pwl(0 0 1p {vdd} {CLAMP_END:.4g} {vdd} {CLAMP_END + 20e-12:.4g} 0)",
        "sclamp xline.vctl vcl clon 0 swclamp",
        f".model swclamp sw vt={vdd / 2:.4g} vh=0.1 ron=50 roff=1e12",
        ".control",
        "* every vector the control section keeps lives in the const plot, made before the first analysis",
        "* and written by index, so that later analyses (each a plot of its own) still see it",
        "* the supply is vsup here: the name vdd is the supply node's vector in every transient plot",
        f"let vsup = {vdd}",
        f"let half = {T / 2}",
        f"compose cc values {' '.join(str(c) for c in curve_codes)}",
        f"let cd = vector({len(curve_codes)})",
        f"let lvc = vector({len(curve_codes)})",
        f"let hpw = vector({WALK_MAX + 1})",
        f"let lvw = vector({WALK_MAX + 1})",
        f"let cww = vector({WALK_MAX + 1})",
        "let st = vector(26)",
        "* st: the walk's state (see there)",
        "let cx = vector(2)   $ two elements: a one-element vector is a scalar and takes no index",
    ]
    if ck_probe:
        lines.append("let ckl = vector(2)")

    def set_code(expr):
        out = [f"let cx[0] = floor({expr} + 0.5)"]   # control arithmetic drifts below whole numbers
        for b in range(7):
            out.append(f"let bv = (floor(cx[0] / {2 ** b}) - 2 * floor(cx[0] / {2 ** (b + 1)})) * vsup")
            out.append(f"alter vb{b} dc = $&bv")
        out += ["op", "let vq = v(xline.vctl)", "alter vclamp dc = $&vq"]
        return out

    def step(expr, half_into, late_into):
        """One transient at the code `expr`: its half-period delay and late level into const vectors."""
        out = set_code(expr) + [f"tran {TSTEP} {STEP_STOP:.4g}",
                                "let l0 = v(xline.l0p)-v(xline.l0n)",
                                "let t3 = v(xline.t3p)-v(xline.t3n)",
                                f"meas tran ta when l0=0 rise=1 td={CLAMP_END:.4g}",
                                "meas tran tb when t3=0 rise=1 td=ta",
                                f"meas tran lv avg v(late) from={STEP_STOP - 1e-9:.4g} to={STEP_STOP:.4g}",
                                f"let {half_into} = tb - ta",
                                f"let {late_into} = lv"]
        if ck_probe:
            out += ["let vckh = v(ck) - vsup / 2", "meas tran ckr when vckh=0 rise=last", "let ckl[0] = ckr"]
        return out

    # The walk's state st: 0 first secant code (the preset), 1 next code, 3 finished (1 pair found, 2 no
    # pair: code 0 read late or code 127 early), 4 k, 5 half-period at k, 6 at k+1, 8 highest early code
    # (-1 none yet), 9 lowest late code (128 none yet), 10 and 11 their half-periods, 14 phase (0 secant,
    # 1 gallop, 2 halving), 15 gallop move (0 before the first), 16 secant steps taken, 17 and 18 the
    # code and half-period read before the last, 19 and 20 the last, 21 gallop direction, 22 the last
    # reading (1 late), 23 candidate code, 24 and 25 the lowest and highest code not yet bracketed out.
    # Comparisons are gt/lt: in a control line `>` is an output redirection.
    def reading(code, hp, lv):
        """Control lines: a code's reading into the bracket and the last two points."""
        return [f"if {lv} gt vsup / 2",
                "  let st[22] = 1",
                f"  if {code} lt st[9]", f"    let st[9] = {code}", f"    let st[11] = {hp}", "  end",
                "else",
                "  let st[22] = 0",
                f"  if {code} gt st[8]", f"    let st[8] = {code}", f"    let st[10] = {hp}", "  end",
                "end",
                "let st[17] = st[19]", "let st[18] = st[20]", f"let st[19] = {code}", f"let st[20] = {hp}"]

    decide = [   # the next code st[1], or the end of the walk
        "if st[9] lt 0.5",
        "  let st[3] = 2",
        "end",
        "if st[8] gt 126.5",
        "  let st[3] = 2",
        "end",
        "if st[3] lt 0.5",
        "  if st[9] - st[8] lt 1.5",
        "    let st[4] = st[8]", "    let st[5] = st[10]", "    let st[6] = st[11]", "    let st[3] = 1",
        "  end",
        "end",
        "if st[3] lt 0.5",
        "  let st[24] = st[8] + 1",
        "  let st[25] = st[9] - 1",
        "  if st[14] lt 0.5",
        "    let st[14] = 1",
        f"    if st[16] lt {SECANT_MAX - 0.5}",
        "      if abs(st[20] - st[18]) gt 1e-15",
        "        let st[23] = floor(st[19] + (half - st[20]) * (st[19] - st[17]) / (st[20] - st[18]) + 0.5)",
        "        if st[23] gt st[24] - 0.5",
        "          if st[23] lt st[25] + 0.5",
        "            let st[14] = 0", "            let st[1] = st[23]", "            let st[16] = st[16] + 1",
        "            if st[16] lt 1.5", "              let st[0] = st[23]", "            end",
        "          end",
        "        end",
        "      end",
        "    end",
        "  end",
        "  if abs(st[14] - 1) lt 0.5",
        "    if st[15] lt 0.5",
        "      let st[21] = 1",
        "      if st[22] gt 0.5", "        let st[21] = -1", "      end",
        "      if st[8] lt -0.5", "        let st[21] = -1", "      end",
        "      if st[9] gt 127.5", "        let st[21] = 1", "      end",
        f"      let st[15] = {gallop}",
        "    else",
        "      if st[21] * (2 * st[22] - 1) gt 0",
        "        let st[14] = 2",
        "      else",
        "        let st[15] = 2 * st[15]",
        "      end",
        "    end",
        "  end",
        "  if abs(st[14] - 1) lt 0.5",
        "    let st[23] = st[8] + st[15]",
        "    if st[21] lt 0", "      let st[23] = st[9] - st[15]", "    end",
        "    if st[23] lt st[24]", "      let st[23] = st[24]", "    end",
        "    if st[23] gt st[25]", "      let st[23] = st[25]", "    end",
        "    let st[1] = st[23]",
        "  end",
        "  if abs(st[14] - 2) lt 0.5",
        "    let st[1] = floor((st[8] + st[9]) / 2)",
        "  end",
        "end",
    ]

    # 1. curve: its codes' readings open the bracket and give the first secant step
    lines += ["let st[0] = -1", "let st[3] = 0", "let st[4] = -1", "let st[8] = -1", "let st[9] = 128", "let st[14] = 0",
              "let st[15] = 0", "let st[16] = 0"]
    for j, code in enumerate(curve_codes):
        lines += step(f"cc[{j}]", f"cd[{j}]", f"lvc[{j}]") + [
            f"let ev = cd[{j}]", f"echo curve_code{code}_half_s = $&ev",
            f"let ev = lvc[{j}]", f"echo curve_code{code}_late_v = $&ev"] + reading(f"cc[{j}]", f"cd[{j}]", f"lvc[{j}]")
    lines += decide + ["let ev = st[0]", "echo preset_code = $&ev"]
    # 2. walk: unrolled steps. The phase detector's reading is static at a code, so any order of visits
    # ends on the same adjacent pair (k early, k+1 late) that the DLL's +-1 tracking dithers on.
    for s in range(WALK_MAX + 1):
        body_s = step("st[1]", f"hpw[{s}]", f"lvw[{s}]") + [
            f"let cww[{s}] = st[1]",
            f"let ev = cww[{s}]", f"echo track_step{s}_code = $&ev",
            f"let ev = hpw[{s}]", f"echo track_step{s}_half_s = $&ev",
            f"let ev = lvw[{s}]", f"echo track_step{s}_late_v = $&ev",
        ] + reading(f"cww[{s}]", f"hpw[{s}]", f"lvw[{s}]") + decide
        lines += ["if st[3] lt 0.5"] + ["  " + x for x in body_s] + ["end"]
    lines += ["let ev = st[3]", "echo track_done = $&ev", "let ev = st[4]", "echo lock_code = $&ev"]
    # 3. sweep at the code of the dither pair whose half-period is further from T/2
    lines += ["if abs(st[3] - 1) lt 0.5",
              "  let cx[0] = st[4]",
              "  let cx[1] = st[5]",
              "  if abs(st[6] - half) gt abs(st[5] - half)", "    let cx[0] = st[4] + 1", "    let cx[1] = st[6]", "  end",
              "  let ev = cx[1]", "  echo sweep_half_s = $&ev",
              "  let sc = cx[0]"] + ["  " + x for x in set_code("sc")] + ["  " + x for x in before_sweep] + [
              f"  tran {TSTEP} {sweep_stop:.4g}",
              "  wrdata sweep.dat v(xline.l0p)-v(xline.l0n) v(ck) v(ckb) v(late)" + (" " + probes if probes else ""),
              "  let ev = cx[0]", "  echo sweep_code = $&ev"] + ["  " + x for x in tap_read(tap_at)] + [
              "end",
              "rusage all", ".endc"]
    return "\n".join(lines)


def tap_read(at=TAP_READ):
    """Control lines after the sweep's transient: in one period from `at` (TAP_READ), the line input's rises
    before it, each tap's and ring pair's rising and falling zero crossings, the ring pairs' swings, and
    the differential DC (mean over the period) at the taps and at the ring buffers' inputs g0..g3 (after
    the DC block), each echoed as rd_NAME. A DC is the difference of the running integral at the
    period's ends over T: `meas avg` ends its window on the next time point, which put mV of a 0.4 V
    swing into it."""
    win = f"from={at:.6g} to={at + T:.6g}"
    out = ["let l0 = v(xline.l0p)-v(xline.l0n)"]
    for r in (1, 2):
        out.append(f"meas tran rd_ref{r} when l0=0 rise={r} td={at - 1.2e-9:.6g}")
    for k in range(4):
        out += [f"let tk{k} = v(xline.t{k}p)-v(xline.t{k}n)", f"let gk{k} = v(xline.g{k}p)-v(xline.g{k}n)",
                f"meas tran rd_tr{k} when tk{k}=0 rise=1 td={at:.6g}",
                f"meas tran rd_tf{k} when tk{k}=0 fall=1 td={at:.6g}",
                f"let itk{k} = integ(tk{k})", f"let igk{k} = integ(gk{k})"]
        for name, vec in ((f"tdc{k}", f"itk{k}"), (f"gdc{k}", f"igk{k}")):
            out += [f"meas tran ia_{name} find {vec} at={at:.6g}",
                    f"meas tran ib_{name} find {vec} at={at + T:.6g}",
                    f"let rd_{name} = (ib_{name} - ia_{name}) / {T:.6g}"]
    for i in range(RING_PAIRS):
        out += [f"let rg{i} = v(n{i})-v(n{i + 32})",
                f"meas tran rd_rr{i} when rg{i}=0 rise=1 td={at:.6g}",
                f"meas tran rd_rf{i} when rg{i}=0 fall=1 td={at:.6g}",
                f"meas tran rd_sw{i} pp rg{i} {win}"]
    names = ["rd_ref1", "rd_ref2"] + [f"rd_{q}{k}" for k in range(4) for q in ("tr", "tf", "tdc", "gdc")]
    names += [f"rd_{q}{i}" for i in range(RING_PAIRS) for q in ("rr", "rf", "sw")]
    for n in names:
        out.append(f"echo {n} = $&{n}")
    return out


def spacing_error(ck, ckb):
    """ckb's rise against ck's, less T/2 (s), for one read pair of rises or paired arrays: (ckb - ck) mod T
    less T/2, so a ckb rise T/2 after ck's and one T/2 before it give the same figure. Rises further than
    T apart, or not finite, are not a pair: ValueError."""
    ck, ckb = np.atleast_1d(np.asarray(ck, dtype=float)), np.atleast_1d(np.asarray(ckb, dtype=float))
    if ck.shape != ckb.shape or not (np.all(np.isfinite(ck)) and np.all(np.isfinite(ckb))):
        raise ValueError("ck and ckb rises: one finite ckb rise for each ck rise")
    if np.any(np.abs(ckb - ck) > T):
        raise ValueError("a ckb rise more than a period from its ck rise")
    return (ckb - ck) % T - T / 2


def read_sweep(t, ck, ckb, vdd, c1, bench, sched=SCHEDULE):
    """The sweep's reads from its record (time t, ck, ckb) with the first change at c1. For each j, code
    FIRST + j's read ck rise: the one rise from READ_MIN (READ_MIN + T at a late code) after change j to
    its place plus HOLD - read_at (at j = 0 the one rise in the period before the first change). At the
    long codes whose read comes after D.CK_READ (tap_dcb settled): ck's rises read_at and a period
    after it, and ckb's rise T/2 before the later one, each the nearest to its place, within T/4, after
    READ_MIN and before the next change. Returns the read ck rises (64), the read delays after their
    changes (63) and {j: (ck's earlier rise, its later rise, ckb's rise)}. A read that is not there
    fails the bench."""
    ck_r, ckb_r = D.crossings(t, ck, vdd / 2, +1), D.crossings(t, ckb, vdd / 2, +1)
    change = [0.0] + [c1 + x for x in sched.offsets()[1:]]
    read, delay, pairs = [], [], {}

    def nearest(times, want, j, name):
        near = times[np.argmin(np.abs(times - want))]
        if abs(near - want) > T / 4 or not change[j] + READ_MIN < near <= change[j + 1]:
            raise D.SimulationFailed(f"{bench}: no {name} rise near {want * 1e9:.3f} ns at code {(FIRST + j) % 64}")
        return near

    for j in range(64):
        code = (FIRST + j) % 64
        if j == 0:
            lo, hi = change[1] - T, change[1]
        else:
            at = change[j] + sched.read_delay(code)
            lo, hi = at - (sched.read_at - READ_MIN), at + (HOLD - sched.read_at)
        edges = ck_r[(ck_r > lo) & (ck_r <= hi)]
        if len(edges) != 1:
            raise D.SimulationFailed(f"{bench}: {len(edges)} ck rises read for code {code} in "
                                     f"{lo * 1e9:.3f}..{hi * 1e9:.3f} ns (one expected)")
        read.append(edges[0])
        if not j:
            continue
        delay.append(edges[0] - change[j])
        if code in sched.long and edges[0] >= D.CK_READ:
            early, late = ((nearest(ck_r, edges[0] - T, j, "ck"), edges[0]) if code in sched.late else
                           (edges[0], nearest(ck_r, edges[0] + T, j, "ck")))
            pairs[j] = (early, late, nearest(ckb_r, late - T / 2, j, "ckb"))
    return np.array(read), np.array(delay), pairs


def spacing_figures(pairs):
    """ck_spacing_ps (largest |error|), ck_spacing_mean_ps (signed mean) and each code's error (ps), from
    read_sweep's {j: (ck's earlier rise, its later rise, ckb's rise)}: ckb against the later ck rise."""
    js = sorted(pairs)
    err = spacing_error([pairs[j][1] for j in js], [pairs[j][2] for j in js]) * 1e12
    return float(np.max(np.abs(err))), float(np.mean(err)), {(FIRST + j) % 64: e for j, e in zip(js, err)}


def input_swing(t, v, c1, name, sched=SCHEDULE):
    """Prints NAME_vpp_min and NAME_vpp_max: the least and largest peak-to-peak of the differential v
    (cml2cmos's input) over the sweep's codes, one period each, the period that ends at the code's read
    place (code FIRST: the period before the first change at c1). Returns the 64 swings by code."""
    change = [0.0] + [c1 + x for x in sched.offsets()[1:]]
    swing = [0.0] * 64
    for j in range(64):
        code = (FIRST + j) % 64
        end = change[1] if j == 0 else change[j] + sched.read_delay(code)
        inside = (t >= end - T) & (t <= end)
        if np.count_nonzero(inside) < 10:
            raise D.SimulationFailed(f"{name}: no record of the input swing at code {code}")
        swing[code] = float(np.ptp(v[inside]))
    print(f"{name}_vpp_min = {min(swing):.4f}")
    print(f"{name}_vpp_max = {max(swing):.4f}")
    return swing


def echoed(log):
    """The control section's `echo name = value` lines, as floats."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                pass
    return found


def phase_after(ref, t):
    """Phase (0..T) of each time in t after the last reference rise before it."""
    out = []
    for x in t:
        before = ref[ref <= x]
        out.append((x - before[-1]) % T if len(before) else np.nan)
    return np.array(out)


def circle_steps(phases, period, n):
    """Unwrapped phases against code and the n steps of the circle (the last one n-1 -> 0 wraps)."""
    u = np.array(phases, dtype=float)
    for c in range(1, n):
        d = (u[c] - u[c - 1] + period / 2) % period - period / 2
        u[c] = u[c - 1] + d
    steps = np.append(np.diff(u), u[0] + period - u[-1])
    return u, steps


def linearity(phases):
    """dnl, best-fit inl, end-point inl (LSB), monotonic, from the 64 ck phases."""
    u, steps = circle_steps(phases, T, 64)
    dnl = np.max(np.abs(steps - LSB)) / LSB
    ideal = np.arange(64) * LSB
    resid = u - ideal
    inl = np.max(np.abs(resid - resid.mean())) / LSB
    line = u[0] + (u[-1] - u[0]) / 63 * np.arange(64)
    inl_ep = np.max(np.abs(u - line)) / LSB
    return dnl, inl, inl_ep, int(np.all(steps > 0)), steps


def msq_error(phases, spacing):
    """Mean square (s^2) of the phase errors against k*spacing, their common offset removed (mod T)."""
    err = (np.asarray(phases) - np.arange(len(phases)) * spacing + T / 2) % T - T / 2
    err = err - np.angle(np.mean(np.exp(2j * np.pi * err / T))) * T / (2 * np.pi)
    err = (err + T / 2) % T - T / 2
    return float(np.mean(err ** 2))


RING_R = 102.0                    # ring unit at tt (pi_ring: W=5.73 L=0.51, heads and body)
POLY_F = 1.5e-15                  # a node's share of the units' poly capacitance (kit model, pi_ring)
MUX_OFF_F = 1.2e-15               # the mux's off level-1 pass gate on every node (b_mux)


# model/ring.py's error sizes for the drawn line and buffers (sigma_ratio's arguments), fitted to the
# 30-seed means at tt: the taps' delay and offset parts (26.8 and 26.9 ps^2) and the ring's (13.2 and
# 2.8 ps^2) with ideal DC blocks (design run ideal30), and the ring's 38.0 ps^2 without (CI run of
# commit 7a22531); growth from the line's tap duty sigmas 4.9 / 8.0 / 10.8 / 15.9 ps
MODEL = dict(stage_ps=9.26, offset_ps=2.34, growth=1.3, buffer_ps=2.46, buffer_delay_ps=5.52, dc_gain=0.8)


def ring_node_wiring(netlist):
    """Mean wiring capacitance (F) on the ring nodes n0..n63 inside pi_ring's subcircuit of the netlist
    signoff gives (the extraction once the ring is drawn, the schematic's estimate before)."""
    total, inside = np.zeros(64), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "pi_ring"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "c" and len(words) >= 4:
            value = float(words[3].lower().replace("f", "e-15").replace("p", "e-12").rstrip("e-"))
            for node in words[1:3]:
                if node.startswith("n") and node[1:].isdigit() and int(node[1:]) < 64:
                    total[int(node[1:])] += value
    return float(total.mean())


def walk_report(got, bench, where):
    """Prints the curve and the walk from the log's echoes; fails the bench when the walk found no pair."""
    for code in CURVE_CODES:
        if f"curve_code{code}_half_s" not in got:
            raise D.SimulationFailed(f"{bench}: no half-period at curve code {code} in {where}")
        print(f"curve_code{code}_half_ps = {got[f'curve_code{code}_half_s'] * 1e12:.2f}")
        print(f"# curve code {code}: late {got[f'curve_code{code}_late_v']:.3f} V")
    if got.get("track_done") != 1 or "sweep_code" not in got:
        raise D.SimulationFailed(f"{bench}: the DLL walk found no pair within {WALK_MAX + 1} steps or read "
                                 f"past a rail (track_done = {got.get('track_done')}, preset {got.get('preset_code')})")
    steps = [s for s in range(WALK_MAX + 1) if f"track_step{s}_code" in got]
    for s in steps:
        print(f"# track step {s}: code {got[f'track_step{s}_code']:.0f}, half-period "
              f"{got[f'track_step{s}_half_s'] * 1e12:.2f} ps, late {got[f'track_step{s}_late_v']:.3f} V")
    print(f"preset_code = {got['preset_code']:.0f}")
    print(f"track_steps = {len(steps)}")
    print(f"walk_transients = {len(CURVE_CODES) + len(steps)}")
    print(f"lock_code_early = {int(got['lock_code'])}")
    print(f"dac_code = {int(got['sweep_code'])}")
    return steps


def sweep_report(t, l0, ck, ckb, vdd, c1, bench, sched=SCHEDULE):
    """Reads the sweep (read_sweep), prints DNL, INL, monotonicity, steps, ck against ckb spacing, the
    settling and the read delays; returns the ck phases by code (s) and the change times."""
    ref = D.crossings(t, l0, 0, +1)
    read, delay, pairs = read_sweep(t, ck, ckb, vdd, c1, bench, sched)
    p = phase_after(ref, read)
    phases = [0.0] * 64
    for j in range(64):
        phases[(FIRST + j) % 64] = p[j]
    dnl, inl, inl_ep, mono, steps_s = linearity(phases)
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_ep_lsb = {inl_ep:.4f}")
    print(f"monotonic = {mono}")
    print(f"step_min_lsb = {steps_s.min() / LSB:.4f}")
    print(f"step_max_lsb = {steps_s.max() / LSB:.4f}")
    worst, mean, each = spacing_figures(pairs)
    print("# ck spacing (ps) by code: " + ", ".join(f"{code} {e:+.2f}" for code, e in each.items()))
    print(f"ck_spacing_ps = {worst:.2f}")
    print(f"ck_spacing_mean_ps = {mean:.2f}")
    print(f"ck_spacing_codes = {len(each)}")
    for name, parity in (("settle_ps", 1), ("even_move_ps", 0)):
        js = [j for j in sorted(pairs) if (FIRST + j) % 2 == parity]
        if js:
            a, b = phase_after(ref, [pairs[j][0] for j in js]), phase_after(ref, [pairs[j][1] for j in js])
            print(f"{name} = {np.max(np.abs((a - b + T / 2) % T - T / 2)) * 1e12:.3f}")
    print(f"read_delay_min_ns = {min(delay) * 1e9:.3f}")
    print(f"read_delay_max_ns = {max(delay) * 1e9:.3f}")
    return phases, [0.0] + [c1 + x for x in sched.offsets()[1:]]


def main():
    run = D.Run()
    wiring = ring_node_wiring(os.environ["SIGNOFF_NETLIST"])
    c_node = wiring + POLY_F + MUX_OFF_F
    floor, kappa = floor_ratio(RING_R, c_node, 1 / T)
    print(f"ring_node_wiring_ff = {wiring * 1e15:.3f}")
    print(f"ring_floor_ratio = {floor:.4f}")       # model/ring.py: ideal buffers, these sizes (F4)
    print(f"ring_floor_kappa_seg = {kappa:.4f}")
    print(f"ring_offset_ratio = {offset_ratio(RING_R, c_node, 1 / T):.4f}")   # the taps' DC offsets alone (R5)
    for name, blocked in (("open", False), ("blocked", True)):
        print(f"ring_model_ratio_{name} = {sigma_ratio(RING_R, c_node, 1 / T, **MODEL, blocked=blocked):.4f}")
    vdd = run.vdd
    sources, vectors = select_sources(vdd)
    simulated = (len(CURVE_CODES) + WALK_MAX + 1) * STEP_STOP + SCHEDULE.stop()   # at most
    where = run.deck("pi", sources, {"tstop": simulated}, body=body(vdd, before_sweep=placing(vectors), ck_probe=True,
                                                                probes="v(mp)-v(mn)"), transients=None)
    got = echoed((where / "pi.log").read_text(errors="replace"))
    walk_report(got, "pi", where / "pi.log")
    print(f"lock_half_period_ps = {got['sweep_half_s'] * 1e12:.2f}")
    print(f"lock_half_error_ps = {(got['sweep_half_s'] - T / 2) * 1e12:.2f}")
    c1 = got.get("first_change_s")
    if c1 is None:
        raise D.SimulationFailed(f"pi: no first change time in {where / 'pi.log'}")
    print(f"first_change_ns = {c1 * 1e9:.3f}")

    # taps, ring and buffer inputs at the sweep's code, in the sweep's first hold (PI code FIRST), one
    # period from TAP_READ (tap_read)
    names = ["rd_ref1", "rd_ref2"] + [f"rd_{q}{k}" for k in range(4) for q in ("tr", "tf", "tdc", "gdc")]
    names += [f"rd_{q}{i}" for i in range(RING_PAIRS) for q in ("rr", "rf", "sw")]
    missing = [n for n in names if n not in got]
    if missing:
        raise D.SimulationFailed(f"pi: {len(missing)} tap, ring or buffer-input reads missing ({missing[0]} ...) "
                                 f"in {where / 'pi.log'}")
    ref = np.array([got["rd_ref1"], got["rd_ref2"]])
    at_read = lambda key: phase_after(ref, [got[key]])[0]     # noqa: E731
    tap = [at_read(f"rd_tr{k}") for k in range(4)] + [at_read(f"rd_tf{k}") for k in range(4)]
    node = [at_read(f"rd_rr{i}") for i in range(RING_PAIRS)] + [at_read(f"rd_rf{i}") for i in range(RING_PAIRS)]
    driven = [node[(8 * k + 8) % 64] for k in range(8)]         # n8 n16 .. n56 n0: t0p t1p t2p t3p t0n .. t3n
    # the DLL's residual under mismatch: the rising edges' span of the line, t0p to t3p (three stages of
    # the four between t0p and t0n) times 4/3, less T/2
    span = ((tap[3] - tap[0]) % T) * 4 / 3 - T / 2
    print(f"lock_span_error_ps = {span * 1e12:.2f}")
    duty = [((tap[k + 4] - tap[k]) % T - T / 2) for k in range(4)]     # tk's falling against rising crossing
    print(f"tap_duty_error_max_ps = {max(abs(x) for x in duty) * 1e12:.2f}")
    print(f"tap_msq_ps2 = {msq_error(tap, T / 8) * 1e24:.4f}")
    print(f"ring_msq_ps2 = {msq_error(driven, T / 8) * 1e24:.4f}")
    rdnl = linearity(node)[0]
    print(f"ring_node_dnl_lsb = {rdnl:.4f}")
    swing = [got[f"rd_sw{i}"] for i in range(RING_PAIRS)]
    print(f"ring_swing_min_vpp = {min(swing):.4f}")
    print(f"ring_swing_max_vpp = {max(swing):.4f}")
    # differential DC over a period: at the taps (their offsets), and left at the buffers' inputs
    print(f"tap_dc_max_mv = {max(abs(got[f'rd_tdc{k}']) for k in range(4)) * 1e3:.3f}")
    print(f"buffer_input_dc_max_mv = {max(abs(got[f'rd_gdc{k}']) for k in range(4)) * 1e3:.3f}")
    print(f"read_after_clock_start_ns = {(TAP_READ - CK_START) * 1e9:.2f}")

    # the sweep
    t, (l0, ck, ckb, _, c2c_in) = D.columns(where / "sweep.dat", 5)
    phases, _ = sweep_report(t, l0, ck, ckb, vdd, c1, "pi")
    input_swing(t, c2c_in, c1, "c2c_input")
    np.savetxt(run.folder / "pi_phases.csv", np.column_stack([np.arange(64), np.array(phases) * 1e12]),
               fmt="%.4f", delimiter=",", header="code,ck_phase_ps", comments="")
    return D.finish(run)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except D.SimulationFailed as failure:
        sys.stderr.write(f"pi.py: {failure}\n")
        sys.exit(1)
