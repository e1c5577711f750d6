# MRGC comparison bench: netlist copies and impedance bandwidth

import numpy as np
import pytest

from lodsah import cascode_compare, netlist_find
from lodsah.netlist_find import DeviceNotFound

HALF = """\
xm0n{o} out{o} un{o} sn{o} vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2n{o} tn{o} sn{o} cn{o} vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xm3n{o} sn{o} tn{o} un{o} un{o} sky130_fd_pr__pfet_01v8 w=1 l=1
xmbn{o} un{o} vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xm0p{o} out{o} up{o} sp{o} vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xm2p{o} tp{o} sp{o} cp{o} vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm3p{o} sp{o} tp{o} up{o} up{o} sky130_fd_pr__nfet_01v8 w=1 l=1
xmbp{o} up{o} vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
"""


def cell(drop=None):
    body = HALF.format(o="p") + HALF.format(o="n")
    if drop:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(drop))
    text = f"title\n.subckt ota vb outp outn vdd vss\n{body}\n.ends ota\n"
    return netlist_find.parse_text(text, "test", title=True).subcircuits["ota"]


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_copy_puts_each_cascode_on_its_own_port_and_opens_the_outp_followers():
    text, ports, sides = cascode_compare.split_copy(cell(), "_copy")
    elements = lines_of(text)
    assert elements["xm0np"][1] == "outp_nside"
    assert elements["xm0pn"][1] == "outn_pside"
    assert elements["xm3np"][2] == "tnp_open"
    assert elements["xm3nn"][2] == "tnn"
    assert ports == ["outp_nside", "tnp", "tnp_open", "outp_pside", "tpp", "tpp_open", "outn_nside", "outn_pside"]
    assert sides[("outp", "p")].source == "spp"
    assert text.splitlines()[0] == ".subckt ota_copy vb outp outn vdd vss " + " ".join(ports)


def test_constant_return_copy_moves_each_follower_drain_off_the_cascode_source():
    text, ports, _ = cascode_compare.split_copy(cell(), "_copy", hold_return=True)
    elements = lines_of(text)
    # the outp follower is both opened and moved
    assert elements["xm3np"][1:4] == ["snp_follower", "tnp_open", "unp"]
    assert elements["xm3pn"][1] == "spn_follower"
    assert {"snp", "snp_follower", "spn", "spn_follower"} <= set(ports)


def test_missing_follower_fails():
    with pytest.raises(DeviceNotFound, match="follower"):
        cascode_compare.split_copy(cell(drop="xm3pn"), "_copy")


def test_single_pole_bandwidth():
    frequency = np.logspace(-3, 9, 241)
    magnitude = np.abs(60e6 / (1 + 1j * frequency / 62e3))
    assert cascode_compare.bandwidth(frequency, magnitude, "pole") == pytest.approx(62e3, rel=0.01)
    # a pole twice as high reads twice the bandwidth
    magnitude = np.abs(60e6 / (1 + 1j * frequency / 124e3))
    assert cascode_compare.bandwidth(frequency, magnitude, "pole") == pytest.approx(124e3, rel=0.01)


def test_flat_impedance_has_no_bandwidth():
    frequency = np.logspace(-3, 9, 241)
    with pytest.raises(cascode_compare.BenchError, match="no -3 dB point"):
        cascode_compare.bandwidth(frequency, np.full(frequency.shape, 60e6), "flat")
