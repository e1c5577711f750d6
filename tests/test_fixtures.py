"""The generated bench fixtures match their generators."""

from pathlib import Path

from lodsah import flat_core, netlist_find, nodeset_fixture, probed_netlist

ROOT = Path(__file__).resolve().parent.parent


def test_probed_netlist_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert probed_netlist.main(["--check"]) == 0


def test_nodeset_fixture_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert nodeset_fixture.main(["--check"]) == 0


def test_nodeset_fixture_covers_the_held_nets(monkeypatch):
    monkeypatch.chdir(ROOT)
    nets = nodeset_fixture.bench_nets()
    for net in ("outp", "outn", "cmfb", "xdut.top_p", "xdut.xshort.gate", "xdut.xota.xbias_core"):
        assert net in nets
    for net in ("0", "vdd", "phi1"):
        assert net not in nets


def test_stale_nodeset_fixture_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    stale = tmp_path / "nodesets.spice"
    stale.write_text("* stale\n")
    assert nodeset_fixture.main(["--check", "--out", str(stale)]) == 1


def test_flat_core_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert flat_core.main(["--check"]) == 0


def test_flat_core_names_inner_nets_as_the_extraction(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = flat_core.flat_text()
    assert "xcnp_xm0 outp xcnp_u foldp vss" in text
    assert ".subckt" in text and " xcnp.u " not in text


def test_series_resistor_nets_are_left_out():
    netlist = netlist_find.Netlist()
    netlist_find.parse_text("""\
r1 a b 1k
xr2 b c vss sky130_fd_pr__res_high_po w=0.69 l=10
xr3 c d vss sky130_fd_pr__res_high_po w=0.69 l=10
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
""", "<test>", netlist)
    devices, _ = netlist_find.flatten(netlist)
    # b and c lie between two resistors only; a ends the chain and d reaches a transistor
    assert nodeset_fixture.series_resistor_nets(devices) == {"b", "c"}
