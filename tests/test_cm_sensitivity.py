import math

import pytest

from lodsah import cm_sensitivity as cms

FLAT = """* flat
.subckt ota_core inp inn outp outn cmfb vcmi vocm vcbias vdd vss
xa d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb d2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr s vss vss sky130_fd_pr__res_high_po w=0.69 l=21
.ends ota_core
"""


def test_gate_sources_go_in_series_with_each_mos_gate_only():
    text, devices = cms.with_gate_sources(FLAT)
    assert devices == [("xa", "sky130_fd_pr__nfet_01v8", 4.0, 1.0), ("xb", "sky130_fd_pr__pfet_01v8_lvt", 16.0, 1.0)]
    assert "xa d g_xa s vss sky130_fd_pr__nfet_01v8" in text
    assert "vos_xa g_xa g 0" in text and "vos_xb g_xb g2 0" in text
    assert "xr s vss vss sky130_fd_pr__res_high_po w=0.69 l=21" in text
    assert "vos_xr" not in text


def test_a_netlist_without_mos_fails():
    with pytest.raises(cms.SensitivityError):
        cms.with_gate_sources(".subckt x a b\nxr a b b sky130_fd_pr__res_high_po w=1 l=1\n.ends\n")


def test_matching_constants_are_read_from_the_kit_file(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    assert cms.matching_constants(path) == {"sky130_fd_pr__nfet_01v8": 3.356e-3,
                                            "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2}
    path.write_text("nothing here\n")
    with pytest.raises(cms.SensitivityError):
        cms.matching_constants(path)


def test_a_log_with_a_missing_operating_point_fails():
    log = "cm_error = 1.0e-03\nop simulation(s) aborted\n"
    assert cms.read_values(log, 1, "log") == [1e-3]
    with pytest.raises(cms.SensitivityError):
        cms.read_values(log, 2, "log")


def test_spread_is_the_root_sum_of_squares_of_slope_times_pelgrom_sigma():
    constants = {"sky130_fd_pr__nfet_01v8": 4e-3, "sky130_fd_pr__pfet_01v8": 3e-3}
    rows = [("xa", "sky130_fd_pr__nfet_01v8", 4.0, 1.0, 2.0),   # 4 mV / 2 um = 2 mV, times 2
            ("xb", "sky130_fd_pr__pfet_01v8", 1.0, 1.0, -1.0)]  # 3 mV, times 1
    text = cms.report(1e-3, rows, constants, [], "a test run")
    assert f"sigma {math.hypot(4.0, 3.0):.2f} mV over 2 devices" in text
    assert text.index("   * - xa") < text.index("   * - xb")


def test_a_model_without_a_matching_constant_fails():
    with pytest.raises(cms.SensitivityError):
        cms.report(0.0, [("xa", "sky130_fd_pr__nfet_01v8_nokit", 1.0, 1.0, 1.0)], {}, [], "run")


def test_line_currents_are_read_in_order_and_a_missing_one_fails():
    log = "\n".join(f"abs(@m.xdut.{name}.msky130_fd_pr__nfet_01v8[id]) = {index + 1}.0e-06"
                    for index, (name, _) in enumerate(cms.LINES))
    currents = cms.read_currents(log, "log")
    assert [name for name, _, _ in currents] == [name for name, _ in cms.LINES]
    assert currents[0][2] == pytest.approx(1e-6) and currents[-1][2] == pytest.approx(len(cms.LINES) * 1e-6)
    with pytest.raises(cms.SensitivityError):
        cms.read_currents(log.split("\n", 1)[1], "log")


def test_the_header_is_the_kits_typical_section_with_mismatch_for_the_monte_carlo():
    assert cms.header(False).splitlines()[1].endswith("sky130.lib.spice tt")
    assert cms.header(True).splitlines()[1].endswith("sky130.lib.spice tt_mm")
