"""model/ring.py: the ring's phase averaging against the resistor-ring reference and design review F4."""

import numpy as np

from model.ring import N, duty_ratio, floor_ratio, node_voltages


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


def test_duty_errors_pass_more():
    """Duty (antisymmetric) errors hold the ring's first spatial harmonic: averaged far less."""
    assert duty_ratio(100.0, 5e-15, 1e9) > floor_ratio(100.0, 5e-15, 1e9)[0] + 0.15
