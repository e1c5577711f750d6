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


def settle_wave(rise=1.2e-6, fall=2.4e-6, tau=5e-9):
    dense = [np.arange(step, step + 200e-9, 0.05e-9) for step in (rise, fall)]
    coarse = np.arange(0, 3.6e-6, 10e-9)
    time = np.unique(np.concatenate([coarse, *dense]))
    value = np.full(time.size, -0.6)
    after_rise = (time >= rise) & (time < fall)
    value[after_rise] = 0.6 - 1.2 * np.exp(-(time[after_rise] - rise) / tau)
    after_fall = time >= fall
    value[after_fall] = -0.6 + 1.2 * np.exp(-(time[after_fall] - fall) / tau)
    return time, value


def expected_ns(tau=5e-9, window=190e-9):
    return -tau * math.log(0.6e-3 / 1.2 + math.exp(-window / tau)) * 1e9


def test_settling_script(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    result = run("lodsah.post_settling", tmp_path, "--rise", "1.2e-6", "--fall", "2.4e-6", "--window", "190e-9")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 2
    for line in lines:
        name, text = line.split(" = ")
        assert name == "settle_time_ns"
        assert float(text) == pytest.approx(expected_ns(), abs=0.01)


def test_settling_script_reports_each_step_in_time_order(tmp_path):
    time, value = settle_wave()
    slow_time, slow_value = settle_wave(tau=10e-9)
    value = np.where(time >= 2.4e-6, np.interp(time, slow_time, slow_value), value)
    write_wrdata(tmp_path / "settle_wave.txt", time, value)
    result = run("lodsah.post_settling", tmp_path, "--fall", "2.4e-6", "--rise", "1.2e-6")
    assert result.returncode == 0, result.stderr
    values = [float(line.split(" = ")[1]) for line in result.stdout.strip().splitlines()]
    assert values == pytest.approx([expected_ns(), expected_ns(tau=10e-9)], abs=0.01)


def test_settling_script_swapped_edges(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    result = run("lodsah.post_settling", tmp_path, "--rise", "2.4e-6", "--fall", "1.2e-6")
    assert result.returncode != 0
    assert "not a" in result.stderr and result.stdout == ""


def test_settling_script_missing_file_and_steps(tmp_path):
    missing = run("lodsah.post_settling", tmp_path, "--rise", "1.2e-6")
    assert missing.returncode != 0 and "not found" in missing.stderr
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    no_steps = run("lodsah.post_settling", tmp_path)
    assert no_steps.returncode != 0 and "--rise or --fall" in no_steps.stderr


def test_settling_script_step_beyond_data(tmp_path):
    write_wrdata(tmp_path / "settle_wave.txt", *settle_wave())
    result = run("lodsah.post_settling", tmp_path, "--rise", "1.2e-6", "--fall", "3.5e-6")
    assert result.returncode != 0
    assert "not inside the data" in result.stderr and result.stdout == ""
