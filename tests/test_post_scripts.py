# Post script tests on synthetic wrdata files

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

FREQUENCY = 31 / 64 * 5e6
START = 1e-6


def run(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def write_wrdata(path, time, *vectors):
    # write columns the way ngspice wrdata does, a time/value pair per vector
    with open(path, "w") as stream:
        for index, instant in enumerate(time):
            stream.write("".join(f" {instant:.8e}  {vector[index]:.8e} " for vector in vectors) + "\n")


def sine_wave(stop=START + 64 * 200e-9 + 50e-9, hd3_db=-70.0):
    time = np.arange(0, stop, 1e-9)
    value = 0.6 * np.sin(2 * np.pi * FREQUENCY * time) + 0.6 * 10 ** (hd3_db / 20) * np.sin(6 * np.pi * FREQUENCY * time + 0.4)
    return time, value


def figures_of(output):
    lines = output.strip().splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:4] == ["sfdr_db", "sndr_db", "snr_db", "thd_db"]
    assert names[4:] in ([], ["output_cm_error_mv"], ["output_cm_error_mv", "hold_cm_error_mv"])
    return {name: float(text) for name, text in (line.split(" = ") for line in lines)}


def test_sfdr_script(tmp_path):
    write_wrdata(tmp_path / "sfdr_wave.txt", *sine_wave())
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["thd_db"] == pytest.approx(-70.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["snr_db"] > 120


def test_sfdr_script_picks_vector_and_writes_png(tmp_path):
    time, value = sine_wave(hd3_db=-64.0)
    _, other = sine_wave(hd3_db=-80.0)
    write_wrdata(tmp_path / "two.txt", time, value, other)
    png = tmp_path / "spectrum.png"
    first = run("lodsah.post_sfdr", tmp_path, "--file", "two.txt", "--start", str(START), "--png", str(png))
    second = run("lodsah.post_sfdr", tmp_path, "--file", "two.txt", "--start", str(START), "--vector", "2")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert figures_of(first.stdout)["sfdr_db"] == pytest.approx(64.0, abs=0.01)
    assert figures_of(second.stdout)["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert png.read_bytes().startswith(b"\x89PNG")


def test_sfdr_script_offset_matters(tmp_path):
    # a held staircase: each period holds its sample from 100 ns on, the rest is junk
    time = np.arange(0, START + 64 * 200e-9 + 1e-9, 1e-9)
    period = np.floor((time - START) / 200e-9)
    held = 0.6 * np.sin(2 * np.pi * 31 / 64 * period)
    junk = 0.3 * np.cos(2 * np.pi * 7e6 * time)
    phase = (time - START) % 200e-9
    value = np.where(phase >= 100e-9 - 1e-12, held, junk)
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value)
    good = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    bad = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--offset", "50e-9")
    assert figures_of(good.stdout)["sfdr_db"] > 100
    assert figures_of(bad.stdout)["sfdr_db"] < 20


def test_sfdr_script_accepts_vector_name_header(tmp_path):
    path = tmp_path / "sfdr_wave.txt"
    write_wrdata(path, *sine_wave())
    path.write_text(" time            v(outp)-v(outn) \n" + path.read_text())
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["sfdr_db"] == pytest.approx(70.0, abs=0.01)


def common_mode_wave(time, offset_v, sign=1.0):
    # a steady offset plus a ripple that is zero at 194 ns of each period
    ripple = 0.05 * np.sin(2 * np.pi * ((time - START - 194e-9) / 200e-9))
    return sign * offset_v + ripple


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sfdr_script_output_common_mode(tmp_path, sign):
    time, value = sine_wave()
    common = common_mode_wave(time, 5e-3, sign)
    common[(time > START + 10 * 200e-9) & (time < START + 10 * 200e-9 + 194e-9 + 0.5e-9)] += sign * 7e-3
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value, common)
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["output_cm_error_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("early_mv, late_mv, worst_sample", [(7e-3, 4e-3, 10), (4e-3, 7e-3, 40)])
def test_sfdr_script_common_mode_worst_sample_in_either_order(tmp_path, early_mv, late_mv, worst_sample):
    time, value = sine_wave()
    common = common_mode_wave(time, 5e-3)
    for sample, bump in ((10, early_mv), (40, late_mv)):
        instant = START + sample * 200e-9 + 194e-9
        common[(time > instant - 20e-9) & (time < instant + 0.5e-9)] += bump
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value, common)
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["output_cm_error_mv"] == pytest.approx(12.0, abs=0.05)
    assert f"at sample {worst_sample}" in result.stderr


def test_sfdr_script_common_mode_vector_must_exist(tmp_path):
    write_wrdata(tmp_path / "sfdr_wave.txt", *sine_wave())
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2")
    assert result.returncode != 0 and result.stdout == ""


