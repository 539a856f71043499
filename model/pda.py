"""Peak-distortion analysis: pulse and crosstalk responses at the slicer input to the worst-case eye.

The lane is taken as linear about its all-zero level v0. With unipolar bits b_k, a_j in {0, 1},
the slicer input at a time tau after the victim's main bit is launched is

    v(tau) = v0 + sum_k b_k h(tau + k UI) + sum_j a_j x(tau + d + j UI)

where h is the victim's single-bit response and x the aggressor's, each less v0 and each measured
from its own launch at the far end; d = (victim launch) - (aggressor launch) - delta puts the
aggressor's bits on its own grid, delta being an extra skew of that grid. The aggressor is a
neighbouring lane on the same forwarded clock: its bits share the victim's bit grid, so delta spans
only the small range the caller gives, never a whole UI.

Cursors at tau: the main cursor h_0 = h(tau), the ISI cursors h_k = h(tau + k UI) for k != 0, the
crosstalk cursors x_j = x(tau + d + j UI). The worst-case levels (peak distortion) are

    low1(tau)  = v0 + h_0 + sum_{k!=0} min(0, h_k) + min over delta of sum_j min(0, x_j)
    high0(tau) = v0 +       sum_{k!=0} max(0, h_k) + max over delta of sum_j max(0, x_j)

low1 is the lowest a received 1 can be, high0 the highest a received 0 can be, over every pattern
of victim and aggressor bits. The eye is open at tau against a threshold band [th_lo, th_hi]
(vref alone, or vref less and plus a voltage budget) where

    g(tau) = min(low1(tau) - th_hi, th_lo - high0(tau)) > 0.

Its horizontal edges are the two zeros of g around the most open point; the width is their
distance. At th_lo = th_hi = vref this is the interval in which no trace of any pattern is at
vref, so when every trace crosses vref once per transition it equals one UI less the spread of
all crossing times at vref: the lane's eye width (one UI less the crossing spread of its PRBS7
record) measures the same thing over the patterns the record holds, and is no smaller than the
model's in a linear lane.

The lane is not linear where both lines switch together, and its clocked slicers move din's
crossings: those edges are moved in afterwards by measured shifts (joint.py). The zeros of
f1 = low1 - th_hi are rising crossings on the left and falling ones on the right, those of
f0 = th_lo - high0 the other way round, so at each skew delta

    left  = max(z1_left + late_rise,  z0_left + late_fall)
    right = min(z1_right - early_fall, z0_right - early_rise)

and an eye over a range of skews is the one open at all of them: max of the lefts, min of the rights.
"""

import numpy as np

UI = 500e-12          # one bit at 2 Gb/s (specification)
STEP = 0.5e-12        # phase grid of the eye; edges are interpolated between grid points
SETTLED = 0.01        # a record must start and end within 1 % of its peak off the all-zero level


class Response:
    """A single-bit response at the slicer input, less the all-zero level, from its launch time.

    t_start and dt give the uniform time base of the samples v (volts); v0 is the all-zero level,
    a number or a waveform on the same time base (taken off sample by sample); launch is the far-end
    time at which the bit starts. h(tau) is the response tau after launch, linear between samples
    and zero outside the record (the record must start before the bit arrives and end after it has
    died away: checked)."""

    def __init__(self, t_start, dt, v, v0, launch, name):
        v, v0 = np.asarray(v, dtype=float), np.asarray(v0, dtype=float)
        if v0.ndim and v0.shape != v.shape:
            raise ValueError(f"{name}: the all-zero record and the response differ in length")
        self.v = v - v0
        if self.v.ndim != 1 or len(self.v) < 4 or not np.all(np.isfinite(self.v)) or dt <= 0:
            raise ValueError(f"{name}: the response needs at least 4 finite samples and dt > 0")
        self.t = t_start + dt * np.arange(len(self.v)) - launch      # time from launch
        self.name = name
        peak = np.max(np.abs(self.v))
        if peak == 0:
            raise ValueError(f"{name}: the response is zero everywhere")
        for where, value in (("starts", self.v[0]), ("ends", self.v[-1])):
            if abs(value) > SETTLED * peak:
                raise ValueError(f"{name}: the record {where} at {value * 1e3:.1f} mV off the all-zero "
                                 f"level ({abs(value) / peak:.1%} of its peak): record too short")

    def __call__(self, tau):
        return np.interp(tau, self.t, self.v, left=0.0, right=0.0)

    def cursor_range(self, taus):
        """All integers k for which tau + k UI falls in the record for some tau of taus."""
        lo = int(np.floor((self.t[0] - np.max(taus)) / UI)) - 1
        hi = int(np.ceil((self.t[-1] - np.min(taus)) / UI)) + 1
        return np.arange(lo, hi + 1)

    def cursors(self, taus, shift=0.0):
        """Matrix of h(tau + shift + k UI): a row a tau, a column a k of cursor_range."""
        ks = self.cursor_range(np.asarray(taus) + shift)
        return ks, self(np.asarray(taus)[:, None] + shift + ks[None, :] * UI)


