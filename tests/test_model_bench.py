# Model bench measurement tests

import numpy as np
import pytest

from lodsah import model_bench, netlist_find, sfdr_convergence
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


@pytest.mark.filterwarnings("ignore:invalid value encountered")
def test_loop_response_fails_on_a_response_that_is_not_finite(tmp_path):
    frequency = np.logspace(0, 10, 201)
    output = 1 / (2j * np.pi * frequency) * 1e-6
    output[150] = np.nan
    write_ac(tmp_path / "model_ac.raw", frequency, output)
    with pytest.raises(BenchError, match="not finite"):
        model_bench.loop_response(tmp_path)


def test_loop_response_fails_on_too_few_points_for_the_poles_allowed(tmp_path):
    # 4 points a decade leave 22 in the band, fewer than the 34 unknowns of 16 poles
    frequency = np.logspace(0, 10, 41)
    write_ac(tmp_path / "model_ac.raw", frequency, 1 / (2j * np.pi * frequency) * 1e-6)
    with pytest.raises(BenchError, match="too few points"):
        model_bench.loop_response(tmp_path)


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

    print("model_bench: with no shifted sweep the lost point cannot be replaced")
    with pytest.raises(BenchError):
        model_bench.static_curve(tmp_path)

    print("model_bench: the shifted sweep lost the same point")
    shifted = rising + model_bench.CURVE_SHIFT_V
    shifted_outputs = shifted.copy()
    shifted_outputs[7] = 0.0
    write_curve(tmp_path / "model_curve_rising_shifted.raw", shifted, shifted_outputs)
    with pytest.raises(BenchError, match="lost the held state"):
        model_bench.static_curve(tmp_path)

    print("model_bench: a shifted sweep on other targets does not stand in")
    write_curve(tmp_path / "model_curve_rising_shifted.raw", rising + 0.01, rising + 0.01)
    with pytest.raises(BenchError, match="shifted by"):
        model_bench.static_curve(tmp_path)


def test_static_curve_takes_the_shifted_point_for_a_lost_one(tmp_path):
    print("model_bench: the falling half lost one point, which the shifted sweep held")
    rising = np.round(np.arange(0, 1.2601, 0.06), 4)
    outputs = -rising.copy()
    outputs[2] = -0.011
    write_curve(tmp_path / "model_curve_rising.raw", rising, rising)
    write_curve(tmp_path / "model_curve_falling.raw", -rising, outputs)
    shifted = -(rising + model_bench.CURVE_SHIFT_V)
    write_curve(tmp_path / "model_curve_falling_shifted.raw", shifted, shifted)
    output, inputs = model_bench.static_curve(tmp_path)
    assert output.size == 2 * rising.size - 1
    assert np.all(np.diff(output) > 0)
    assert output[rising.size - 3] == pytest.approx(shifted[2])
    assert inputs == pytest.approx(output * 1e-5)


def test_curve_sweeps_run_each_half_twice():
    text = model_bench.curve_sweeps()
    assert text.count("dc vtarget_diff") == 4
    assert "dc vtarget_diff 0 -1.26 -0.06" in text
    assert "dc vtarget_diff -0.0005 -1.2605 -0.06" in text
    assert "write model_curve_rising_shifted.raw" in text


@pytest.mark.parametrize("arguments", [["deck", "--amplitude", "0.55"], ["deck", "--name", "sfdr_large"]])
def test_convergence_deck_needs_its_amplitude_with_its_name(arguments):
    assert sfdr_convergence.main(arguments) == 1


def mos(path, drain, gate, source, bulk, model):
    element = netlist_find.Element(path.rsplit(".", 1)[-1], [drain, gate, source, bulk], model, "", "test")
    return netlist_find.Device(path, element, "ota_core", path.rsplit(".", 1)[0], [drain, gate, source, bulk], [])


def resistor(path, a, b):
    element = netlist_find.Element(path.rsplit(".", 1)[-1], [a, b], "", "1k", "test")
    return netlist_find.Device(path, element, "ota_core", path.rsplit(".", 1)[0], [a, b], [])


NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
VOLTAGES = {"x.foldp": 0.25, "x.foldn": 0.25, "x.tail": 1.0, "x.srcp": 1.4, "x.srcn": 1.4, "vdd": 1.8,
            "x.xcnp_t": 0.6, "x.xcnn_t": 0.6, "x.vref_n": 0.3, "x.vref_p": 1.5, "x.ota_outp": 0.9,
            "x.ota_outn": 0.7}


