# Behavioural model of the sample-and-hold

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, signal

from lodsah import spectrum

BOLTZMANN = 1.380649e-23
SEED = 20260
POINTS = 4096
# odd, so coprime with the record, and the nearest to 31/64 of the rate
SIGNAL_BIN = 1983
AMPLITUDE_V = 0.6
TRACK_WINDOW_TAU = 40
TRACK_STEPS_PER_TAU = 8


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    vdd: float
    period_s: float
    sample_instant_s: float
    hold_time_s: float
    source_resistance_ohm: float
    sampling_capacitance_f: float
    top_parasitic_f: float
    switch_level_v: np.ndarray
    switch_resistance_ohm: np.ndarray
    injection_offset_v: float
    injection_slope: float
    curve_output_v: np.ndarray
    curve_input_v: np.ndarray
    dc_gain_db: float
    poles_hz: np.ndarray
    zeros_hz: np.ndarray
    slew_rise_v_per_s: float
    slew_fall_v_per_s: float
    hold_start_v: float
    hold_noise_v2: float

    @property
    def beta(self):
        return self.sampling_capacitance_f / (self.sampling_capacitance_f + self.top_parasitic_f)

    @property
    def temperature_k(self):
        return self.temperature_c + 273.15


# Parameter file

SCALARS = ("temperature_c", "vdd", "period_s", "sample_instant_s", "hold_time_s", "source_resistance_ohm",
           "sampling_capacitance_f", "top_parasitic_f", "injection_offset_v", "injection_slope", "dc_gain_db",
           "slew_rise_v_per_s", "slew_fall_v_per_s", "hold_start_v", "hold_noise_v2")
POSITIVE = ("vdd", "period_s", "sample_instant_s", "hold_time_s", "source_resistance_ohm",
            "sampling_capacitance_f", "slew_rise_v_per_s", "slew_fall_v_per_s", "hold_noise_v2")
ARRAYS = ("switch_level_v", "switch_resistance_ohm", "curve_output_v", "curve_input_v")
COMPLEX_ARRAYS = ("poles_hz", "zeros_hz")


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: parameter file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: cannot read: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected a table of parameters")
    return parameters_from(data, str(path))


def parameters_from(data, origin="parameters"):
    missing = [name for name in ("corner", *SCALARS, *ARRAYS, *COMPLEX_ARRAYS) if name not in data]
    if missing:
        raise ParameterError(f"{origin}: missing {', '.join(missing)}")
    values = {"corner": str(data["corner"])}
    for name in SCALARS:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{origin}: {name} is not a finite number: {value!r}")
        if name in POSITIVE and not value > 0:
            raise ParameterError(f"{origin}: {name} must be positive, got {value!r}")
        values[name] = float(value)
    for name in ARRAYS:
        values[name] = number_array(data[name], name, origin)
    for name in COMPLEX_ARRAYS:
        pairs = number_array(data[name], name, origin, allow_empty=name == "zeros_hz")
        if pairs.size and (pairs.ndim != 2 or pairs.shape[1] != 2):
            raise ParameterError(f"{origin}: {name} must be a list of [real, imaginary] pairs")
        values[name] = pairs[:, 0] + 1j * pairs[:, 1] if pairs.size else np.zeros(0, complex)

    # check the tables and the loop
    for level, value in (("switch_level_v", "switch_resistance_ohm"), ("curve_output_v", "curve_input_v")):
        if values[level].shape != values[value].shape or values[level].ndim != 1 or values[level].size < 5:
            raise ParameterError(f"{origin}: {level} and {value} must be equal lists of at least 5 numbers")
        if np.any(np.diff(values[level]) <= 0):
            raise ParameterError(f"{origin}: {level} must rise strictly")
    if np.any(values["switch_resistance_ohm"] <= 0):
        raise ParameterError(f"{origin}: switch_resistance_ohm must be positive")
    if not values["poles_hz"].size or np.any(values["poles_hz"].real >= 0):
        raise ParameterError(f"{origin}: poles_hz must hold at least one pole, every one in the left half-plane")
    if values["zeros_hz"].size > values["poles_hz"].size:
        raise ParameterError(f"{origin}: the settling response has more zeros than poles")
    return Parameters(**values)


