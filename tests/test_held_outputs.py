# Held operating-point output checks

import pytest

from lodsah.mrgc_condition import HELD_END_MARKER, HELD_MARKER, BenchError, check_held_log, check_outputs


def levels(error_p, error_n, ripple_p=None, ripple_n=None):
    values = {"target_p": 1.2, "target_n": 0.6, "output_p": 1.2 + error_p, "output_n": 0.6 + error_n}
    if ripple_p is not None:
        values.update(ripple_p=ripple_p, ripple_n=ripple_n)
    return values


@pytest.mark.parametrize("error_p, error_n", [(2e-3, -5e-3), (-5e-3, 2e-3), (5e-3, 2e-3), (2e-3, 5e-3)])
def test_larger_output_error_in_either_order(error_p, error_n):
    assert check_outputs(levels(error_p, error_n))["output_error_mv"] == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("ripple_p, ripple_n", [(0.3e-3, 4e-3), (4e-3, 0.3e-3)])
def test_larger_ripple_in_either_order(ripple_p, ripple_n):
    figures = check_outputs(levels(1e-3, 0.0, ripple_p, ripple_n))
    assert figures["hold_ripple_mv"] == pytest.approx(4.0, abs=1e-9)
    assert figures["output_error_mv"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("error_p, error_n", [(12e-3, 1e-3), (1e-3, -12e-3)])
def test_output_error_over_its_limit_stops_the_bench(error_p, error_n):
    with pytest.raises(BenchError, match="misses its output levels by 12.000 mV"):
        check_outputs(levels(error_p, error_n))


def test_ripple_over_its_limit_stops_the_bench():
    with pytest.raises(BenchError, match="still move by 11.000 mV"):
        check_outputs(levels(0.0, 0.0, 1e-3, 11e-3))


def test_missing_level_fails():
    values = levels(1e-3, 1e-3)
    del values["output_n"]
    with pytest.raises(KeyError):
        check_outputs(values)


# Held operating point in the ngspice log

def held_log(during, after):
    return f"warm-up\n{HELD_MARKER}\n{during}\n{HELD_END_MARKER}\n{after}\n"


def test_newton_operating_point_passes_with_a_later_fallback():
    check_held_log(held_log("Note: Dynamic gmin stepping completed", "Note: Transient op started"), "hold.log")


def test_transient_fallback_at_the_held_operating_point_stops_the_bench():
    with pytest.raises(BenchError, match="transient fallback"):
        check_held_log(held_log("Note: Transient op started", ""), "hold.log")


@pytest.mark.parametrize("text", ["warm-up only\n", f"{HELD_MARKER}\nno end\n"])
def test_log_cut_before_the_held_operating_point_stops_the_bench(text):
    with pytest.raises(BenchError, match="never reached"):
        check_held_log(text, "hold.log")