def core_devices():
    """A folded-cascode fragment as an extractor writes it: fingers numbered anew, some drains and sources swapped."""
    written = [
        mos("x.x1", "x.foldp", "x.vcbias", "0", "0", NFET),      # sink p, drain first
        mos("x.x2", "0", "x.vcbias", "x.foldp", "0", NFET),      # the same sink's second finger, swapped
        mos("x.x3", "0", "x.vcbias", "x.foldn", "0", NFET),      # sink n, swapped
        mos("x.x4", "x.tail", "x.inn", "x.foldp", "x.tail", PFET),   # input pair p, swapped
        mos("x.x5", "x.foldn", "x.inp", "x.tail", "x.tail", PFET),   # input pair n
        mos("x.x6", "x.srcp", "x.vbs", "vdd", "vdd", PFET),      # source p
        mos("x.x7", "vdd", "x.vbs", "x.srcn", "vdd", PFET),      # source n, swapped
        mos("x.x8", "x.xcnp_t", "x.vref_n", "0", "0", NFET),     # booster load p
        mos("x.x9", "x.vref_n", "x.vref_n", "0", "0", NFET),     # reference diode
        mos("x.x10", "x.vref_p", "x.vref_p", "vdd", "vdd", PFET),  # the other reference diode, not its mirror
        mos("x.x11", "x.ota_outp", "x.xcpp_u", "x.srcp", "vdd", PFET),   # output cascodes, side letter
        mos("x.x12", "x.srcn", "x.xcpn_u", "x.ota_outn", "vdd", PFET),   # after an underscore, swapped
    ]
    return netlist_find.merge_parallel(written) + [resistor("x.r1", "x.vref_n", "0")]


def shares_for(values):
    return [(f"m.x.x{index}.m{NFET if index in (1, 2, 3, 8, 9) else PFET}", share)
            for index, share in values.items()] + [("r.x.r1.rres", 0.01)]


def test_drain_groups_by_the_operating_drain_with_mirror_halves_summed():
    print("model_bench: noise shares of an extracted fragment grouped by drain net")
    devices = core_devices()
    shares = shares_for({1: 0.20, 2: 0.10, 3: 0.25, 4: 0.03, 5: 0.05, 6: 0.04, 7: 0.02, 8: 0.07, 9: 0.06,
                         10: 0.08, 11: 0.015, 12: 0.005})
    groups = {label: (share, kinds) for label, share, kinds in model_bench.drain_groups(shares, devices, VOLTAGES)}
    fold = groups["x.foldp + x.foldn"]
    assert fold[0] == pytest.approx(0.63)
    assert fold[1]["nfet_01v8"] == (2, pytest.approx(0.55))
    assert fold[1]["pfet_01v8_lvt"] == (2, pytest.approx(0.08))
    assert groups["x.srcp + x.srcn"][0] == pytest.approx(0.06)
    # a half without its mirror stays alone, and vref_n and vref_p are not halves of one net
    assert groups["x.xcnp_t"][0] == pytest.approx(0.07)
    assert groups["x.vref_n"][0] == pytest.approx(0.06)
    assert groups["x.vref_p"][0] == pytest.approx(0.08)
    assert groups["x.ota_outp + x.ota_outn"][0] == pytest.approx(0.02)
    assert groups[model_bench.NOT_MOS_GROUP][0] == pytest.approx(0.01)
    assert sum(share for share, _ in groups.values()) == pytest.approx(0.93)
    assert not any(label in ("0", "vdd", "x.tail") for label in groups)


@pytest.mark.parametrize("values, first, second", [
    ({1: 0.30, 3: 0.20, 6: 0.10, 7: 0.05}, "x.foldp + x.foldn", "x.srcp + x.srcn"),
    ({1: 0.05, 3: 0.10, 6: 0.20, 7: 0.30}, "x.srcp + x.srcn", "x.foldp + x.foldn"),
])
def test_drain_groups_put_the_largest_first(values, first, second):
    groups = model_bench.drain_groups(shares_for(values), core_devices(), VOLTAGES)
    assert [label for label, _, _ in groups[:2]] == [first, second]
    assert groups[0][1] == pytest.approx(0.5) and groups[1][1] == pytest.approx(0.15)


def test_drain_net_follows_the_voltage_not_the_written_order():
    nmos = mos("x.x2", "0", "x.vcbias", "x.foldp", "0", NFET)
    pmos = mos("x.x4", "x.tail", "x.inn", "x.foldp", "x.tail", PFET)
    assert model_bench.drain_net(nmos, VOLTAGES) == "x.foldp"
    assert model_bench.drain_net(pmos, VOLTAGES) == "x.foldp"
    # at the other sign of the voltage the other end is the drain
    flipped = {**VOLTAGES, "x.tail": 0.1}
    assert model_bench.drain_net(pmos, flipped) == "x.tail"


def test_drain_groups_fail_on_an_unknown_mos_or_a_missing_voltage():
    with pytest.raises(BenchError, match="names no MOS"):
        model_bench.drain_groups([("m.x.x99.m" + NFET, 0.1)], core_devices(), VOLTAGES)
    partial = {net: value for net, value in VOLTAGES.items() if net != "x.srcn"}
    with pytest.raises(BenchError, match="x.srcn"):
        model_bench.drain_groups(shares_for({7: 0.1}), core_devices(), partial)
