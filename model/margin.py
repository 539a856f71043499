"""The sampling-phase margin, defined once for the model and the lane alike.

Architecture, "Link budget at 2 Gb/s": from the ck (ckb) edge at the slicer to the nearer edge of
the eye at vref, less the slicer's aperture, worst of the two slicers. Jitter and offset stay in
the budget, not in this comparison. Phases are on the far-end bit grid, folded into one UI: both
slicers see the same eye, ck taking the even bits and ckb the odd ones.

With the eye's left edge L and width W (its right edge L + W) and a clock edge at phase p, let
u = (p - L) mod UI. Inside the eye (u <= W) the edge is min(u, W - u) from the nearer eye edge;
outside it is min(u - W, UI - u) from the nearer eye edge, counted negative. The margin is

    M = min over ck, ckb of that distance  -  aperture.

The lane gives its eye as crossing times of din at vref (eye_from_crossings below, the same
crossing spread its eye width is read from); the model gives its peak-distortion eye's edges.
"""

import numpy as np

UI = 500e-12


def edge_distance(left, width, phase):
    """Signed distance (s) from a clock edge at `phase` to the nearer edge of the eye [left, left+width]."""
    u = (phase - left) % UI
    if u <= width:
        return min(u, width - u)
    return -min(u - width, UI - u)


def sampling_margin(left, width, ck_phase, ckb_phase, aperture):
    """The architecture's sampling-phase margin (s): worst slicer's edge distance less the aperture."""
    return min(edge_distance(left, width, ck_phase), edge_distance(left, width, ckb_phase)) - aperture


def eye_from_crossings(times, grid_t0):
    """Eye at vref from the crossing times (s) of the slicer input: (left edge phase, width), in s.

    The crossing phases (t - grid_t0) mod UI gather around their circular mean m with offsets o in
    [-UI/2, UI/2); the crossings fill [m + min o, m + max o], the eye is the rest of the UI: its left
    edge is m + max o and its width UI - (max o - min o), as the lane bench reads its eye width."""
    phases = (np.asarray(times, dtype=float) - grid_t0) % UI
    if len(phases) < 2:
        raise ValueError("fewer than two crossings: no eye can be read")
    angle = 2 * np.pi * phases / UI
    mean = np.angle(np.mean(np.exp(1j * angle))) * UI / (2 * np.pi)
    offset = (phases - mean + UI / 2) % UI - UI / 2
    return (mean + offset.max()) % UI, UI - (offset.max() - offset.min())
