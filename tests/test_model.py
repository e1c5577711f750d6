# Behavioural model tests with known answers

import json
import math

import numpy as np
import pytest

from lodsah import model, spectrum

KELVIN = 300.0


def ideal(**changes):
    """Parameters of a sample-and-hold with every term linear and settled."""
    levels = np.linspace(-0.35, 0.35, 15)
    values = dict(
        corner="test", temperature_c=KELVIN - 273.15, vdd=1.8, period_s=200e-9, sample_instant_s=95e-9,
        hold_time_s=90e-9, source_resistance_ohm=50.0, sampling_capacitance_f=1.5e-12, top_parasitic_f=0.0,
        switch_level_v=levels, switch_resistance_ohm=np.full(levels.size, 15.0),
        injection_offset_v=0.0, injection_slope=0.0,
        curve_output_v=np.linspace(-0.7, 0.7, 29), curve_input_v=np.linspace(-0.7, 0.7, 29) / 1e4,
        dc_gain_db=80.0, poles_hz=np.array([-100e6 + 0j]), zeros_hz=np.zeros(0, complex),
        slew_rise_v_per_s=1e15, slew_fall_v_per_s=1e15, hold_start_v=0.0, hold_noise_v2=1e-9)
    values.update(changes)
    return model.Parameters(**values)


def spectrum_of(parameters, points=model.POINTS, signal_bin=model.SIGNAL_BIN):
    output = model.simulate(parameters, points, signal_bin, noise=False)
    return output, spectrum.measure(output, signal_bin, points=points)


def test_pure_gain_error_gives_no_harmonic():
    print("model: a linear OTA with 40 dB of loop gain error")
    parameters = ideal(curve_input_v=np.linspace(-0.7, 0.7, 29) / 100, dc_gain_db=40.0)
    output, figures = spectrum_of(parameters)
    assert figures["sfdr_db"] > 200
    assert figures["thd_db"] < -200

    # the gain error itself is 1/(1 + 1/(A beta)), here 1%
    amplitude = np.max(np.abs(np.fft.rfft(output))) * 2 / output.size
    assert amplitude == pytest.approx(model.AMPLITUDE_V / 1.01, rel=1e-4)


def test_cubic_term_gives_its_hd3():
    print("model: a cubic term c3 in the static curve, with beta 0.8")
    c3 = 1e-3
    grid = np.linspace(-0.7, 0.7, 29)
    parameters = ideal(curve_input_v=grid / 1e4 + c3 * grid**3, top_parasitic_f=0.375e-12)
    assert parameters.beta == pytest.approx(0.8)
    _, figures = spectrum_of(parameters)
    expected = 20 * math.log10(c3 * model.AMPLITUDE_V**2 / (4 * parameters.beta))
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(-expected, abs=0.1)


def test_cubic_term_sign_compresses_the_output():
    c3 = 1e-3
    grid = np.linspace(-0.7, 0.7, 29)
    parameters = ideal(curve_input_v=grid / 1e4 + c3 * grid**3)
    peak = model.held_output(np.array([0.6]), parameters)[0]
    # vout (1 + 1/A) + c3 vout^3 = 0.6, to first order in c3
    assert peak == pytest.approx(0.6 / (1 + 1e-4) - c3 * 0.6**3, rel=1e-6)
    assert peak < 0.6


def test_kt_c_noise_is_2kt_over_c_differential():
    print("model: kT/C noise of two 1.5 pF capacitors at 300 K")
    variance = model.sampled_noise_variance(KELVIN, 1.5e-12)
    assert variance == pytest.approx(2 * 1.380649e-23 * KELVIN / 1.5e-12, rel=1e-9)
    assert model.sampled_noise_variance(KELVIN, 1.5e-12, beta=0.5) == pytest.approx(2 * variance)

    # the drawn noise of a settled linear model has that variance
    parameters = ideal(hold_noise_v2=1e-30)
    noisy = model.simulate(parameters, points=16384, signal_bin=8191, noise=True)
    clean = model.simulate(parameters, points=16384, signal_bin=8191, noise=False)
    assert np.var(noisy - clean) == pytest.approx(variance, rel=0.03)