def test_sfdr_script_common_mode_sampled_at_offset(tmp_path):
    # the ripple peaks 50 ns before the sample instant: reading there must differ
    time, value = sine_wave()
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value, common_mode_wave(time, 2e-3))
    good = figures_of(run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2").stdout)
    early = figures_of(run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2",
                           "--offset", "144e-9").stdout)
    assert good["output_cm_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert early["output_cm_error_mv"] > 40


def hold_kick_wave(time, kicks_v):
    # a common-mode step at each hold start that decays with 5 ns, one size a period
    common = np.zeros_like(time)
    for period, kick in enumerate(kicks_v):
        hold = START + period * 200e-9 + 100e-9
        inside = (time >= hold) & (time < hold + 95e-9)
        common[inside] += kick * np.exp(-(time[inside] - hold) / 5e-9)
    return common


@pytest.mark.parametrize("order", [1, -1])
def test_sfdr_script_hold_common_mode(tmp_path, order):
    # the worst kick is -90 mV, in period 3 or in period 60; 15 ns into the hold it is e^-3 of that
    kicks = np.full(64, 0.03)
    kicks[3 if order == 1 else 60] = -0.09
    time, value = sine_wave()
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value, hold_kick_wave(time, kicks))
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2", "--hold-offset", "115e-9")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["hold_cm_error_mv"] == pytest.approx(90 * math.exp(-3), rel=1e-3)
    assert figures["output_cm_error_mv"] < 1e-3


def test_sfdr_script_hold_common_mode_read_at_its_offset(tmp_path):
    time, value = sine_wave()
    write_wrdata(tmp_path / "sfdr_wave.txt", time, value, hold_kick_wave(time, np.full(64, 0.06)))
    late = figures_of(run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2",
                          "--hold-offset", "130e-9").stdout)
    early = figures_of(run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--cm-vector", "2",
                           "--hold-offset", "115e-9").stdout)
    assert late["hold_cm_error_mv"] == pytest.approx(60 * math.exp(-6), rel=1e-3)
    assert early["hold_cm_error_mv"] == pytest.approx(60 * math.exp(-3), rel=1e-3)


def test_sfdr_script_hold_common_mode_needs_its_vector(tmp_path):
    write_wrdata(tmp_path / "sfdr_wave.txt", *sine_wave())
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START), "--hold-offset", "115e-9")
    assert result.returncode != 0 and result.stdout == ""
    assert "--cm-vector" in result.stderr


def test_sfdr_script_missing_file(tmp_path):
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    assert result.returncode != 0
    assert "not found" in result.stderr and result.stdout == ""


def test_sfdr_script_too_few_data(tmp_path):
    write_wrdata(tmp_path / "sfdr_wave.txt", *sine_wave(stop=START + 40 * 200e-9))
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    assert result.returncode != 0
    assert "fall outside" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("damage, message", [("nan", "non-finite"), ("1.0e-0x", "cannot parse"),
                                             ("", "columns")])
def test_sfdr_script_bad_lines(tmp_path, damage, message):
    path = tmp_path / "sfdr_wave.txt"
    write_wrdata(path, *sine_wave())
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    lines[500] = " ".join(fields[:1] + ([damage] if damage else []))
    path.write_text("\n".join(lines) + "\n")
    result = run("lodsah.post_sfdr", tmp_path, "--start", str(START))
    assert result.returncode != 0
    assert message in result.stderr and "line 501" in result.stderr


def test_sfdr_script_needs_start(tmp_path):
    write_wrdata(tmp_path / "sfdr_wave.txt", *sine_wave())
    assert run("lodsah.post_sfdr", tmp_path).returncode != 0


RISE = 1.2e-6
FALL = 3.6e-6
FINAL_AFTER = 2.09e-6
WINDOW = 94e-9


def settle_wave(rise=RISE, fall=FALL, tau=5e-9, tail=0.0, tail_tau=300e-9, clock_drop=None):
    """Output steps of 1.2 V with a fast settling and an optional slow tail, and the hold clock.

    The clock is held high from each step to 2.1 us after it and toggles at 5 MHz elsewhere.
    """
    dense = [np.arange(step, step + 200e-9, 0.05e-9) for step in (rise, fall)]
    coarse = np.arange(0, fall + 2.2e-6, 10e-9)
    time = np.unique(np.concatenate([coarse, *dense]))
    value = np.full(time.size, -0.6)
    for step, sign in ((rise, 1.0), (fall, -1.0)):
        after = time >= step
        elapsed = time[after] - step
        value[after] = sign * (0.6 - 1.2 * np.exp(-elapsed / tau) - tail * np.exp(-elapsed / tail_tau))
    clock = np.where((time % 200e-9) >= 100e-9, 1.8, 0.0)
    for step in (rise, fall):
        clock[(time >= step) & (time <= step + 2.1e-6)] = 1.8
    if clock_drop is not None:
        clock[(time >= clock_drop) & (time < clock_drop + 20e-9)] = 0.0
    return time, value, clock


def expected_ns(tau=5e-9, tail=0.0, tail_tau=300e-9):
    # solve |error against the value at FINAL_AFTER| = 0.6 mV by bisection
    def error(elapsed):
        final = 0.6 - 1.2 * math.exp(-FINAL_AFTER / tau) - tail * math.exp(-FINAL_AFTER / tail_tau)
        now = 0.6 - 1.2 * math.exp(-elapsed / tau) - tail * math.exp(-elapsed / tail_tau)
        return abs(now - final) - 0.6e-3
    low, high = 1e-9, WINDOW
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if error(middle) > 0 else (low, middle)
    return low * 1e9


