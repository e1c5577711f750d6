"""Phase margin of a known loop gain, as the MRGC loop bench reads it."""

import numpy as np
import pytest

from lodsah.mrgc_condition import BenchError
from lodsah.mrgc_loops import margin

FREQUENCY = np.logspace(2, 11, 2001)


def two_pole(gain, pole_1, pole_2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))


def expected(gain, pole_1, pole_2):
    """Crossing and margin of the same loop, solved on a fine grid."""
    fine = np.logspace(2, 11, 400001)
    loop = two_pole(gain, pole_1, pole_2, fine)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), fine[index]


def test_two_pole_margin_and_crossing():
    result = margin(FREQUENCY, two_pole(1e4, 1e3, 20e6), "two-pole loop")
    phase_margin, unity = expected(1e4, 1e3, 20e6)
    assert result["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    # 100 Hz lies a decade below the first pole, 0.04 dB under the DC gain
    assert result["loop_dc_gain_db"] == pytest.approx(80 - 0.043, abs=0.005)


def test_factor_of_two_moves_the_margin():
    # a current ratio read at half its size halves the loop gain; the margin must move
    full = margin(FREQUENCY, two_pole(1e4, 1e3, 20e6), "full")
    half = margin(FREQUENCY, two_pole(0.5e4, 1e3, 20e6), "half")
    assert half["phase_margin_deg"] - full["phase_margin_deg"] > 5
    assert half["unity_gain_mhz"] < 0.8 * full["unity_gain_mhz"]


def test_wrong_sign_is_refused():
    with pytest.raises(BenchError, match="positive feedback or a wrong sign"):
        margin(FREQUENCY, -two_pole(1e4, 1e3, 20e6), "inverted")


def test_pole_below_the_sweep_is_refused():
    # a dominant pole at 1 Hz puts -89 deg at the sweep's low end; the bench
    # refuses to read a margin there rather than guess the loop's sign
    with pytest.raises(BenchError, match="positive feedback or a wrong sign"):
        margin(FREQUENCY, two_pole(1e7, 1.0, 20e6), "low pole")


def test_no_crossing_is_refused():
    with pytest.raises(BenchError, match="still"):
        margin(FREQUENCY, two_pole(1e12, 1e3, 1e12), "never crosses")


def three_crossing_loop(phase_deg):
    """A loop that crosses unity at 100 kHz, then rises above it again near 10 MHz."""
    position = np.log10(FREQUENCY)
    magnitude_db = 60 - 20 * (position - 2) + 50 * np.exp(-((position - 7) / 0.4) ** 2)
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg(position)))


def crossing_margins(phase_deg):
    position = np.log10(FREQUENCY)
    magnitude_db = 20 * np.log10(np.abs(three_crossing_loop(phase_deg)))
    index = np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]
    return [180 + phase_deg(position[i]) for i in index]


@pytest.mark.parametrize("phase_deg, worst", [
    (lambda position: -10 - 20 * (position - 2), "last"),
    (lambda position: -10 - 140 * np.exp(-((position - 5) / 0.3) ** 2), "first"),
])
def test_worst_of_several_crossings_in_either_order(phase_deg, worst):
    margins = crossing_margins(phase_deg)
    assert len(margins) == 3
    assert (margins[-1] if worst == "last" else margins[0]) == pytest.approx(min(margins))
    result = margin(FREQUENCY, three_crossing_loop(phase_deg), "three crossings")
    assert result["phase_margin_deg"] == pytest.approx(min(margins), abs=0.5)
    assert max(margins) - min(margins) > 40
    if worst == "first":
        assert result["unity_gain_mhz"] == pytest.approx(0.1, rel=0.02)
    else:
        assert result["unity_gain_mhz"] > 10
