# Settling time tests

import math

import numpy as np
import pytest

from lodsah import settling
from lodsah.settling import settling_time_ns

TAU = 5e-9
STEP = 1.2
TOLERANCE = 0.6e-3


def exponential_step(start, initial, final, tau=TAU, stop=None, resolution=0.02e-9):
    stop = start + 400e-9 if stop is None else stop
    time = np.concatenate((np.linspace(start - 50e-9, start, 11)[:-1], np.arange(start, stop, resolution)))
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / TAU * (TAU / tau)))
    return time, value


def expected_ns(window, tau=TAU, step=STEP, tolerance=TOLERANCE):
    # the final value is read at the window end, where the exponential has not quite arrived
    return -tau * math.log(tolerance / step + math.exp(-window / tau)) * 1e9


def test_default_tolerance_is_005_percent_of_12_volts():
    assert settling.TOLERANCE == pytest.approx(0.6e-3, rel=1e-12)


@pytest.mark.parametrize("initial, final, direction", [(-0.6, 0.6, "rise"), (0.6, -0.6, "fall")])
def test_exponential_step(initial, final, direction):
    start = 1.2e-6
    time, value = exponential_step(start, initial, final)
    result = settling_time_ns(time, value, start, start + 190e-9, direction=direction)
    assert result == pytest.approx(expected_ns(190e-9), abs=0.01)
    assert 37.9 < result < 38.1


def test_result_counts_from_step_start():
    early = exponential_step(0.2e-6, 0.0, 1.2)
    late = exponential_step(2.4e-6, 0.0, 1.2)
    first = settling_time_ns(*early, 0.2e-6, 0.39e-6)
    second = settling_time_ns(*late, 2.4e-6, 2.59e-6)
    assert first == pytest.approx(second, abs=1e-3)


def test_tolerance_changes_result_by_log_ratio():
    time, value = exponential_step(0.0, 0.0, 1.2)
    tight = settling_time_ns(time, value, 0.0, 300e-9, tolerance=0.6e-3)
    loose = settling_time_ns(time, value, 0.0, 300e-9, tolerance=1.2e-3)
    assert tight - loose == pytest.approx(TAU * math.log(2) * 1e9, abs=0.01)


def test_slower_step_takes_longer():
    fast = settling_time_ns(*exponential_step(0.0, 0.0, 1.2), 0.0, 300e-9)
    slow = settling_time_ns(*exponential_step(0.0, 0.0, 1.2, tau=2 * TAU), 0.0, 300e-9)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_last_exit_from_band_counts():
    # enters the band at 10 ns, leaves it on a 2 mV glitch, and is back for good at 21 ns
    time = np.array([0, 10, 19, 20, 21, 22, 100]) * 1e-9
    value = 1.2 - np.array([1.2, 0, 0, 2e-3, 0.2e-3, 0, 0])
    result = settling_time_ns(time, value, 0.0, 100e-9)
    crossing = 20 + (2e-3 - 0.6e-3) / (2e-3 - 0.2e-3)
    assert result == pytest.approx(crossing, abs=1e-9)


def test_overshoot_on_the_far_side_counts():
    time = np.array([0, 5, 10, 15, 60]) * 1e-9
    value = np.array([0.0, 1.2, 1.2 + 3e-3, 1.2, 1.2])
    result = settling_time_ns(time, value, 0.0, 60e-9)
    assert result == pytest.approx(10 + 5 * (3e-3 - 0.6e-3) / 3e-3, abs=1e-9)


def test_final_value_from_averaging_window():
    time = np.arange(0, 200e-9, 0.02e-9)
    ripple = 0.4e-3 * np.sin(2 * np.pi * time / 10e-9)
    value = 1.2 * (1 - np.exp(-time / TAU)) + ripple
    result = settling_time_ns(time, value, 0.0, 190e-9, average=40e-9)
    assert settling.final_value(time, value, 190e-9, 40e-9) == pytest.approx(1.2, abs=1e-6)
    assert 30 < result < 40


def test_never_settles():
    time, value = exponential_step(0.0, 0.0, 1.2, tau=50e-9)
    with pytest.raises(ValueError, match="has not settled to 0.6 mV by 1.71e-07 s"):
        settling_time_ns(time, value, 0.0, 190e-9)
    # without the hold stretch a slow output only seems to settle just before the window ends
    assert settling_time_ns(time, value, 0.0, 190e-9, hold=0.0) > 185


def test_settling_inside_averaging_window_rejected():
    time, value = exponential_step(0.0, 0.0, 1.2)
    with pytest.raises(ValueError, match="has not settled to 0.6 mV by 3e-08 s"):
        settling_time_ns(time, value, 0.0, 190e-9, average=160e-9)


def test_wrong_edge_rejected():
    time, value = exponential_step(1e-6, -0.6, 0.6)
    with pytest.raises(ValueError, match="which is not a fall"):
        settling_time_ns(time, value, 1e-6, 1.19e-6, direction="fall")
    with pytest.raises(ValueError, match="direction must be"):
        settling_time_ns(time, value, 1e-6, 1.19e-6, direction="up")


def test_no_step_rejected():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.3 + 1e-3 * np.sin(time * 1e8)
    with pytest.raises(ValueError, match="no step at"):
        settling_time_ns(time, value, 0.2e-6, 0.39e-6)


