# Model bench measurement tests

import numpy as np
import pytest

from lodsah import model_bench, sfdr_convergence
from lodsah.mrgc_condition import BenchError
from lodsah.netlist_find import NetlistError


def test_fit_recovers_known_poles_and_zero():
    print("model_bench: fitting a response with poles at -30 +-40j MHz and -500 MHz, zero at -200 MHz")
    poles = np.array([-30e6 + 40e6j, -30e6 - 40e6j, -500e6])
    zeros = np.array([-200e6])
    frequency = np.logspace(4, 9.5, 120)
    s = 2j * np.pi * frequency
    response = np.prod(1 - s[:, None] / (2 * np.pi * zeros), axis=1) / np.prod(1 - s[:, None] / (2 * np.pi * poles), axis=1)
    found_poles, found_zeros, gain, error = model_bench.fit_rational(frequency, response, 3)
    assert error < 1e-6
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert sorted(found_poles, key=lambda p: (p.real, p.imag)) == pytest.approx(
        sorted(poles, key=lambda p: (p.real, p.imag)), rel=1e-5)
    assert found_zeros == pytest.approx(zeros, rel=1e-5)


def test_fit_of_too_low_an_order_shows_its_error():
    frequency = np.logspace(4, 9.5, 120)
    s = 2j * np.pi * frequency
    response = 1 / ((1 + s / (2 * np.pi * 20e6)) * (1 + s / (2 * np.pi * 60e6)))
    _, _, _, error = model_bench.fit_rational(frequency, response, 1)
    assert error > 0.1


def response_of(poles, zeros, frequency):
    s = 1j * frequency[:, None]
    return np.prod(1 - s / zeros, axis=1) / np.prod(1 - s / poles, axis=1)


def test_fit_recovers_a_feed_through_with_a_right_half_plane_zero():
    # like the hold loop: the charge reaches the output at once through the capacitors, inverted,
    # so there are as many zeros as poles and one of them is in the right half-plane
    print("model_bench: fitting poles at -30 +-40j MHz and -400 MHz, zeros at +80 MHz and -25 +-35j MHz")
    poles = np.array([-30e6 + 40e6j, -30e6 - 40e6j, -400e6])
    zeros = np.array([80e6, -25e6 + 35e6j, -25e6 - 35e6j])
    frequency = np.logspace(4, np.log10(3e9), 111)
    found_poles, found_zeros, gain, error = model_bench.fit_rational(frequency, response_of(poles, zeros, frequency), 3)
    assert error < 1e-6
    assert gain == pytest.approx(1.0, rel=1e-6)
    # the real parts of a pair agree to rounding, so sort on them rounded to 1 kHz
    key = lambda root: (round(root.real / 1e3), root.imag)
    assert sorted(found_poles, key=key) == pytest.approx(sorted(poles, key=key), rel=1e-5)
    assert sorted(found_zeros, key=key) == pytest.approx(sorted(zeros, key=key), rel=1e-5)


def test_fit_leaves_out_a_pole_and_zero_that_cancel():
    # a doublet 0.1 % apart leaves the band's response within 0.1 %, so it goes, with no slow pole left
    poles = np.array([-30e6 + 40e6j, -30e6 - 40e6j, -2e3])
    zeros = np.array([-2.002e3])
    frequency = np.logspace(4, np.log10(3e9), 111)
    found_poles, found_zeros, _, error = model_bench.fit_rational(frequency, response_of(poles, zeros, frequency), 3)
    assert found_poles.size == 2 and found_zeros.size == 0
    assert error < 2e-3
    assert np.min(np.abs(found_poles.real)) == pytest.approx(30e6, rel=1e-3)


