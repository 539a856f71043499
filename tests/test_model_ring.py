"""model/ring.py: the ring's phase averaging against the resistor-ring reference and design review F4, R5."""

import numpy as np

from model.ring import N, floor_ratio, node_voltages, offset_map, offset_ratio, sigma_ratio, tap_msq

R, C, F = 102.0, 9.6e-15, 1e9          # the drawn ring at tt: unit, node capacitance, clock


def test_ideal_taps_interpolate_with_the_known_ripple():
    """Eight ideal 45-degree taps: the steps average one LSB, repeat every segment of eight, and
    ripple by the interpolation of two sines 45 degrees apart (under 0.2 LSB at small kappa)."""
    v = node_voltages(100.0, 5e-15, 1e9, 2 * np.pi * np.arange(8) / 8)
    phase = np.unwrap(np.angle(v))
    steps = np.diff(np.append(phase, phase[0] + 2 * np.pi)) / (2 * np.pi / N)
    assert abs(steps.mean() - 1) < 1e-9
    assert np.allclose(steps, np.roll(steps, 8), atol=1e-9)
    assert np.max(np.abs(steps - 1)) < 0.2


def test_floor_near_the_review():
    """Design review F4: the shared-error floor is about 0.53-0.55 for small kappa."""
    ratio, kappa = floor_ratio(100.0, 1e-18, 1e9)
    assert 0.52 < ratio < 0.56
    assert kappa < 1e-3


def test_one_offset_sees_two_half_rings():
    """One buffer's DC pattern (+1 into n8, -1 into n40) meets two paths of 32 units in parallel:
    16 r between its own pair, so M[0, 0] is 16 r over the pair's 1 GHz differential amplitude."""
    v = node_voltages(R, C, F, 2 * np.pi * np.arange(8) / 8)
    assert abs(offset_map(R, C, F)[0, 0] - 16 * R / abs(v[8] - v[40])) < 1e-9


def test_offsets_pass_the_ring():
    """Design review R5: the taps' DC offsets pass the ring at about 0.85, far above the delay floor;
    a fully switching buffer (half the DC transconductance) passes half as much."""
    assert 0.80 < offset_ratio(R, C, F) < 0.90
    assert abs(offset_ratio(R, C, F, dc_gain=0.5) - offset_ratio(R, C, F) / 2) < 1e-9
    assert offset_ratio(R, C, F) > floor_ratio(R, C, F)[0] + 0.25


def test_block_keeps_offsets_out():
    """With the DC block and ideal buffers the ring carries only the delay errors: the ratio falls
    below the delay floor when the taps also carry offsets, and the buffers' own offsets and delays
    add back."""
    sizes = dict(stage_ps=2.0, offset_ps=2.5, growth=1.17, buffer_ps=0.0, buffer_delay_ps=0.0, dc_gain=1.0)
    open_ = sigma_ratio(R, C, F, **sizes, blocked=False)
    blocked = sigma_ratio(R, C, F, **sizes, blocked=True)
    floor = floor_ratio(R, C, F)[0]
    assert blocked < floor < open_
    expected = floor * np.sqrt(tap_msq(2.0, 0.0, 1.17) / tap_msq(2.0, 2.5, 1.17))
    assert abs(blocked - expected) < 1e-9
    assert sigma_ratio(R, C, F, **dict(sizes, buffer_ps=1.5), blocked=True) > blocked
    assert sigma_ratio(R, C, F, **dict(sizes, buffer_delay_ps=1.5), blocked=True) > blocked
