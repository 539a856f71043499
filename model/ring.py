"""The resistor ring's phase averaging: how much of the delay line's tap phase error reaches the ring.

Design review F4 (the sigma-ratio floor) and R5 (the taps' offsets), and the resistor-ring reference,
sections II and IV. The ring is N equal resistors r in a closed loop, each node with capacitance C to
ground; the four isolation buffers are ideal transconductors (infinite output resistance, the
cross-coupled pair cancelling the common-mode load resistors differentially), buffer k driving node
8k+8 with the tap t_k and node 8k+40 with its complement. At the clock's angular frequency w the node
voltages are

    V = Y^-1 I,   Y = (1/r) L + j w C 1,   I_m = exp(j theta_m) at the eight driven nodes m,

with L the ring's Laplacian (2 on the diagonal, -1 to both neighbours).

Delay errors. A small tap phase error e_k moves node i's phase by the imaginary part of (dV_i / V_i),
linear in e. The delay line's stage errors d_s (s = 1..4, independent, equal sigma) reach the taps as
the DLL leaves them: the lock holds the sum of the four at T/2, so each is d_s - mean(d), tap k's error
is the cumulative sum of those up to stage k+1, and the complement tap t_k+4 shares tap k's error.
floor_ratio is the rms error at the eight driven nodes over the rms error at the eight taps, their
common offsets removed:

    ratio = sqrt( E[ msq(ring errors) ] / E[ msq(tap errors) ] ),

computed exactly from the linear maps and the errors' covariance (no sampling).

Offsets. A delay stage's input offset reaches its tap as a differential DC offset D_k: the tap,
A sin(w t - theta_k) + D_k, rises x_k = D_k / (A w) early and falls x_k late (a duty error of 2 x_k);
it is no phase shift of the 1 GHz component. The buffer turns D_k into a DC current pattern, +D_k / A
into node 8k+8 and -D_k / A into node 8k+40 (in units of its 1 GHz current), which the ring, resistive
at DC, spreads through Z_dc = r L^+ (the loads' conductance is cancelled differentially). The driven
pair of buffer k then rises early by its differential DC over its differential 1 GHz slope:

    x_ring = M x,   M[k, j] = (Z_dc[8k+8, j+] - Z_dc[8k+40, j+]) / |V_8k+8 - V_8k+40|,

j+ buffer j's pattern. offset_ratio is the tap-to-ring ratio for offsets alone (independent, equal
sigma). A DC block at the buffers' inputs keeps D_k out of the ring; the buffers' own input offsets
then enter it alone, through the same M.

sigma_ratio sums the parts as the pi bench reads them: stage delay errors, the taps' offsets (stage s's
offset reaches tap k >= s amplified by `growth` a stage, the delay cells' DC gain at lock), and the
buffers' own offsets and delays, with or without the DC block.
"""

import numpy as np

N = 64                 # ring nodes
TAPS = 8               # driven nodes, one every N / TAPS
STAGES = 4             # delay-line stages; taps t0..t3 after stages 1..4, t4..t7 their complements