class Eye:
    """Worst-case levels on a grid of tau (s after the victim's launch, +-1.5 UI about the main
    cursor's peak), at each of the aggressor's extra skews delta, and the phase of that grid on the
    far-end bit grid: phase(tau) = (victim launch + tau - grid_t0) mod UI. The responses are already
    less the all-zero level; the levels sit on v0, that level as one number. shift(delta) gives the
    edges' joint-edge and slicer shifts at that skew (joint.EdgeShift), or None for none."""

    def __init__(self, victim, aggressor, v0, d, skews, grid_t0, launch, shift=None):
        self.grid_t0, self.launch, self.skews = grid_t0, launch, np.asarray(skews, dtype=float)
        peak = victim.t[np.argmax(victim.v)]
        self.taus = np.arange(peak - 1.5 * UI, peak + 1.5 * UI + STEP / 2, STEP)
        ks, h = victim.cursors(self.taus)
        main = ks == 0
        self.main = h[:, main][:, 0]
        isi = h[:, ~main]
        self.isi_down = np.minimum(isi, 0).sum(axis=1)
        self.isi_up = np.maximum(isi, 0).sum(axis=1)
        # crosstalk at each extra skew delta (d already holds the launches)
        self.xt_downs = np.zeros((len(self.skews), len(self.taus)))
        self.xt_ups = np.zeros_like(self.xt_downs)
        if aggressor is not None:
            for i, delta in enumerate(self.skews):
                _, x = aggressor.cursors(self.taus, d - delta)
                self.xt_downs[i] = np.minimum(x, 0).sum(axis=1)
                self.xt_ups[i] = np.maximum(x, 0).sum(axis=1)
        self.shifts = [shift(delta) if shift else None for delta in self.skews]
        # the envelope over the skews: the levels any skew of the range can give
        self.xt_down, self.xt_up = self.xt_downs.min(axis=0), self.xt_ups.max(axis=0)
        self.low1 = v0 + self.main + self.isi_down + self.xt_down
        self.high0 = v0 + self.isi_up + self.xt_up
        self.v0 = v0

    def phase(self, tau):
        return (self.launch + tau - self.grid_t0) % UI

    def tau_at(self, phase, near):
        """The tau within half a UI of `near` whose phase is `phase`."""
        return near + (phase - self.phase(near) + UI / 2) % UI - UI / 2

    def levels(self, tau):
        """(low1, high0) at tau over the skews, linear between grid points."""
        return np.interp(tau, self.taus, self.low1), np.interp(tau, self.taus, self.high0)

    def _zero(self, f, i, way):
        """The zero of f next to grid point i (f > 0 there) in direction way (-1 left, +1 right)."""
        while 0 < i < len(f) - 1 and f[i + way] > 0:
            i += way
        if i in (0, len(f) - 1):
            raise ValueError("eye open to the end of the +-1.5 UI scan: the responses are not a data eye")
        a, b = (i + way, i) if way < 0 else (i, i + way)
        return self.taus[a] + STEP * f[a] / (f[a] - f[b])

    def opening(self, th_lo, th_hi):
        """Horizontal eye against the band [th_lo, th_hi]: (left tau, right tau, width s), open at
        every skew of the range (the intersection of the skews' eyes).

        At each skew the linear edges are the zeros of f1 = low1 - th_hi and f0 = th_lo - high0 around
        the largest value of g = min(f1, f0); the edge shifts then move them in: the left edge is
        max(f1's + late rise, f0's + late fall), the right edge min(f1's - early fall, f0's - early
        rise). A closed eye (g <= 0 at some skew, or edges that cross) has width 0 and both edges at
        the least closed point."""
        left, right, worst = -np.inf, np.inf, None
        for i, shift in enumerate(self.shifts):
            f1 = self.v0 + self.main + self.isi_down + self.xt_downs[i] - th_hi
            f0 = th_lo - (self.v0 + self.isi_up + self.xt_ups[i])
            g = np.minimum(f1, f0)
            best = int(np.argmax(g))
            if worst is None or g[best] < worst[0]:
                worst = (g[best], self.taus[best])
            if g[best] <= 0:
                return self.taus[best], self.taus[best], 0.0
            shift = shift or (0.0, 0.0, 0.0, 0.0)
            late_rise, early_rise, late_fall, early_fall = shift
            left = max(left, self._zero(f1, best, -1) + late_rise, self._zero(f0, best, -1) + late_fall)
            right = min(right, self._zero(f1, best, +1) - early_fall, self._zero(f0, best, +1) - early_rise)
        if right <= left:
            return worst[1], worst[1], 0.0
        return left, right, right - left

    def height(self):
        """Largest vertical opening low1 - high0 over tau, and the tau where it is."""
        k = int(np.argmax(self.low1 - self.high0))
        return self.low1[k] - self.high0[k], self.taus[k]


def worst_case_eye(victim, aggressor, v0, victim_launch, aggressor_launch, extra_skew, grid_t0, shift=None,
                   skews=None):
    """The peak-distortion eye of victim and aggressor responses (Response or None for no aggressor),
    on the all-zero level v0 (volts).

    extra_skew = (lo, hi): the aggressor's bit grid may sit later than its launch says by any delta
    in [lo, hi] (seconds); the eye is the one open at every delta, sampled every STEP or at the
    skews given (each within the range). shift(delta): the edges' shifts at that skew (Eye)."""
    lo, hi = extra_skew
    if hi < lo or hi - lo >= UI:
        raise ValueError("aggressor extra skew must be a range [lo, hi] shorter than one UI "
                         "(the aggressor shares the victim's bit grid)")
    if skews is None:
        skews = np.unique(np.append(np.arange(lo, hi, STEP), hi))
    elif not len(skews) or min(skews) < lo - STEP or max(skews) > hi + STEP:
        raise ValueError("the skews of an eye must lie in its extra skew range")
    return Eye(victim, aggressor, v0, victim_launch - aggressor_launch, skews, grid_t0, victim_launch, shift)