def settling_figures(output):
    lines = output.strip().splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["settle_time_ns", "settle_time_ns", "final_difference_uv", "final_difference_uv"]
    values = [float(line.split(" = ")[1]) for line in lines]
    return values[:2], values[2:]


def run_settling(folder, *extra):
    return run("lodsah.post_settling", folder, "--rise", str(RISE), "--fall", str(FALL),
               "--window", str(WINDOW), "--final-after", str(FINAL_AFTER), *extra)


def test_settling_script(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    result = run_settling(tmp_path)
    assert result.returncode == 0, result.stderr
    times, differences = settling_figures(result.stdout)
    assert times == pytest.approx([5 * math.log(2000)] * 2, abs=0.01)
    assert differences == pytest.approx([0.0, 0.0], abs=0.01)


@pytest.mark.parametrize("tail", [0.5e-3, -0.5e-3])
def test_settling_script_counts_a_slow_tail(tmp_path, tail):
    # a 0.5 mV tail of 300 ns is still 0.37 mV off at 94 ns, so the window's end is no final value
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave(tail=tail))
    result = run_settling(tmp_path)
    assert result.returncode == 0, result.stderr
    times, differences = settling_figures(result.stdout)
    expected = expected_ns(tail=tail)
    assert times == pytest.approx([expected] * 2, abs=0.02)
    assert (expected > 40) if tail > 0 else (expected < 36)
    offset_uv = -tail * (math.exp(-WINDOW / 300e-9) - math.exp(-FINAL_AFTER / 300e-9)) * 1e6
    assert differences == pytest.approx([offset_uv, -offset_uv], abs=0.05)


def test_settling_script_reports_each_step_in_time_order(tmp_path):
    time, value, clock = settle_wave()
    _, slow_value, _ = settle_wave(tau=10e-9)
    value = np.where(time >= FALL, slow_value, value)
    write_wrdata(tmp_path / "settle_wave.txt", time, value, clock)
    result = run("lodsah.post_settling", tmp_path, "--fall", str(FALL), "--rise", str(RISE),
                 "--window", str(WINDOW), "--final-after", str(FINAL_AFTER))
    assert result.returncode == 0, result.stderr
    times, _ = settling_figures(result.stdout)
    assert times == pytest.approx([5 * math.log(2000), 10 * math.log(2000)], abs=0.02)


def test_settling_script_unsettled_at_window_end(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave(tau=20e-9))
    result = run_settling(tmp_path)
    assert result.returncode != 0
    assert "has not settled" in result.stderr and result.stdout == ""


def test_settling_script_swapped_edges(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    result = run("lodsah.post_settling", tmp_path, "--rise", str(FALL), "--fall", str(RISE),
                 "--window", str(WINDOW), "--final-after", str(FINAL_AFTER))
    assert result.returncode != 0
    assert "not a" in result.stderr and result.stdout == ""


def test_settling_script_clock_must_stay_held(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave(clock_drop=FALL + 1e-6))
    result = run_settling(tmp_path)
    assert result.returncode != 0
    assert "clock falls" in result.stderr and result.stdout == ""


def test_settling_script_needs_clock_vector(tmp_path):
    time, value, _ = settle_wave()
    write_wrdata(tmp_path / "settle_wave.txt", time, value)
    result = run_settling(tmp_path)
    assert result.returncode != 0
    assert "vector 2" in result.stderr and result.stdout == ""


def test_settling_script_missing_file_and_arguments(tmp_path):
    missing = run_settling(tmp_path)
    assert missing.returncode != 0 and "not found" in missing.stderr
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    no_steps = run("lodsah.post_settling", tmp_path, "--final-after", str(FINAL_AFTER))
    assert no_steps.returncode != 0 and "--rise or --fall" in no_steps.stderr
    no_final = run("lodsah.post_settling", tmp_path, "--rise", str(RISE))
    assert no_final.returncode != 0 and "--final-after" in no_final.stderr
    short_final = run_settling(tmp_path, "--final-after", "50e-9")
    assert short_final.returncode != 0 and "must lie beyond" in short_final.stderr


def test_settling_script_truncated_before_the_final_value(tmp_path):
    path = tmp_path / "settle_wave.txt"
    time, value, clock = settle_wave()
    keep = time < FALL + 1e-6
    write_wrdata(path, time[keep], value[keep], clock[keep])
    result = run_settling(tmp_path)
    assert result.returncode != 0
    assert "final value at" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("damage, message", [("nan", "non-finite"), ("0.6e-0x", "cannot parse"),
                                             ("", "columns")])
def test_settling_script_garbled_line(tmp_path, damage, message):
    path = tmp_path / "settle_wave.txt"
    write_wrdata(path, *settle_wave())
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    lines[700] = " ".join(fields[:3] + ([damage] if damage else []))
    path.write_text("\n".join(lines) + "\n")
    result = run_settling(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr and "line 701" in result.stderr