def test_missing_data_rejected():
    time, value = exponential_step(1e-6, 0.0, 1.2)
    with pytest.raises(ValueError, match="not inside the data"):
        settling_time_ns(time, value, 0.5e-6, 0.69e-6)
    with pytest.raises(ValueError, match="not inside the data"):
        settling_time_ns(time, value, 1.3e-6, 1.49e-6)
    with pytest.raises(ValueError, match="only 1 data points"):
        settling_time_ns([0, 1e-9, 300e-9], [0, 1.2, 1.2], 0.0, 190e-9)


def test_bad_waveform_rejected():
    with pytest.raises(ValueError, match="non-finite"):
        settling_time_ns([0, 1, 2, 3], [0, 1, math.nan, 1], 0, 3)
    with pytest.raises(ValueError, match="increasing time"):
        settling_time_ns([0, 2, 1, 3], [0, 1, 1, 1], 0, 3)
    with pytest.raises(ValueError, match="equal length"):
        settling_time_ns([0, 1, 2], [0, 1], 0, 2)
    with pytest.raises(ValueError, match="tolerance"):
        settling_time_ns([0, 1, 2, 3], [0, 1, 1, 1], 0, 3, tolerance=0)


def test_final_value_from_a_long_hold():
    # a slow 0.5 mV tail leaves the window end 0.37 mV short of the held value
    time = np.concatenate((np.arange(0, 200e-9, 0.02e-9), np.arange(200e-9, 2.2e-6, 1e-9)))
    value = 1.2 - 1.2 * np.exp(-time / TAU) - 0.5e-3 * np.exp(-time / 300e-9)
    final, slope = settling.held_final_value(time, value, 2.1e-6)
    assert final == pytest.approx(1.2, abs=1e-6)
    assert slope == pytest.approx(0.5e-3 / 300e-9 * math.exp(-2.05e-6 / 300e-9), rel=0.05)

    # bisect 1.2 exp(-t / tau) + 0.5 mV exp(-t / 300 ns) = 0.6 mV
    low, high = 0.0, 94e-9
    for _ in range(100):
        middle = 0.5 * (low + high)
        error = 1.2 * math.exp(-middle / TAU) + 0.5e-3 * math.exp(-middle / 300e-9)
        low, high = (middle, high) if error > 0.6e-3 else (low, middle)
    held = settling_time_ns(time, value, 0.0, 94e-9, final=final)
    at_end = settling_time_ns(time, value, 0.0, 94e-9, hold=0.0)
    assert held == pytest.approx(low * 1e9, abs=0.02)
    assert held > at_end + 5


def test_final_value_given_for_a_fall():
    time, value = exponential_step(0.0, 0.6, -0.6)
    assert settling_time_ns(time, value, 0.0, 94e-9, final=-0.6, direction="fall") == pytest.approx(
        TAU * math.log(2000) * 1e9, abs=0.01)
    with pytest.raises(ValueError, match="which is not a rise"):
        settling_time_ns(time, value, 0.0, 94e-9, final=-0.6, direction="rise")


def test_given_final_value_not_reached_in_window():
    time, value = exponential_step(0.0, -0.6, 0.6)
    with pytest.raises(ValueError, match="has not settled to 0.6 mV by 9.4e-08 s"):
        settling_time_ns(time, value, 0.0, 94e-9, final=0.602)


def test_given_final_value_rejects_averaging_and_nan():
    time, value = exponential_step(0.0, -0.6, 0.6)
    with pytest.raises(ValueError, match="not both"):
        settling_time_ns(time, value, 0.0, 94e-9, average=10e-9, final=0.6)
    with pytest.raises(ValueError, match="not finite"):
        settling_time_ns(time, value, 0.0, 94e-9, final=math.nan)


def test_held_final_value_needs_data():
    time, value = exponential_step(0.0, -0.6, 0.6)
    with pytest.raises(ValueError, match="final value at"):
        settling.held_final_value(time, value, 1e-6)
    with pytest.raises(ValueError, match="final value at"):
        settling.held_final_value(time, value, 20e-9)


def test_clock_held_and_dropped():
    time = np.arange(0, 1e-6, 1e-9)
    clock = np.where((time % 200e-9) >= 100e-9, 1.8, 0.0)
    held = clock.copy()
    held[time >= 100e-9] = 1.8
    settling.check_clock_held(time, held, 101e-9, 900e-9)
    with pytest.raises(ValueError, match="clock falls at 2e-07 s"):
        settling.check_clock_held(time, clock, 101e-9, 900e-9)
    with pytest.raises(ValueError, match="never moves"):
        settling.check_clock_held(time, np.full(time.size, 1.8), 101e-9, 900e-9)


def test_initial_value_read_before_an_excursion_at_the_step():
    # the output sits at 0 V, swings past the final value in the gap before the step, then settles
    start = 1.0e-6
    time, value = exponential_step(start, 0.0, 0.6)
    gap = (time > start - 5e-9) & (time <= start)
    value = np.where(gap, 0.65, value)
    with pytest.raises(ValueError, match="not a rise"):
        settling_time_ns(time, value, start, start + 94e-9, final=0.6, direction="rise")
    result = settling_time_ns(time, value, start, start + 94e-9, final=0.6, direction="rise",
                              initial_at=start - 10e-9)
    # the judged time still counts from the step and against the same final value
    assert result == pytest.approx(TAU * math.log(0.6 / 0.6e-3) * 1e9, abs=0.01)
    with pytest.raises(ValueError, match="after the step"):
        settling_time_ns(time, value, start, start + 94e-9, final=0.6, initial_at=start + 1e-9)