def test_first_order_settling_is_exponential():
    print("model: a single pole at 20 MHz, no slewing")
    tau = 1 / (2 * np.pi * 20e6)
    parameters = ideal(poles_hz=np.array([-20e6 + 0j]))
    for time in (tau, 3 * tau, 7 * tau):
        settled = model.settle(0.0, 1.0, time, parameters)
        assert 1 - settled == pytest.approx(math.exp(-time / tau), rel=1e-6)
    assert model.step_response([-20e6 + 0j], [], tau) == pytest.approx(1 - math.exp(-1), rel=1e-9)


def test_second_order_settling_matches_its_closed_form():
    # two real poles at 10 and 40 MHz: s(t) = 1 - (p2 e^(p1 t) - p1 e^(p2 t)) / (p2 - p1)
    p1, p2 = -2 * math.pi * 10e6, -2 * math.pi * 40e6
    t = 30e-9
    expected = 1 - (p2 * math.exp(p1 * t) - p1 * math.exp(p2 * t)) / (p2 - p1)
    assert model.step_response([-10e6 + 0j, -40e6 + 0j], [], t) == pytest.approx(expected, rel=1e-12)


def test_widely_spread_poles_settle_to_one():
    # seven poles from 40 MHz to 25 GHz with a right-half-plane zero, as a hold-loop fit gives
    poles = [-2.47e10, -2.15e9, -1.34e8 + 1.58e8j, -1.34e8 - 1.58e8j, -4.06e7 + 5.79e7j, -4.06e7 - 5.79e7j, -4.98e7]
    zeros = [-9.46e8, -1.81e8 + 1.72e8j, -1.81e8 - 1.72e8j, 5.36e7, -3.90e7 + 4.62e7j, -3.90e7 - 4.62e7j]
    response = model.step_response(poles, zeros, [0.0, 200e-9, 1e-6])
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[2] == pytest.approx(1.0, abs=1e-9)
    assert abs(response[1] - 1) < 1e-3


def test_slewing_delays_the_settling():
    tau = 1 / (2 * np.pi * 20e6)
    rate = 50e6
    parameters = ideal(poles_hz=np.array([-20e6 + 0j]), slew_rise_v_per_s=rate, slew_fall_v_per_s=rate)
    # 0.6 V at 50 V/us slews for (0.6 - SR tau)/SR, then settles from SR tau
    slew_time = (0.6 - rate * tau) / rate
    settled = model.settle(0.0, 0.6, slew_time + 2 * tau, parameters)
    assert 0.6 - settled == pytest.approx(rate * tau * math.exp(-2), rel=1e-6)
    falling = model.settle(0.0, -0.6, slew_time + 2 * tau, parameters)
    assert falling == pytest.approx(-settled, rel=1e-9)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal(poles_hz=np.array([-50e6 + 20e6j, -50e6 - 20e6j])), path)
    loaded = model.load_parameters(path)
    assert loaded.poles_hz[0] == pytest.approx(-50e6 + 20e6j)
    assert loaded.sampling_capacitance_f == 1.5e-12


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(ideal(), path)
    text = path.read_text()

    # cut short
    path.write_text(text[: len(text) // 2])
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.load_parameters(path)

    # a field dropped, a number made text, a pole moved to the right half-plane
    data = json.loads(text)
    for change, message in ((lambda d: d.pop("hold_noise_v2"), "missing hold_noise_v2"),
                            (lambda d: d.update(sampling_capacitance_f="1.5p"), "sampling_capacitance_f"),
                            (lambda d: d.update(poles_hz=[[1e6, 0]]), "left half-plane"),
                            (lambda d: d.update(switch_resistance_ohm=[15.0] * 3), "equal lists")):
        garbled = json.loads(text)
        change(garbled)
        path.write_text(json.dumps(garbled))
        with pytest.raises(model.ParameterError, match=message):
            model.load_parameters(path)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    assert "not found" in capsys.readouterr().err
