# Channel-noise factor from a drain-current noise spectrum

import numpy as np
import pytest

from lodsah.noise_factor import BOLTZMANN, NoiseFactorError, channel_factor


def test_factor_of_a_known_spectrum():
    print("noise_factor: a flat 4kT 2.1 gm spectrum at 300 K reads 2.1")
    gm, kelvin = 2e-3, 300.0
    spectrum = np.full(91, 4 * BOLTZMANN * kelvin * 2.1 * gm)
    assert channel_factor(spectrum, gm, kelvin) == pytest.approx(2.1, rel=1e-9)
    assert channel_factor(spectrum, 2 * gm, kelvin) == pytest.approx(1.05, rel=1e-9)
    assert channel_factor(spectrum, gm, 2 * kelvin) == pytest.approx(1.05, rel=1e-9)


def test_factor_averages_over_the_band():
    gm, kelvin = 1e-3, 398.15
    unit = 4 * BOLTZMANN * kelvin * gm
    assert channel_factor([unit, 3 * unit], gm, kelvin) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("spectrum", [[], [1e-22], [1e-22, float("nan")], [1e-22, 0.0], [1e-22, -1e-22]])
def test_garbled_spectrum_fails(spectrum):
    with pytest.raises(NoiseFactorError):
        channel_factor(spectrum, 1e-3, 300.0)


def test_zero_gm_fails():
    with pytest.raises(NoiseFactorError):
        channel_factor([1e-22, 1e-22], 0.0, 300.0)
