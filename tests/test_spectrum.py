# Coherent FFT metric tests

import math

import numpy as np
import pytest

from lodsah import spectrum

POINTS = 64
BIN = 31


def tone(signal_bin, level_db=0.0, phase=0.0, points=POINTS, amplitude=1.0):
    index = np.arange(points)
    return amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * signal_bin * index / points + phase)


def db_sum(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def test_hd3_at_minus_70_dbc():
    samples = tone(BIN) + tone(3 * BIN, -70, 0.3)
    figures = spectrum.measure(samples, BIN)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(-70.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["snr_db"] > 200


def test_single_figure_helpers_agree_with_measure():
    samples = tone(BIN) + tone(3 * BIN, -70, 0.3) + tone(10, -90)
    figures = spectrum.measure(samples, BIN)
    assert spectrum.sfdr_db(samples, BIN) == figures["sfdr_db"]
    assert spectrum.sndr_db(samples, BIN) == figures["sndr_db"]
    assert spectrum.snr_db(samples, BIN) == figures["snr_db"]
    assert spectrum.thd_db(samples, BIN) == figures["thd_db"]


def test_figures_do_not_depend_on_amplitude_or_dc():
    base = spectrum.measure(tone(BIN) + tone(3 * BIN, -70, 0.3), BIN)
    scaled = spectrum.measure(0.25 * (tone(BIN) + tone(3 * BIN, -70, 0.3)) + 0.4, BIN)
    assert scaled["sfdr_db"] == pytest.approx(base["sfdr_db"], abs=1e-6)
    assert scaled["thd_db"] == pytest.approx(base["thd_db"], abs=1e-6)


def test_spur_level_scales_exactly():
    # half the spur amplitude must add 6.02 dB
    full = spectrum.sfdr_db(tone(BIN) + tone(3 * BIN, -70), BIN)
    half = spectrum.sfdr_db(tone(BIN) + 0.5 * tone(3 * BIN, -70), BIN)
    assert half - full == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_aliased_harmonics_counted_in_thd_and_kept_out_of_snr():
    # HD2 of bin 31 folds to bin 2, HD3 to 29, HD9 to 23; bin 10 is HD10, beyond order 9
    assert spectrum.harmonic_bins(BIN, POINTS) == [2, 29, 4, 27, 6, 25, 8, 23]
    samples = tone(BIN) + tone(2, -75, 1.0) + tone(29, -80, 0.2) + tone(23, -85, 2.0) + tone(10, -90, 0.7)
    figures = spectrum.measure(samples, BIN)
    assert figures["sfdr_db"] == pytest.approx(75.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(db_sum(-75, -80, -85), abs=0.01)
    assert figures["snr_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-db_sum(-75, -80, -85, -90), abs=0.01)


def test_harmonic_order_limits_thd():
    samples = tone(BIN) + tone(2, -75) + tone(23, -80)
    assert spectrum.thd_db(samples, BIN, harmonics=9) == pytest.approx(db_sum(-75, -80), abs=0.01)
    assert spectrum.thd_db(samples, BIN, harmonics=2) == pytest.approx(-75.0, abs=0.01)
    assert spectrum.snr_db(samples, BIN, harmonics=2) == pytest.approx(80.0, abs=0.01)


def test_nyquist_bin_is_weighted_once():
    # a cosine at N/2 with amplitude a holds a**2, a sine of amplitude 1 holds 1/2
    nyquist = math.sqrt(0.5e-7) * np.cos(np.pi * np.arange(POINTS))
    assert spectrum.sfdr_db(tone(BIN) + nyquist, BIN) == pytest.approx(70.0, abs=0.01)


def test_largest_spur_sets_sfdr_wherever_it_is():
    samples = tone(BIN) + tone(3 * BIN, -80) + tone(13, -72, 0.5)
    assert spectrum.sfdr_db(samples, BIN) == pytest.approx(72.0, abs=0.01)


def test_noise_power_split_is_consistent():
    generator = np.random.default_rng(1)
    samples = tone(BIN) + tone(3 * BIN, -70) + 1e-4 * generator.standard_normal(POINTS)
    figures = spectrum.measure(samples, BIN)
    combined = 10 ** (-figures["snr_db"] / 10) + 10 ** (figures["thd_db"] / 10)
    assert -10 * math.log10(combined) == pytest.approx(figures["sndr_db"], abs=1e-9)
    assert figures["sndr_db"] < figures["snr_db"]


@pytest.mark.parametrize("points, signal_bin", [(128, 31), (256, 31), (1024, 127)])
def test_longer_records(points, signal_bin):
    samples = tone(signal_bin, points=points) + tone(3 * signal_bin, -72, 0.4, points=points)
    assert spectrum.sfdr_db(samples, signal_bin) == pytest.approx(72.0, abs=0.01)
    assert spectrum.thd_db(samples, signal_bin) == pytest.approx(-72.0, abs=0.01)


@pytest.mark.parametrize("length", [32, 63, 65, 100, 96])
def test_wrong_length_rejected(length):
    with pytest.raises(ValueError, match="power of two"):
        spectrum.measure(np.sin(np.arange(length)), 7)


def test_expected_length_enforced():
    with pytest.raises(ValueError, match="expected 64 samples, got 128"):
        spectrum.measure(tone(BIN, points=128), BIN, points=64)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_rejected(bad):
    samples = tone(BIN)
    samples[17] = bad
    with pytest.raises(ValueError, match="non-finite samples, first at index 17"):
        spectrum.sfdr_db(samples, BIN)


@pytest.mark.parametrize("signal_bin", [0, 32, 40, -31, 31.0])
def test_bad_signal_bin_rejected(signal_bin):
    with pytest.raises(ValueError, match="signal bin"):
        spectrum.measure(tone(BIN), signal_bin)


def test_harmonic_on_signal_rejected():
    with pytest.raises(ValueError, match="harmonic 3 of bin 16 aliases onto the signal"):
        spectrum.measure(tone(16), 16)


def test_two_dimensional_and_empty_signal_rejected():
    with pytest.raises(ValueError, match="one-dimensional"):
        spectrum.measure(np.zeros((2, 64)), BIN)
    with pytest.raises(ValueError, match="holds no power"):
        spectrum.measure(np.zeros(64), BIN)


def test_sampling_instants_and_interpolation():
    time = np.linspace(0, 20e-6, 2001)
    value = 2e6 * time + 1
    samples = spectrum.sample_waveform(time, value, 1e-6, 200e-9, 194e-9, 64)
    instants = 1e-6 + np.arange(64) * 200e-9 + 194e-9
    np.testing.assert_allclose(samples, 2e6 * instants + 1, rtol=0, atol=1e-12)


def test_sampling_between_grid_points_is_linear():
    time = np.array([0.0, 1e-6, 2e-6, 30e-6])
    value = np.array([0.0, 1.0, -1.0, -1.0])
    samples = spectrum.sample_waveform(time, value, 0.0, 0.5e-6, 0.25e-6, 3)
    np.testing.assert_allclose(samples, [0.25, 0.75, 0.5], atol=1e-12)


def test_sampled_sine_gives_expected_sfdr():
    frequency = BIN / POINTS * 5e6
    time = np.arange(0, 14e-6, 1e-9)
    value = 0.6 * np.sin(2 * np.pi * frequency * time) + 0.6 * 10 ** (-70 / 20) * np.sin(6 * np.pi * frequency * time)
    samples = spectrum.sample_waveform(time, value, 0.0, 200e-9, 194e-9, POINTS)
    assert spectrum.sfdr_db(samples, BIN) == pytest.approx(70.0, abs=0.01)


def test_sampling_outside_data_rejected():
    time = np.linspace(0, 10e-6, 101)
    value = np.zeros_like(time)
    with pytest.raises(ValueError, match="fall outside"):
        spectrum.sample_waveform(time, value, 0.0, 200e-9, 194e-9, 64)
    with pytest.raises(ValueError, match="fall outside"):
        spectrum.sample_waveform(time, value, -1e-6, 100e-9, 0.0, 4)


def test_sampling_bad_waveform_rejected():
    with pytest.raises(ValueError, match="not monotonic"):
        spectrum.sample_waveform([0, 2, 1, 3], [0, 0, 0, 0], 0, 1, 0, 2)
    with pytest.raises(ValueError, match="equal length"):
        spectrum.sample_waveform([0, 1, 2], [0, 0], 0, 1, 0, 2)
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.sample_waveform([0, 1, 2], [0, math.nan, 0], 0, 1, 0, 2)


@pytest.mark.parametrize("levels, worst_bin", [((-72, -75), 13), ((-75, -72), 20)])
def test_larger_of_two_spurs_is_picked_in_either_order(levels, worst_bin):
    samples = tone(BIN) + tone(13, levels[0], 0.3) + tone(20, levels[1], 1.1)
    figures = spectrum.measure(samples, BIN)
    assert figures["sfdr_db"] == pytest.approx(72.0, abs=0.01)
    assert figures["spur_bin"] == worst_bin