def _driven():
    """Driven node of tap m (t0p t1p t2p t3p t0n t1n t2n t3n): n8 n16 n24 n32 n40 n48 n56 n0."""
    return [(N // TAPS * (m + 1)) % N for m in range(TAPS)]


def _laplacian():
    return 2 * np.eye(N) - np.roll(np.eye(N), 1, axis=1) - np.roll(np.eye(N), -1, axis=1)


def node_voltages(r, c, freq, tap_phases):
    """Complex node voltages of the ring driven by unit currents at the given tap phases (rad)."""
    w = 2 * np.pi * freq
    y = _laplacian() / r + 1j * w * c * np.eye(N)
    cur = np.zeros(N, complex)
    for m, node in enumerate(_driven()):
        cur[node] = np.exp(1j * tap_phases[m])
    return np.linalg.solve(y, cur)


def _gain(r, c, freq):
    """Driven-node phase errors against tap phase errors: the linear map, one column a tap."""
    ideal = 2 * np.pi * np.arange(TAPS) / TAPS
    v0 = node_voltages(r, c, freq, ideal)
    driven = _driven()
    eps = 1e-6
    gain = np.zeros((TAPS, TAPS))
    for m in range(TAPS):
        bumped = ideal.copy()
        bumped[m] += eps
        dv = node_voltages(r, c, freq, bumped) - v0
        gain[:, m] = np.imag(dv[driven] / v0[driven]) / eps
    return gain


def offset_map(r, c, freq):
    """M: the driven pairs' early rise (x_ring) against the taps' offsets in time units (x), 4 x 4."""
    driven = _driven()
    v0 = node_voltages(r, c, freq, 2 * np.pi * np.arange(TAPS) / TAPS)
    zdc = r * np.linalg.pinv(_laplacian())
    m = np.zeros((STAGES, STAGES))
    for k in range(STAGES):
        p, q = driven[k], driven[k + STAGES]
        for j in range(STAGES):
            pattern = np.zeros(N)
            pattern[driven[j]], pattern[driven[j + STAGES]] = 1.0, -1.0
            vdc = zdc @ pattern
            m[k, j] = (vdc[p] - vdc[q]) / abs(v0[p] - v0[q])
    return m


def _as_taps(x):
    """Rise and fall errors at the eight taps (t0p..t3p rises, t0n..t3n falls) from offsets x (4 x n):
    a positive offset rises early and falls late."""
    return np.vstack([-x, x])


def _centred(err):
    return (np.eye(TAPS) - np.full((TAPS, TAPS), 1.0 / TAPS)) @ err


def _ratio(gain, taps):
    """sqrt(E msq(ring) / E msq(taps)) for tap errors taps @ x, x iid unit: common offsets removed."""
    tap_err, ring_err = _centred(taps), _centred(gain @ taps)
    return float(np.sqrt(np.trace(ring_err @ ring_err.T) / np.trace(tap_err @ tap_err.T)))


def _stage_taps():
    """Tap errors from the four stage delay errors under lock: taps = S d, d iid (unit sigma)."""
    stage = np.eye(STAGES) - np.full((STAGES, STAGES), 1.0 / STAGES)   # d_s - mean(d)
    cumulative = np.tril(np.ones((STAGES, STAGES)))                       # tap k: stages 1..k+1
    return np.vstack([cumulative @ stage, cumulative @ stage])            # t4..t7 share t0..t3


def floor_ratio(r, c, freq):
    """The ring's sigma-ratio floor for ring unit r (ohm) and node capacitance c (F) at freq (Hz):
    stage delay errors only, ideal buffers.

    Returns (ratio, kappa_seg), kappa_seg = w * (N/TAPS) r * (N/TAPS) c, the segment's phase
    constant of design review F3."""
    ratio = _ratio(_gain(r, c, freq), _stage_taps())
    kappa = 2 * np.pi * freq * (N / TAPS * r) * (N / TAPS * c)
    return float(ratio), float(kappa)


def offset_ratio(r, c, freq, dc_gain=1.0):
    """The tap-to-ring ratio for the taps' DC offsets alone (independent, equal sigma), no DC block."""
    x = np.eye(STAGES)
    tap_err, ring_err = _centred(_as_taps(x)), _centred(_as_taps(dc_gain * offset_map(r, c, freq) @ x))
    return float(np.sqrt(np.trace(ring_err @ ring_err.T) / np.trace(tap_err @ tap_err.T)))


def _line(growth):
    """Stage s's offset at tap k >= s: growth^(k-s)."""
    return np.array([[growth ** (k - s) if k >= s else 0.0 for s in range(STAGES)] for k in range(STAGES)])


def tap_msq(stage_ps, offset_ps, growth):
    """E msq of the eight tap errors (ps^2), common offset removed, as the bench reads them."""
    taps = np.hstack([stage_ps * _stage_taps(), _as_taps(offset_ps * _line(growth))])
    err = _centred(taps)
    return float(np.trace(err @ err.T) / TAPS)


def sigma_ratio(r, c, freq, stage_ps, offset_ps, growth, buffer_ps, buffer_delay_ps, dc_gain, blocked):
    """The bench's ratio sqrt(E msq(ring) / E msq(taps)) for the drawn sizes.

    stage_ps   sigma of a stage's delay error (ps)
    offset_ps  sigma of the early rise x a stage's own input offset gives its tap (ps; half the tap's
               duty error sigma at t0)
    growth     a tap offset's gain through each later stage (the delay cells' DC gain at lock)
    buffer_ps  sigma of a buffer's own input offset as an early rise at its input (ps)
    buffer_delay_ps  sigma of a buffer's own delay, shared by its two outputs (ps)
    dc_gain    the buffer's DC transconductance over its 1 GHz one, for an offset against the swing
               (1 for a linear transconductor, 0.5 for a fully switching one: a duty shift x gives a
               DC current pi x / T of the fundamental's amplitude, against w x)
    blocked    True with the DC block: the taps' offsets stay out of the ring"""
    gain, m = _gain(r, c, freq), offset_map(r, c, freq)
    line = _line(growth)
    d_taps = stage_ps * _stage_taps()                      # 8 x 4, columns iid unit
    o_taps = _as_taps(offset_ps * line)                    # 8 x 4
    taps = np.hstack([d_taps, o_taps, np.zeros((TAPS, STAGES))])
    ring_d = gain @ d_taps
    ring_o = np.zeros_like(o_taps) if blocked else _as_taps(dc_gain * m @ (offset_ps * line))
    ring_b = _as_taps(dc_gain * m @ (buffer_ps * np.eye(STAGES)))
    ring_bd = gain @ np.vstack([np.eye(STAGES), np.eye(STAGES)]) * buffer_delay_ps
    ring = np.hstack([ring_d, ring_o, ring_b, ring_bd])
    taps = np.hstack([taps, np.zeros((TAPS, STAGES))])
    tap_err, ring_err = _centred(taps), _centred(ring)
    return float(np.sqrt(np.trace(ring_err @ ring_err.T) / np.trace(tap_err @ tap_err.T)))