def write_ac(path, frequency, output):
    lines = ["Title: ac", "Date: today", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 3", f"No. Points: {frequency.size}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\toutput_ac\tnotype", "\t2\tinput_ac\tnotype", "Values:"]
    for index, (point, value) in enumerate(zip(frequency, output)):
        # the OTA gain output/input falls as 1e5/(1 + jf/1 kHz), through 1 near 100 MHz
        inputs = value * (1 + 1j * point / 1e3) / 1e5
        lines += [f" {index}\t{point:.12e},0", f"\t{value.real:.12e},{value.imag:.12e}",
                  f"\t{inputs.real:.12e},{inputs.imag:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_loop_response_takes_the_lowest_order_within_one_percent(tmp_path):
    print("model_bench: order search on a three-pole charge-to-output response")
    frequency = np.logspace(0, 10, 201)
    poles = np.array([-30e6 + 40e6j, -30e6 - 40e6j, -400e6])
    zeros = np.array([80e6, -25e6 + 35e6j, -25e6 - 35e6j])
    # the bench reads the charge-to-output response as output times j omega
    output = response_of(poles, zeros, frequency) / (2j * np.pi * frequency) * 1e-6
    write_ac(tmp_path / "model_ac.raw", frequency, output)
    dc_gain_db, unity, (found_poles, found_zeros, error, order) = model_bench.loop_response(tmp_path)
    assert order == 3 and found_poles.size == 3 and found_zeros.size == 3
    assert error < 1e-4
    assert dc_gain_db == pytest.approx(100.0, abs=0.01)
    assert unity == pytest.approx(100e6, rel=0.15)


def test_loop_response_fails_when_no_order_fits(tmp_path):
    frequency = np.logspace(0, 10, 201)
    generator = np.random.default_rng(7)
    response = 1 + 0.3 * generator.normal(size=frequency.size) + 0.3j * generator.normal(size=frequency.size)
    write_ac(tmp_path / "model_ac.raw", frequency, response / (2j * np.pi * frequency) * 1e-6)
    with pytest.raises(BenchError, match="no stable fit of the hold loop within 1 %"):
        model_bench.loop_response(tmp_path)


def test_spice_numbers():
    assert model_bench.spice_number("24f") == pytest.approx(24e-15)
    assert model_bench.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(NetlistError):
        model_bench.spice_number("{cval}")


def test_injection_takes_out_the_finite_gain():
    # a held gain of exactly 1/(1 + 1/(A beta)) leaves no injection slope
    gain = 1 / (1 + 1 / (10 ** (80 / 20) * 0.8))
    levels = {-0.6: -0.6 * gain + 1e-6, 0.0: 1e-6, 0.6: 0.6 * gain + 1e-6}
    offset, slope = model_bench.injection(levels, 80.0, 0.8)
    assert slope == pytest.approx(0.0, abs=1e-12)
    assert offset == pytest.approx(1e-6 / gain, rel=1e-9)

    # a 0.1 % larger held level reads as a 0.1 % slope, with its sign
    levels = {key: value * 1.001 for key, value in levels.items()}
    _, slope = model_bench.injection(levels, 80.0, 0.8)
    assert slope == pytest.approx(1e-3, rel=1e-6)


def test_missing_raw_files_fail(tmp_path):
    for read in (model_bench.hold_noise, model_bench.static_curve, model_bench.loop_response):
        with pytest.raises(BenchError):
            read(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "model_noise.raw").write_text("Title: noise\nPlotname: Integrated Noise\nFlags: real\n")
    with pytest.raises(BenchError):
        model_bench.hold_noise(tmp_path)


def test_fine_deck_halves_reltol_and_steps():
    deck = "title\n.options reltol=1e-4 vntol=1e-7 method=gear\n.control\ntran 0.1n 17.8u 0 0.5n\n\nquit\n.endc\n"
    text, reltol, tran = sfdr_convergence.fine_deck(deck)
    assert reltol == 1e-4
    assert ".options reltol=5e-05 vntol=1e-7 method=gear" in text
    assert "tran 5e-11 17.8u 0 2.5e-10\n\nquit" in text
    assert text.startswith("title, reltol and time step halved\n")


def test_fine_deck_fails_without_its_lines():
    with pytest.raises(ValueError, match="reltol"):
        sfdr_convergence.fine_deck("title\n.options method=gear\ntran 0.1n 1u 0 0.5n\n")
    with pytest.raises(ValueError):
        sfdr_convergence.fine_deck("title\n.options reltol=1e-4\n")


def test_scaled_deck_sets_the_amplitude_once():
    deck = "title\nxsource inp inn sine_source amplitude=0.3 frequency=2.4e6\n.end\n"
    text = sfdr_convergence.scaled_deck(deck, 0.55)
    assert "amplitude=0.55 frequency=2.4e6" in text
    assert text.startswith("title, 2.2 Vppd\n")
    with pytest.raises(ValueError, match="exactly once"):
        sfdr_convergence.scaled_deck("title\n.end\n", 0.55)


def write_curve(path, targets, outputs):
    lines = ["Title: curve", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(targets)}", "Variables:",
             "\t0\tv(v-sweep)\tvoltage", "\t1\toutput_dc\tnotype", "\t2\tinput_dc\tnotype",
             "Values:"]
    for index, (target, output) in enumerate(zip(targets, outputs)):
        lines += [f" {index}\t{target:.9e}", f"\t{output:.9e}", f"\t{output * 1e-5:.9e}"]
    path.write_text("\n".join(lines) + "\n")


def test_static_curve_joins_both_halves_in_order(tmp_path):
    print("model_bench: curve swept out from zero each way")
    rising = np.round(np.arange(0, 1.2601, 0.06), 4)
    write_curve(tmp_path / "model_curve_rising.raw", rising, rising)
    write_curve(tmp_path / "model_curve_falling.raw", -rising, -rising)
    output, inputs = model_bench.static_curve(tmp_path)
    assert output.size == 2 * rising.size - 1
    assert np.all(np.diff(output) > 0)
    assert inputs == pytest.approx(output * 1e-5)


def test_static_curve_fails_on_a_point_that_lost_the_servo(tmp_path):
    rising = np.round(np.arange(0, 1.2601, 0.06), 4)
    outputs = rising.copy()
    outputs[7] = 0.0
    write_curve(tmp_path / "model_curve_rising.raw", rising, outputs)
    write_curve(tmp_path / "model_curve_falling.raw", -rising, -rising)
    with pytest.raises(BenchError, match="lost the held state"):
        model_bench.static_curve(tmp_path)


@pytest.mark.parametrize("arguments", [["deck", "--amplitude", "0.55"], ["deck", "--name", "sfdr_large"]])
def test_convergence_deck_needs_its_amplitude_with_its_name(arguments):
    assert sfdr_convergence.main(arguments) == 1

