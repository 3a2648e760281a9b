"""Jitter estimate tests"""

import numpy as np
import pytest

from sukvane import jitter


def test_sweep_must_cover_the_band():
    print("a noise sweep short of the band must fail")
    with pytest.raises(jitter.JitterError):
        jitter.log_interp(np.array([1e4, 5e7]), np.array([1e5, 1e9]), np.array([1.0, 1.0]))


def test_interpolation_follows_power_laws_and_zero():
    print("interpolating on log axes")
    sweep = np.array([1e3, 1e4, 1e5])
    value = jitter.log_interp(np.array([3e3, 3e4]), sweep, np.array([1e-20, 1e-22, 0.0]))
    assert value[0] == pytest.approx(1e-20 * (3e3 / 1e3) ** -2, rel=1e-9)
    assert value[1] < 1e-100
