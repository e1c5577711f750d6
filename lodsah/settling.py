# Step settling time

import math

import numpy as np

STEP_SIZE = 1.2
SETTLING_FRACTION = 0.0005
TOLERANCE = STEP_SIZE * SETTLING_FRACTION


def final_value(time, value, end, average=0.0):
    """Value at end, or the time-weighted mean over the last `average` seconds before end."""
    if average <= 0:
        return float(np.interp(end, time, value))
    start = end - average
    if start < time[0]:
        raise ValueError(f"averaging window starts at {start:.6g} s, before the data at {time[0]:.6g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, value)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return float(area / average)


def settling_time_ns(time, value, start, end, tolerance=TOLERANCE, average=0.0, direction=None, hold=None,
                     final=None, initial_at=None):
    """Time from start until the output last enters the band final +- tolerance, in ns.

    final is the settled value, read by the caller from a long hold after end. Without it the
    final value is read at end (or averaged over the window before it), and the output must then
    stay in the band for the last `hold` seconds before end (default a tenth of the window) and
    over the averaging window. direction, when given as "rise" or "fall", must match the step,
    which runs from the value at initial_at (default start) to the final value.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D of equal length, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite values")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("waveform needs at least 2 points in increasing time")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} must be positive")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"step window {start:.6g} s to {end:.6g} s is not inside the data "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    if final is None:
        final = final_value(time, value, end, average)
        end_is_final = True
    else:
        if average > 0:
            raise ValueError("give either a final value or an averaging window, not both")
        final = float(final)
        if not math.isfinite(final):
            raise ValueError(f"final value {final} is not finite")
        end_is_final = False
        hold = 0.0 if hold is None else hold
    initial_at = start if initial_at is None else initial_at
    if not time[0] <= initial_at <= start:
        raise ValueError(f"initial value at {initial_at:.6g} s lies outside the data or after the step")
    initial = float(np.interp(initial_at, time, value))
    step = final - initial
    if abs(step) <= 10 * tolerance:
        raise ValueError(f"no step at {start:.6g} s: output moves {step * 1e3:.4g} mV, "
                         f"tolerance is {tolerance * 1e3:.4g} mV")
    if direction not in (None, "rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if (direction == "rise" and step < 0) or (direction == "fall" and step > 0):
        raise ValueError(f"step at {start:.6g} s moves {step:+.4g} V, which is not a {direction}")

    # take the samples of the window, with both ends interpolated
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.interp(grid, time, value) - final)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"only {np.count_nonzero(inside)} data points between {start:.6g} s and {end:.6g} s")

    # error at end is zero by construction when the final value is read there, so it proves nothing
    outside = np.flatnonzero(error > tolerance)
    last = outside[-1]
    unsettled = last >= grid.size - (2 if end_is_final and average <= 0 else 1)
    if unsettled:
        raise ValueError(f"output has not settled to {tolerance * 1e3:.4g} mV by {end:.6g} s "
                         f"(it is {error[-1] * 1e3:.4g} mV from the final value there)")

    # interpolate the instant the error falls back inside the band
    t_out, t_in = grid[last], grid[last + 1]
    e_out, e_in = error[last], error[last + 1]
    crossing = t_out + (e_out - tolerance) / (e_out - e_in) * (t_in - t_out)
    # a slow output always meets a final value read at end, so demand a settled stretch
    hold = 0.1 * (end - start) if hold is None else hold
    latest = end - max(hold, average)
    if crossing > latest:
        raise ValueError(f"output has not settled to {tolerance * 1e3:.4g} mV by {latest:.6g} s "
                         f"(it enters the band for good at {crossing:.6g} s)")
    return (crossing - start) * 1e9


def held_final_value(time, value, instant, span=100e-9):
    """Value at instant, late in a long hold, and its slope over the span before it, in V/s."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not span > 0:
        raise ValueError(f"span {span} must be positive")
    if not time[0] <= instant - span < instant <= time[-1]:
        raise ValueError(f"final value at {instant:.6g} s needs data from {instant - span:.6g} s, "
                         f"but the data cover {time[0]:.6g} s to {time[-1]:.6g} s")
    final = float(np.interp(instant, time, value))
    earlier = float(np.interp(instant - span, time, value))
    return final, (final - earlier) / span


def check_clock_held(time, clock, start, stop):
    """Fail unless the clock stays in its asserted half from start to stop."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    high = float(np.max(clock))
    low = float(np.min(clock))
    if not high - low > 0:
        raise ValueError("the clock never moves, so the hold cannot be checked")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the clock has no data between {start:.6g} s and {stop:.6g} s")
    threshold = 0.5 * (high + low)
    dropped = np.flatnonzero(clock[inside] < threshold)
    if dropped.size:
        raise ValueError(f"the clock falls at {time[inside][dropped[0]]:.6g} s, inside the hold "
                         f"from {start:.6g} s to {stop:.6g} s")
