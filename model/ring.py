"""The resistor ring's phase averaging: how much of the delay line's tap phase error reaches the ring.

Design review F4 (the sigma-ratio floor) and the resistor-ring reference, sections II and IV. The ring
is N equal resistors r in a closed loop, each node with capacitance C to ground; the four isolation
buffers are ideal current sources (infinite output resistance, the cross-coupled pair cancelling the
common-mode load resistors differentially), buffer k driving node 8k+8 with the tap t_k and node
8k+40 with its complement. At the clock's angular frequency w the node voltages are

    V = Y^-1 I,   Y = (1/r) L + j w C 1,   I_m = exp(j theta_m) at the eight driven nodes m,

with L the ring's Laplacian (2 on the diagonal, -1 to both neighbours). A small tap phase error e_k
moves node i's phase by the imaginary part of (dV_i / V_i), linear in e. The delay line's stage
errors d_s (s = 1..4, independent, equal sigma) reach the taps as the DLL leaves them: the lock holds
the sum of the four at T/2, so each is d_s - mean(d), tap k's error is the cumulative sum of those up
to stage k+1, and the complement tap t_k+4 shares tap k's error (the same stage; the spatial mode the
reference's averaging passes). The floor is the ratio of the rms phase error at the eight driven nodes
to the rms error at the eight taps, their common offsets removed, with nothing but the stage errors:
any buffer mismatch adds to it (the review's plan: buffer phase mismatch <= 0.25 of a stage's sigma
keeps the ratio near 0.57 against the goal's 0.6).

    ratio = sqrt( E[ msq(ring errors) ] / E[ msq(tap errors) ] ),

computed exactly from the linear map and the stage errors' covariance (no sampling).

A stage's input offset moves its rising and falling crossings the opposite way: its duty error
reaches tap k and its complement t_k+4 with opposite signs. That pattern (e_k+4 = -e_k) holds the
ring's first spatial harmonic, the rotation it exists to pass, so the ring averages it far less:
duty_ratio is the same ratio for independent duty errors of equal sigma at the four taps
(0.79 for the drawn ring with ideal buffers, against the shared-error floor of 0.53).
"""

import numpy as np

N = 64                 # ring nodes
TAPS = 8               # driven nodes, one every N / TAPS
STAGES = 4             # delay-line stages; taps t0..t3 after stages 1..4, t4..t7 their complements


def _driven():
    """Driven node of tap m (t0p t1p t2p t3p t0n t1n t2n t3n): n8 n16 n24 n32 n40 n48 n56 n0."""
    return [(N // TAPS * (m + 1)) % N for m in range(TAPS)]


def node_voltages(r, c, freq, tap_phases):
    """Complex node voltages of the ring driven by unit currents at the given tap phases (rad)."""
    w = 2 * np.pi * freq
    lap = 2 * np.eye(N) - np.roll(np.eye(N), 1, axis=1) - np.roll(np.eye(N), -1, axis=1)
    y = lap / r + 1j * w * c * np.eye(N)
    cur = np.zeros(N, complex)
    for m, node in enumerate(_driven()):
        cur[node] = np.exp(1j * tap_phases[m])
    return np.linalg.solve(y, cur)


def _remove_common(err):
    """Errors less their mean (the common offset) along the last axis."""
    return err - err.mean(axis=-1, keepdims=True)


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


def _ratio(gain, taps):
    """sqrt(E msq(ring) / E msq(taps)) for tap errors taps @ x, x iid unit: common offsets removed."""
    centre = np.eye(TAPS) - np.full((TAPS, TAPS), 1.0 / TAPS)
    tap_err, ring_err = centre @ taps, centre @ gain @ taps
    return float(np.sqrt(np.trace(ring_err @ ring_err.T) / np.trace(tap_err @ tap_err.T)))


def duty_ratio(r, c, freq):
    """The same ratio for duty errors: tap k's error e_k, its complement's -e_k, e iid."""
    half = np.eye(TAPS // 2)
    return _ratio(_gain(r, c, freq), np.vstack([half, -half]))


def floor_ratio(r, c, freq):
    """The ring's sigma-ratio floor for ring unit r (ohm) and node capacitance c (F) at freq (Hz).

    Returns (ratio, kappa_seg), kappa_seg = w * (N/TAPS) r * (N/TAPS) c, the segment's phase
    constant of design review F3."""
    # tap errors from the four stage errors under lock: taps = S d, d ~ iid (unit sigma)
    stage = np.eye(STAGES) - np.full((STAGES, STAGES), 1.0 / STAGES)   # d_s - mean(d)
    cumulative = np.tril(np.ones((STAGES, STAGES)))                       # tap k: stages 1..k+1
    taps = np.vstack([cumulative @ stage, cumulative @ stage])            # t4..t7 share t0..t3
    ratio = _ratio(_gain(r, c, freq), taps)
    kappa = 2 * np.pi * freq * (N / TAPS * r) * (N / TAPS * c)
    return float(ratio), float(kappa)
