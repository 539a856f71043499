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
    """Worst-case levels low1, high0 on a grid of tau (s after the victim's launch, +-1.5 UI about
    the main cursor's peak), and the phase of that grid on the far-end bit grid:
    phase(tau) = (victim launch + tau - grid_t0) mod UI. The responses are already less the
    all-zero level; low1 and high0 sit on v0, that level as one number."""

    def __init__(self, victim, aggressor, v0, d, skews, grid_t0, launch):
        self.grid_t0, self.launch = grid_t0, launch
        peak = victim.t[np.argmax(victim.v)]
        self.taus = np.arange(peak - 1.5 * UI, peak + 1.5 * UI + STEP / 2, STEP)
        ks, h = victim.cursors(self.taus)
        main = ks == 0
        self.main = h[:, main][:, 0]
        isi = h[:, ~main]
        self.isi_down = np.minimum(isi, 0).sum(axis=1)
        self.isi_up = np.maximum(isi, 0).sum(axis=1)
        # crosstalk, worst over the aggressor's extra skews delta (d already holds the launches)
        self.xt_down = np.zeros_like(self.taus)
        self.xt_up = np.zeros_like(self.taus)
        if aggressor is not None:
            for delta in skews:
                _, x = aggressor.cursors(self.taus, d - delta)
                self.xt_down = np.minimum(self.xt_down, np.minimum(x, 0).sum(axis=1))
                self.xt_up = np.maximum(self.xt_up, np.maximum(x, 0).sum(axis=1))
        self.low1 = v0 + self.main + self.isi_down + self.xt_down
        self.high0 = v0 + self.isi_up + self.xt_up

    def phase(self, tau):
        return (self.launch + tau - self.grid_t0) % UI

    def tau_at(self, phase, near):
        """The tau within half a UI of `near` whose phase is `phase`."""
        return near + (phase - self.phase(near) + UI / 2) % UI - UI / 2

    def levels(self, tau):
        """(low1, high0) at tau, linear between grid points."""
        return np.interp(tau, self.taus, self.low1), np.interp(tau, self.taus, self.high0)

    def opening(self, th_lo, th_hi):
        """Horizontal eye against the band [th_lo, th_hi]: (left tau, right tau, width s).

        The edges are the zeros of g around its largest value; a closed eye (g <= 0 everywhere)
        has width 0 and both edges at the least closed point."""
        g = np.minimum(self.low1 - th_hi, th_lo - self.high0)
        best = int(np.argmax(g))
        if g[best] <= 0:
            return self.taus[best], self.taus[best], 0.0
        left = best
        while left > 0 and g[left - 1] > 0:
            left -= 1
        right = best
        while right < len(g) - 1 and g[right + 1] > 0:
            right += 1
        if left == 0 or right == len(g) - 1:
            raise ValueError("eye open to the end of the +-1.5 UI scan: the responses are not a data eye")
        t_left = self.taus[left - 1] + STEP * g[left - 1] / (g[left - 1] - g[left])
        t_right = self.taus[right] + STEP * g[right] / (g[right] - g[right + 1])
        return t_left, t_right, t_right - t_left

    def height(self):
        """Largest vertical opening low1 - high0 over tau, and the tau where it is."""
        k = int(np.argmax(self.low1 - self.high0))
        return self.low1[k] - self.high0[k], self.taus[k]


def worst_case_eye(victim, aggressor, v0, victim_launch, aggressor_launch, extra_skew, grid_t0):
    """The peak-distortion eye of victim and aggressor responses (Response or None for no aggressor),
    on the all-zero level v0 (volts).

    extra_skew = (lo, hi): the aggressor's bit grid may sit later than its launch says by any delta
    in [lo, hi] (seconds); the worst over that range is taken, sampled every STEP."""
    lo, hi = extra_skew
    if hi < lo or hi - lo >= UI:
        raise ValueError("aggressor extra skew must be a range [lo, hi] shorter than one UI "
                         "(the aggressor shares the victim's bit grid)")
    skews = np.unique(np.append(np.arange(lo, hi, STEP), hi))
    return Eye(victim, aggressor, v0, victim_launch - aggressor_launch, skews, grid_t0, victim_launch)