def number_array(value, name, origin, allow_empty=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{origin}: {name} is not a list of numbers") from None
    if not array.size and not allow_empty:
        raise ParameterError(f"{origin}: {name} is empty")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{origin}: {name} holds a non-finite number")
    return array


def save_parameters(parameters, path):
    data = {}
    for name, value in vars(parameters).items():
        if name in COMPLEX_ARRAYS:
            data[name] = [[float(item.real), float(item.imag)] for item in value]
        elif isinstance(value, np.ndarray):
            data[name] = [float(item) for item in value]
        else:
            data[name] = value
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# Terms, one a function

def switch_resistance(level, parameters):
    """Ron(v) of the bootstrapped input switch, a cubic fit to the measured levels.

    Ron(v) = r0 + r1 v + r2 v^2 + r3 v^3, v from VDD/2 (LODSAH architecture, Budgets, switch tracking).
    """
    fit = np.polyfit(parameters.switch_level_v, parameters.switch_resistance_ohm, 3)
    return np.polyval(fit, level)


def track(input_wave, instants, parameters):
    """Bottom-plate voltage at each sampling instant, tracking through Rs + Ron(v).

    dv/dt = (vin(t) - v) / ((Rs + Ron(v - VDD/2)) Cs), integrated by RK4 over the last 40 time constants
    (Razavi, Design of Analog CMOS Integrated Circuits, Switched-Capacitor Circuits, sampling switches).
    """
    middle = parameters.vdd / 2
    capacitance = parameters.sampling_capacitance_f
    fastest = (parameters.source_resistance_ohm + parameters.switch_resistance_ohm.min()) * capacitance
    slowest = (parameters.source_resistance_ohm + parameters.switch_resistance_ohm.max()) * capacitance
    steps = int(math.ceil(TRACK_WINDOW_TAU * slowest / fastest * TRACK_STEPS_PER_TAU))
    step = TRACK_WINDOW_TAU * slowest / steps

    def slope(time, level):
        resistance = parameters.source_resistance_ohm + switch_resistance(level - middle, parameters)
        return (input_wave(time) - level) / (resistance * capacitance)

    # start on the input, which the window's length makes forgotten
    time = instants - TRACK_WINDOW_TAU * slowest
    level = input_wave(time)
    for _ in range(steps):
        k1 = slope(time, level)
        k2 = slope(time + step / 2, level + step / 2 * k1)
        k3 = slope(time + step / 2, level + step / 2 * k2)
        k4 = slope(time + step, level + step * k3)
        level = level + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time = time + step
    return level


def charge_injection(sampled, parameters):
    """Differential charge-referred error added at the sampling edges.

    dv = q_inj / Cs = offset + slope vs. Bottom-plate sampling leaves the top-plate switches' charge,
    which is near constant and common to both sides, so only a small linear part remains
    (Razavi, Design of Analog CMOS Integrated Circuits, Switched-Capacitor Circuits, charge injection).
    """
    return parameters.injection_offset_v + parameters.injection_slope * sampled


def sampled_noise_variance(temperature_k, capacitance_f, beta=1.0):
    """Differential kT/C noise of both sampling capacitors, referred to the held output.

    v^2 = 2 kT / (beta Cs): kT/(Cs + Cp) per side, returned to the output as charge on Cs
    (LODSAH architecture, Budgets, noise).
    """
    return 2 * BOLTZMANN * temperature_k / (beta * capacitance_f)


def finite_gain(sampled, dc_gain_db, beta):
    """Held output of a linear OTA: vout = vs / (1 + 1/(A0 beta)) (LODSAH architecture, Budgets)."""
    gain = 10 ** (dc_gain_db / 20)
    return sampled / (1 + 1 / (gain * beta))


def static_curve(output, parameters):
    """OTA input that holds a differential output, from the transfer curve in the hold configuration.

    vin = f(vout), a cubic spline through the measured sweep. A polynomial over the whole sweep
    cannot follow both the near-linear middle and the compression at its ends.
    """
    output = np.asarray(output, dtype=float)
    low, high = parameters.curve_output_v[0], parameters.curve_output_v[-1]
    if np.any(output < low) or np.any(output > high):
        raise ValueError(f"an output of {output.min():.4g} to {output.max():.4g} V lies outside "
                         f"the measured transfer curve, {low:.4g} to {high:.4g} V")
    return interpolate.CubicSpline(parameters.curve_output_v, parameters.curve_input_v)(output)


def held_output(sampled, parameters, curve=static_curve):
    """Settled output of the flip-around loop.

    Charge on the top plates: Cs (vtop - vout) + Cp vtop = -Cs vs, with vtop = -f(vout), gives
    vout + f(vout) / beta = vs. A cubic term c3 vout^3 in f gives HD3 = c3 A^2 / (4 beta)
    (Razavi, Design of Analog CMOS Integrated Circuits, Nonlinearity and Mismatch).
    """
    sampled = np.asarray(sampled, dtype=float)
    beta = parameters.beta

    def residual(output):
        return output + curve(output, parameters) / beta - sampled

    # solve by Newton from the linear solution, then check that every sample converged
    output = finite_gain(sampled, parameters.dc_gain_db, beta)
    for _ in range(50):
        error = residual(output)
        if np.max(np.abs(error)) < 1e-14:
            break
        delta = 1e-6
        derivative = (residual(output + delta) - residual(output - delta)) / (2 * delta)
        output = output - error / derivative
    if np.max(np.abs(residual(output))) > 1e-12:
        raise ValueError("the held output did not converge on the static transfer curve")
    return output


def step_response(poles_hz, zeros_hz, time):
    """Unit step response of the hold loop from its measured poles and zeros, normalised to 1 at DC.

    H(s) = prod(1 - s/z) / prod(1 - s/p); s(t) = 1 + sum of r_i exp(p_i t) over the residues of H(s)/s
    (Johns and Martin, Analog Integrated Circuit Design, Operational Amplifiers, settling).
    """
    poles = 2 * np.pi * np.asarray(poles_hz, complex)
    zeros = 2 * np.pi * np.asarray(zeros_hz, complex)
    numerator = np.real_if_close(np.poly(zeros) / np.prod(-zeros)) if zeros.size else np.array([1.0])
    denominator = np.real_if_close(np.poly(poles) / np.prod(-poles))
    residues, roots, _ = signal.residue(numerator, np.polymul(denominator, [1.0, 0.0]))
    time = np.asarray(time, dtype=float)[..., None]
    response = np.sum(residues * np.exp(roots * time), axis=-1)
    return response.real


def dominant_time_constant(poles_hz):
    """Time constant of the slowest closed-loop pole, tau = 1 / (2 pi |Re p|)."""
    return 1 / (2 * np.pi * np.min(np.abs(np.asarray(poles_hz).real)))


def settle(start, target, hold_time, parameters):
    """Output at the end of the hold after slewing, then linear settling.

    Slewing at SR while |error| > SR tau, then error(t) = e1 (1 - s(t - t_slew))
    (Johns and Martin, Analog Integrated Circuit Design, Operational Amplifiers, slew rate).
    """
    error = np.asarray(target - start, dtype=float)
    tau = dominant_time_constant(parameters.poles_hz)
    rate = np.where(error > 0, parameters.slew_rise_v_per_s, parameters.slew_fall_v_per_s)
    slewed = np.maximum(np.abs(error) - rate * tau, 0.0)
    slew_time = slewed / rate
    linear_error = error - np.sign(error) * slewed
    remaining = hold_time - slew_time
    if np.any(remaining <= 0):
        raise ValueError("the output is still slewing at the end of the hold")
    return target - linear_error * (1 - step_response(parameters.poles_hz, parameters.zeros_hz, remaining))


# Sample and hold, sample by sample

def simulate(parameters, points=POINTS, signal_bin=SIGNAL_BIN, amplitude=AMPLITUDE_V, noise=True, seed=SEED):
    """Held differential output at each sample of a coherent sine, amplitude in V differential peak."""
    frequency = signal_bin / (points * parameters.period_s)
    middle = parameters.vdd / 2

    def side(sign):
        def wave(time):
            return middle + sign * amplitude / 2 * np.sin(2 * np.pi * frequency * time)
        return wave

    # track and sample each side
    instants = np.arange(points) * parameters.period_s + parameters.sample_instant_s
    differential = track(side(1), instants, parameters) - track(side(-1), instants, parameters)
    differential = differential + charge_injection(differential, parameters)

    # add the sampled kT/C noise
    generator = np.random.default_rng(seed)
    if noise:
        variance = sampled_noise_variance(parameters.temperature_k, parameters.sampling_capacitance_f,
                                          parameters.beta)
        differential = differential + generator.normal(0.0, math.sqrt(variance), points)

    # hold, settle and add the hold-phase noise
    target = held_output(differential, parameters)
    output = settle(parameters.hold_start_v, target, parameters.hold_time_s, parameters)
    if noise:
        output = output + generator.normal(0.0, math.sqrt(parameters.hold_noise_v2), points)
    return output


def figures(parameters, points=POINTS, signal_bin=SIGNAL_BIN, amplitude=AMPLITUDE_V, noise=True, seed=SEED):
    """Spectrum figures of the model, with ENOB and the noise budget."""
    output = simulate(parameters, points, signal_bin, amplitude, noise, seed)
    result = spectrum.measure(output, signal_bin, points=points)
    result["enob"] = (result["sndr_db"] - 1.76) / 6.02
    sampled = sampled_noise_variance(parameters.temperature_k, parameters.sampling_capacitance_f, parameters.beta)
    result["sampled_noise_v2"] = sampled
    result["hold_noise_v2"] = parameters.hold_noise_v2
    result["budget_snr_db"] = 10 * math.log10(amplitude**2 / 2 / (sampled + parameters.hold_noise_v2))
    return result


def write_figures(result, stream=sys.stdout, prefix=""):
    for name in ("snr_db", "sndr_db", "sfdr_db", "thd_db", "enob", "budget_snr_db", "sampled_noise_v2",
                 "hold_noise_v2"):
        if name in result:
            print(f"{prefix}{name} = {result[name]:.6g}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodsah.model",
                                     description="Spectrum figures of the behavioural model from a parameter file.")
    parser.add_argument("parameters", help="JSON parameter file written by the model bench")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN)
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE_V, help="V differential peak")
    parser.add_argument("--no-noise", action="store_true", help="leave out both noise draws")
    arguments = parser.parse_args(argv)
    try:
        parameters = load_parameters(arguments.parameters)
        result = figures(parameters, arguments.points, arguments.bin, arguments.amplitude, not arguments.no_noise)
    except ValueError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("snr_db is an estimate: .noise of the hold configuration plus kT/C, drawn with a fixed seed")
    write_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
