# Netlist device finder tests

import pytest
from conftest import CASES

from lodsah import mrgc_condition, netlist_find
from lodsah.netlist_find import DeviceNotFound, NetlistError


@pytest.fixture(scope="module")
def netlist():
    return netlist_find.read_file(CASES / "netlist_find_top.spice", title=True)


@pytest.fixture(scope="module")
def flat(netlist):
    return netlist_find.flatten(netlist)


def test_subcircuits_and_ports(netlist):
    assert sorted(netlist.subcircuits) == ["pair", "stage"]
    assert netlist.subcircuits["stage"].ports == ["in", "out", "bias", "vdd", "vss"]
    assert netlist.subcircuits["stage"].rest == "params: width=2"
    assert sorted(netlist.top.elements) == ["bload", "vbias", "vdd", "xtop"]


def test_continuation_and_comments(netlist):
    _, element = netlist.subcircuits["stage"].elements["xmin"]
    assert element.nodes == ["out", "in", "tail", "vss"]
    assert element.model == "sky130_fd_pr__nfet_01v8"
    assert element.rest == "w={width} l=0.5 nf=2"

    # the instance name split from its nodes still parses
    _, second = netlist.subcircuits["pair"].elements["xsecond"]
    assert second.model == "stage" and second.nodes == ["mid", "b", "bias", "vdd", "vss"]

    # spaced parameters are joined
    _, load = netlist.subcircuits["stage"].elements["xmload"]
    assert load.rest == "w=2 l=1"


def test_flattened_nets(flat):
    devices, instances = flat
    assert [instance.path for instance in instances] == ["xtop", "xtop.xfirst", "xtop.xsecond"]
    paths = {device.path: device for device in devices}
    assert len([device for device in devices if device.is_mos]) == 7

    first = paths["xtop.xfirst.xmin"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("xtop.mid", "in", "xtop.xfirst.tail", "0")
    assert first.chain == [("", "xtop"), ("pair", "xfirst")]
    assert paths["xtop.xsecond.xmload"].polarity == "p"
    assert instances[2].nets["tail"] == "xtop.xsecond.tail"
    assert instances[2].nets["in"] == "xtop.mid"


def test_device_found_by_nets(flat):
    devices, _ = flat
    second = netlist_find.find_one(devices, "second input", gate="xtop.mid", channel="out")
    assert second.path == "xtop.xsecond.xmin"
    assert second.vector("gm") == "@m.xtop.xsecond.xmin.msky130_fd_pr__nfet_01v8[gm]"

    bleed = netlist_find.find_one(devices, "bleeder", gate="bias", drain="xtop.mid")
    assert bleed.vector("gds") == "@m.xtop.mbleed[gds]"

    # the first stage's load and input meet at mid, the bleeder too
    at_mid = netlist_find.find_some(devices, "devices at mid", channel="xtop.mid")
    assert sorted(device.path for device in at_mid) == ["xtop.mbleed", "xtop.xfirst.xmin", "xtop.xfirst.xmload"]
    rest = netlist_find.find(devices, channel="xtop.mid", exclude=[bleed])
    assert bleed not in rest and len(rest) == 2


def test_missing_device_raises(flat):
    devices, _ = flat
    with pytest.raises(DeviceNotFound, match="none"):
        netlist_find.find_one(devices, "absent", gate="xtop.nowhere")
    with pytest.raises(DeviceNotFound):
        netlist_find.find_some(devices, "absent", channel="in")


def test_ambiguous_device_raises(flat):
    devices, _ = flat
    with pytest.raises(DeviceNotFound, match="xtop.mbleed"):
        netlist_find.find_one(devices, "tails", gate="bias")


def test_garbled_line_raises():
    with pytest.raises(NetlistError, match="netlist_find_garbled.spice:4"):
        netlist_find.read_file(CASES / "netlist_find_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("+ w=1\n", "continuation"),
    (".subckt\n", "without a name"),
    (".subckt open a b\nr1 a b 1k\n", "no .ends"),
    (".ends\n", "without .subckt"),
    ("r1 a b {1k\n", "unbalanced"),
    ("m1 d g s w=1\n", "needs 4 nodes"),
    ("m1 d g s b\n", "no model"),
    ("%bad a b\n", "unknown element"),
    (".frobnicate\n", "unknown command"),
])
def test_malformed_text_raises(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist_find.parse_text(text)


def test_undefined_cell_raises():
    lost = netlist_find.parse_text("xlost a b missing_cell\n")
    with pytest.raises(NetlistError, match="missing_cell"):
        netlist_find.flatten(lost, leaves=("sky130_fd_pr__",))


def test_copy_with_replaced_line(netlist):
    stage = netlist.subcircuits["stage"]
    index, element = stage.elements["xmin"]
    nodes = list(element.nodes)
    nodes[1] = "in_open"
    text = stage.copy_text("stage_open", {index: element.text(nodes=nodes)})

    copied = netlist_find.parse_text(text).subcircuits["stage_open"]
    assert copied.ports == stage.ports
    assert copied.elements["xmin"][1].nodes == ["out", "in_open", "tail", "vss"]
    assert copied.elements["xmin"][1].rest == element.rest
    assert copied.elements["xmtail"][1].nodes == stage.elements["xmtail"][1].nodes


def test_flatten_from_a_cell(netlist):
    devices, _ = netlist_find.flatten(netlist, "stage", "xs", ports=["a", "b", "c", "vdd", "0"])
    found = netlist_find.find_one(devices, "input", gate="a")
    assert (found.path, found.drain, found.source) == ("xs.xmin", "b", "xs.tail")


def test_follower_loop_in_a_flat_core():
    flat = netlist_find.read_file(CASES / "netlist_find_flat_mrgc.spice")
    devices, instances = netlist_find.flatten(flat, "core", "xcore", ports=["out", "fold", "vref", "vb", "vdd", "0"])
    assert instances == []
    loops = mrgc_condition.follower_loops(devices)
    assert list(loops) == [("fold", "xcore.n9", "xcore.n7")]
    assert loops[("fold", "xcore.n9", "xcore.n7")].path == "xcore.m7"

    # one loop where the OTA has four stops the bench
    with pytest.raises(DeviceNotFound, match="expected 4 MRGCs"):
        mrgc_condition.locate_mrgcs(devices, instances)


def test_extracted_fingers_merge_into_one_device():
    flat = netlist_find.read_file(CASES / "netlist_find_fingers.spice")
    devices, _ = netlist_find.flatten(flat, "core", "xcore", ports=["out", "fold", "vref", "vb", "vdd", "0"])

    # unmerged, the follower's two fingers read as two devices
    assert len(netlist_find.find(devices, gate="xcore.n9", channel="fold")) == 2
    merged = netlist_find.merge_parallel(devices)
    assert len(merged) == len(devices) - 2

    # the follower's fingers swap drain and source, and still merge
    follower = netlist_find.find_one(merged, "follower", gate="xcore.n9", channel="xcore.n7")
    assert [finger.path for finger in follower.fingers] == ["xcore.x7", "xcore.x8"]
    assert follower.vector("gm") == ("(@m.xcore.x7.msky130_fd_pr__pfet_01v8_lvt[gm]"
                                     " + @m.xcore.x8.msky130_fd_pr__pfet_01v8_lvt[gm])")
    loops = mrgc_condition.follower_loops(merged)
    assert list(loops) == [("fold", "xcore.n9", "xcore.n7")]
