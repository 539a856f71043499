"""The clock path as the model sees it: the DLL's delay against DAC code, the sampling clock's phase
against PI code.

DLL (architecture, "Clocking and the interpolator"). The line's half-period delay D(c) is measured
at a few DAC codes; between them it is the straight line through its neighbours (the curve must be
measured at codes 0 and 127: no extrapolation). The phase detector compares the line's input with
its inverted output, so in steady state at code c it reads

    late(c) = 1  if  D(c) > T/2 + pd_offset,   else 0,

pd_offset being the detector's static offset (the delay error at which it flips). The lock code is
the code whose D is nearest T/2 as the detector sees it, T/2 + pd_offset: the DLL settles on the
codes either side of the detector's flip, and this code is one of them. The DAC step there is
D(c+1) - D(c) (D(c) - D(c-1) at the top code). Walk-up acquisition from code 0 finds the lock only
if late(0) = 0 and some code reads late (F8, F12); the residual half-period error against T/2 is
then at most |pd_offset| plus one step.

Interpolator. ck's rising edge (at the slicer, vdd/2) is measured at a few PI codes as a phase on
the far-end bit grid, (t - grid_t0) mod T; ckb's likewise. Across codes the phase is unwrapped and
extended periodically (code c + 64 is code c one period later), and codes between the measured ones
take the straight line between their neighbours. The measured INL is the largest deviation of the
measured phases from a line of slope LSB = T/64 through their mean; the duty error is, a measured
code each, ckb's edge less ck's less T/2 (wrapped), its largest magnitude.
"""

import numpy as np

T = 1000e-12          # forwarded clock period, 1 GHz (specification)
LSB = T / 64          # interpolator step
DAC_CODES = 128       # 7-bit bias DAC
PI_CODES = 64         # 64 interpolator codes


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x) + period / 2) % period - period / 2


class DelayLine:
    """Half-period delay against DAC code, from measured (code, delay) points."""

    def __init__(self, codes, delays, pd_offset, shift=0.0):
        codes, delays = np.asarray(codes, dtype=float), np.asarray(delays, dtype=float)
        order = np.argsort(codes)
        codes, delays = codes[order], delays[order]
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != DAC_CODES - 1:
            raise ValueError("line delay must be measured at DAC codes 0 and 127 and between")
        if not np.all(np.isfinite(delays)) or len(np.unique(codes)) != len(codes):
            raise ValueError("line delay: a measured delay is missing (nan) or a code repeats")
        self.measured_codes, self.measured_delays = codes, delays
        self.pd_offset = pd_offset
        # every code's delay; `shift` is a lane's delay offset against the measured line
        self.delay = np.interp(np.arange(DAC_CODES), codes, delays) + shift

    def monotonic(self):
        return bool(np.all(np.diff(self.measured_delays) > 0))

    def late(self):
        """The phase detector's steady output at every code (1 = half-period delay above T/2)."""
        return (self.delay > T / 2 + self.pd_offset).astype(int)

    def lock_code(self):
        """The code whose delay is nearest T/2 as the detector sees it (T/2 + pd_offset)."""
        return int(np.argmin(np.abs(self.delay - T / 2 - self.pd_offset)))

    def step_at(self, code):
        if code < DAC_CODES - 1:
            return self.delay[code + 1] - self.delay[code]
        return self.delay[code] - self.delay[code - 1]

    def lock_found(self):
        """1 if walk-up from code 0 meets a sign change of the detector: late(0) = 0, some code late."""
        late = self.late()
        return int(late[0] == 0 and late.any())

    def residual(self):
        """Largest half-period error once locked: detector offset plus one DAC step at the lock."""
        return abs(self.pd_offset) + abs(self.step_at(self.lock_code()))

    def mean_step(self):
        return (self.delay[-1] - self.delay[0]) / (DAC_CODES - 1)


class PhaseCurve:
    """Rising-edge phase of a clock against PI code, from measured (code, phase mod T) points."""

    def __init__(self, codes, phases, name):
        codes, phases = np.asarray(codes, dtype=int), np.asarray(phases, dtype=float)
        order = np.argsort(codes)
        codes, phases = codes[order], phases[order] % T
        if len(codes) < 2 or codes[0] < 0 or codes[-1] >= PI_CODES or len(np.unique(codes)) != len(codes):
            raise ValueError(f"{name}: at least two distinct PI codes in 0..63 are needed")
        if not np.all(np.isfinite(phases)):
            raise ValueError(f"{name}: a measured phase is missing (nan)")
        unwrapped = np.unwrap(phases * 2 * np.pi / T) * T / (2 * np.pi)
        # one period later at code + 64: the step across the wrap must advance like the others
        closing = unwrapped[0] + T - unwrapped[-1]
        if not 0 < closing < T / 2:
            raise ValueError(f"{name}: the phases do not advance once around the period over 64 codes")
        self.codes, self.phases, self.name = codes, unwrapped, name
        self._codes = np.concatenate([codes - PI_CODES, codes, codes + PI_CODES])
        self._phases = np.concatenate([unwrapped - T, unwrapped, unwrapped + T])

    def __call__(self, code):
        """Unwrapped phase at code (any integer or array; code + 64 is one period later)."""
        return np.interp(code, self._codes, self._phases)

    def inl(self):
        """Largest deviation of the measured phases from a line of slope LSB through their mean."""
        dev = self.phases - self.codes * LSB
        return float(np.max(np.abs(dev - dev.mean())))


def duty_error(ck, ckb):
    """Largest |ckb edge - ck edge - T/2| over the codes measured on both clocks."""
    codes = np.intersect1d(ck.codes, ckb.codes)
    if len(codes) == 0:
        raise ValueError("ck and ckb were not measured at a common code")
    return float(np.max(np.abs(wrap(ckb(codes) - ck(codes) - T / 2, T))))
