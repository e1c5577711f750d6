# Coherent FFT metrics

import math

import numpy as np

from lodsah.worst import pick_worst

MIN_POINTS = 64
DEFAULT_HARMONICS = 9


def check_record(samples, signal_bin, points=None):
    """Return the record as a float array after checking length, values and bin."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"samples must be one-dimensional, got shape {record.shape}")
    count = record.size
    if points is not None and count != points:
        raise ValueError(f"expected {points} samples, got {count}")
    if count < MIN_POINTS or count & (count - 1):
        raise ValueError(f"sample count {count} is not a power of two of at least {MIN_POINTS}")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise ValueError(f"{bad.size} non-finite samples, first at index {bad[0]}")
    if not isinstance(signal_bin, (int, np.integer)) or not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin!r} must be an integer in 1..{count // 2 - 1}")
    return record


def power_spectrum(samples):
    """One-sided power per bin 0..N/2, scaled so that the bins add up to the mean square."""
    record = np.asarray(samples, dtype=float)
    count = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / count**2
    power[1:-1] *= 2
    return power


def alias_bin(frequency_bin, count):
    """Fold a bin index into the first Nyquist zone 0..N/2."""
    folded = frequency_bin % count
    return count - folded if folded > count // 2 else folded


def harmonic_bins(signal_bin, count, harmonics=DEFAULT_HARMONICS):
    """Aliased bins of harmonics 2..harmonics, without repeats, in harmonic order.

    A harmonic always lands on the signal bin before one can land on DC, so only that is checked.
    """
    bins = []
    for order in range(2, harmonics + 1):
        folded = alias_bin(order * signal_bin, count)
        if folded == signal_bin:
            raise ValueError(f"harmonic {order} of bin {signal_bin} aliases onto the signal in {count} points")
        if folded not in bins:
            bins.append(folded)
    return bins


def measure(samples, signal_bin, harmonics=DEFAULT_HARMONICS, points=None):
    """Return sfdr_db, sndr_db, snr_db and thd_db of a coherently sampled sine."""
    record = check_record(samples, signal_bin, points)
    count = record.size
    power = power_spectrum(record)
    signal = power[signal_bin]
    if not signal > 0:
        raise ValueError(f"signal bin {signal_bin} holds no power")

    # split the spectrum into signal, harmonics and the rest, DC excluded
    others = np.ones(power.size, dtype=bool)
    others[0] = False
    others[signal_bin] = False
    distortion_bins = harmonic_bins(signal_bin, count, harmonics)
    noise_mask = others.copy()
    noise_mask[distortion_bins] = False

    spur_bin, spur = pick_worst([(int(index), power[index]) for index in np.flatnonzero(others)], "max")
    distortion = power[distortion_bins].sum()
    noise = power[noise_mask].sum()
    noise_and_distortion = power[others].sum()
    for label, value in (("spur", spur), ("noise", noise), ("distortion", distortion)):
        if not value > 0:
            raise ValueError(f"{label} power is exactly zero, so the ratio is undefined")

    return {
        "sfdr_db": 10 * math.log10(signal / spur),
        "sndr_db": 10 * math.log10(signal / noise_and_distortion),
        "snr_db": 10 * math.log10(signal / noise),
        "thd_db": 10 * math.log10(distortion / signal),
        "spur_bin": spur_bin,
    }


def sfdr_db(samples, signal_bin, points=None):
    return measure(samples, signal_bin, points=points)["sfdr_db"]


def sndr_db(samples, signal_bin, points=None):
    return measure(samples, signal_bin, points=points)["sndr_db"]


def snr_db(samples, signal_bin, harmonics=DEFAULT_HARMONICS, points=None):
    return measure(samples, signal_bin, harmonics, points)["snr_db"]


def thd_db(samples, signal_bin, harmonics=DEFAULT_HARMONICS, points=None):
    return measure(samples, signal_bin, harmonics, points)["thd_db"]


def spectrum_dbc(samples, signal_bin):
    """Bin indices 1..N/2 and their power in dB relative to the signal bin."""
    record = check_record(samples, signal_bin)
    power = power_spectrum(record)
    floor = power[signal_bin] * 1e-30
    bins = np.arange(1, power.size)
    return bins, 10 * np.log10(np.maximum(power[1:], floor) / power[signal_bin])


def sample_waveform(time, value, start, period, offset, points):
    """Values at start + k * period + offset, k = 0..points-1, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D of equal length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError(f"waveform has {time.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time is not monotonic")
    if not (period > 0 and points > 0):
        raise ValueError(f"period {period} and points {points} must be positive")

    instants = start + np.arange(points) * period + offset
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"sample instants {instants[0]:.6g} s to {instants[-1]:.6g} s fall outside "
                         f"the waveform's {time[0]:.6g} s to {time[-1]:.6g} s")
    return np.interp(instants, time, value)
