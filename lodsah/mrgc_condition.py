# MRGC design condition in the hold state

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lodsah import netlist_find
from lodsah.netlist_find import DeviceNotFound, NetlistError
from lodsah.worst import pick_worst

MRGC_CELLS = ("mrgc_n", "mrgc_p")
RAIL_NETS = {"vdd", "vss"}
KIT_PREFIXES = ("sky130_fd_pr__",)
EXPECTED_MRGCS = 4
OUTPUT_ERROR_LIMIT_MV = 10.0
RIPPLE_LIMIT_MV = 10.0
HELD_MARKER = "mrgc bench: held operating point"
HELD_END_MARKER = "mrgc bench: operating point done"
VALUE_LINE = re.compile(r"^\s*(value_\d+)\s*=\s*(\S+)\s*$")

WHOLE_CIRCUIT = """\
* supply, hold-phase clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {{vdd}}
xphases phi1 phi2 phi1_n phi2_n phases phi1_dc=0 phi2_dc={{vdd}}
vinp inp_source 0 dc {{vdd/2}}
vinn inn_source 0 dc {{vdd/2}}
rinp inp_source inp 50
rinn inn_source inn 50
xdut inp inn outp outn phi1 phi2 vdd 0 ota_outp ota_outn ota_cmfb cmfb {top}
xloads outp outn phi1 phi2 phi1_n phi2_n vdd 0 adc_loads

.options method=gear
"""

# The hold_paths fixture supplies the 1 Gohm paths, the servos and the vhold sources.
WHOLE_PRELUDE = """\
* clocked transient late in the 16th hold, after the CMFB has settled from power-up
tran 0.1n 3.19u 0 0.5n
let last = length(time) - 1
let tran_cm = (v(outp)[last] + v(outn)[last])/2
let tran_top = (v(xdut.top_p)[last] + v(xdut.top_n)[last])/2
let tran_cmfb = v(cmfb)[last]
alter vtarget_cm dc = $&tran_cm
alter vtop_cm dc = $&tran_top
alter vcmfb_level dc = $&tran_cmfb
set target_p = "$&tran_cm"
set target_n = "$&tran_cm"

* an output that still moves late in the hold gives no operating point to hold
meas tran hold_ripple_p pp v(outp) from=3.17u to=3.19u
meas tran hold_ripple_n pp v(outn) from=3.17u to=3.19u
set ripple_p = "$&hold_ripple_p"
set ripple_n = "$&hold_ripple_n"

* hold the charge-held switch nodes at their transient values
if $?hold_nodes
  let index = 1
  foreach node $hold_nodes
    let held = v($node)[last]
    set source = "$&index"
    alter vhold_$source dc = $&held
    let index = index + 1
  end
else
  echo "error: hold_nodes is not set, so the charge-held switch nodes float"
  quit 2
end
"""

OTA_CIRCUIT = """\
* supply and OTA in its hold loading
vdd vdd 0 {{vdd}}
xota top_n top_p outp outn cmfb vcmi vocm vcbias vdd 0 {top}
rload_p outp load_p 100
cload_p load_p 0 1p
rload_n outn load_n 100
cload_n load_n 0 1p
cflip_p outp top_p 1.5p
cflip_n outn top_n 1.5p

* Set the CMFB level ideally through 1 Gohm but couple the outputs through the
* sense capacitors only, because an ideal CMFB at every frequency masks the mrgc_n loop margin.
ecmfb cmfb_level 0 value={{v(vcbias)+20*((v(outp)+v(outn))/2-v(vocm))}}
rcmfb cmfb_level cmfb 1g
csense_p outp cmfb 0.1p
csense_n outn cmfb 0.1p

* top plates held through 1 Gohm by a slow differential servo
eservo_diff servo_diff 0 value={{v(outp)-v(outn)}}
rservo_diff servo_diff servo_slow 1g
cservo_diff servo_slow 0 10
etop_p hold_top_p 0 value={{v(vcmi)+v(servo_slow)/2}}
etop_n hold_top_n 0 value={{v(vcmi)-v(servo_slow)/2}}
rhold_top_p hold_top_p top_p 1g
rhold_top_n hold_top_n top_n 1g
"""


class BenchError(RuntimeError):
    """A bench that cannot give a trustworthy figure."""


@dataclass
class Setup:
    directory: Path
    header: Path
    cells: Path
    root: Path
    ota_alone: bool


@dataclass
class Mrgc:
    path: str
    cell: str
    s: str
    t: str
    u: str


def progress(message):
    print(f"{Path(sys.argv[0]).stem if sys.argv[0] else 'mrgc'}: {message}", file=sys.stderr, flush=True)


def setup(ota_alone=False):
    """Run folder and inputs from the sign-off environment."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    directory.mkdir(parents=True, exist_ok=True)
    return Setup(directory, header, cells, Path.cwd().resolve(), ota_alone)


def include_files(settings):
    """Files the decks include after the header, in order."""
    cells = netlist_find.read_files([settings.cells])
    files = [settings.cells]
    if "ota_core" not in cells.subcircuits:
        files.append(settings.root / "netlist" / "ota_core.spice")
    if not settings.ota_alone:
        fixtures = settings.root / "bench" / "fixtures"
        files += [fixtures / "stimulus.spice", fixtures / "adc_load.spice",
                  fixtures / "lodsah_probed.spice", fixtures / "hold_paths.spice"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return files


def top_cell(settings):
    return "ota_core" if settings.ota_alone else "lodsah_probed"


def top_instance(settings):
    return "xota" if settings.ota_alone else "xdut"


def circuit_text(settings, top, extra_files=(), extra_lines=""):
    """Deck body without its control block."""
    includes = [f".include {settings.header}"]
    includes += [f".include {path}" for path in include_files(settings)]
    includes += [f".include {path}" for path in extra_files]
    template = OTA_CIRCUIT if settings.ota_alone else WHOLE_CIRCUIT
    return "\n".join(includes) + "\n\n" + template.format(top=top) + extra_lines


def circuit_netlist(settings, text, deck_path):
    """Parse a deck body, skipping the model header."""
    skipped = f".include {settings.header}"
    body = "\n".join(line for line in text.splitlines() if line.strip() != skipped)
    return netlist_find.parse_text("title\n" + body, str(deck_path), title=True)


def held_op_control(settings):
    """Control lines that bring the circuit to its held operating point."""
    lines = ["set num_threads=1", "set numdgt=12"]
    if not settings.ota_alone:
        lines.append(WHOLE_PRELUDE)
    lines.append(f'echo "{HELD_MARKER}"')
    lines.append("op")
    lines.append(f'echo "{HELD_END_MARKER}"')
    if settings.ota_alone:
        lines.append("let target_p = v(vocm)\nlet target_n = v(vocm)")
    else:
        lines.append("let target_p = $target_p\nlet target_n = $target_n")
        lines.append("let ripple_p = $ripple_p\nlet ripple_n = $ripple_n")
    lines.append("let output_p = v(outp)\nlet output_n = v(outn)")
    return "\n".join(lines) + "\n"


def follower_loops(devices):
    """(s, t, u) of every loop where M2 senses s onto t, M3 follows t onto u and M0 is gated by u from s."""
    by_gate = {}
    for device in devices:
        if device.is_mos:
            by_gate.setdefault(device.gate, []).append(device)
    loops = {}
    for candidate in (device for device in devices if device.is_mos):
        t = candidate.gate
        for s in candidate.channel - {t}:
            u = candidate.other_channel(s)
            if u == s or u == t:
                continue
            cascode = any(s in device.channel for device in by_gate.get(u, []))
            booster = any(t in device.channel for device in by_gate.get(s, []))
            if cascode and booster:
                loops[(s, t, u)] = candidate
    return loops


def locate_mrgcs(devices, instances):
    """MRGCs found by their device loops, named after their instances where the hierarchy has them."""
    loops = follower_loops(devices)
    named = {}
    for instance in instances:
        if instance.cell not in MRGC_CELLS:
            continue
        try:
            nets = tuple(instance.nets[name] for name in ("s", "t", "u"))
        except KeyError as error:
            raise DeviceNotFound(f"{instance.path} ({instance.cell}) has no net {error.args[0]}") from None
        named[nets] = Mrgc(instance.path, instance.cell, *nets)

    # every named MRGC must show its loop, and no loop may lie outside them
    if named and set(named) != set(loops):
        unmatched = [named[nets].path for nets in named if nets not in loops]
        stray = [f"{loops[nets].path} (t {nets[1]})" for nets in loops if nets not in named]
        raise DeviceNotFound(f"MRGC instances and device loops disagree: "
                             f"without a loop {', '.join(unmatched) or 'none'}, "
                             f"outside an instance {', '.join(stray) or 'none'}")
    found = list(named.values()) if named else \
        [Mrgc(device.path, "found by its device loop", *nets) for nets, device in loops.items()]
    if len(found) != EXPECTED_MRGCS:
        names = ", ".join(mrgc.path for mrgc in found) or "none"
        raise DeviceNotFound(f"expected {EXPECTED_MRGCS} MRGCs, found {names}")
    return found


def follower(devices, mrgc):
    return netlist_find.find_one(devices, f"{mrgc.path} follower M3", gate=mrgc.t, channel=mrgc.u)


def mrgc_devices(devices, mrgc):
    """Every device that sets a term, found by its terminal nets.

    A dummy whose drain and source are one net carries no current and adds no conductance, so it is left out.
    """
    devices = [device for device in devices if not device.is_mos or device.drain != device.source]
    m3 = follower(devices, mrgc)
    cascode = netlist_find.find_some(devices, f"{mrgc.path} cascode M0", gate=mrgc.u, channel=mrgc.s)
    at_s = netlist_find.find_some(devices, f"{mrgc.path} sinks and input device at s",
                                  channel=mrgc.s, exclude=[m3, *cascode])
    at_u = netlist_find.find_some(devices, f"{mrgc.path} current source at u", channel=mrgc.u, exclude=[m3])
    stacked = [device for device in at_s if not is_rail(device.other_channel(mrgc.s))]
    resistors = {device.path: degeneration(devices, device.other_channel(mrgc.s)) for device in stacked}
    return {
        "booster": netlist_find.find_one(devices, f"{mrgc.path} booster input M2", gate=mrgc.s, channel=mrgc.t),
        "follower": m3,
        "at_t": netlist_find.find_some(devices, f"{mrgc.path} devices at t", channel=mrgc.t),
        "at_s": at_s,
        "at_u": at_u,
        "below_u": below(devices, mrgc, at_u, "current-source devices below the follower's cascode"),
        "tails": {device.path: below(devices, mrgc, [device], "tail source of the input device")
                  for device in stacked if not resistors[device.path]},
        "degenerated": {path: found for path, found in resistors.items() if found},
    }


def degeneration(devices, net):
    """Resistors from net to a rail, which degenerate the device whose source is on net."""
    found = []
    for device in devices:
        if device.is_mos or "res" not in device.model or net not in device.nets[:2]:
            continue
        if is_rail(device.nets[1] if device.nets[0] == net else device.nets[0]):
            found.append(device)
    return found


def is_rail(net):
    return net in netlist_find.GROUND_NETS or net.rsplit(".", 1)[-1] in RAIL_NETS


def below(devices, mrgc, upper, what):
    """Devices that feed a stacked device from the rail side, or none when it sits on a rail.

    For a cascode on u these are the current source under it; for an input device on s they
    are the tail source on its common source (the other input device is left out).
    """
    if len(upper) != 1:
        return []
    device = upper[0]
    net = device.other_channel(device.drain if device.drain in (mrgc.s, mrgc.u) else device.source)
    if is_rail(net):
        return []
    found = [other for other in netlist_find.find(devices, channel=net, exclude=[device])
             if is_rail(other.other_channel(net))]
    if not found:
        raise DeviceNotFound(f"{mrgc.path}: {what} on {net}: no device from there to a rail")
    return found


class ValueTable:
    """Numbered ngspice vectors printed after the operating point."""

    def __init__(self):
        self.expressions = []

    def add(self, expression):
        if expression not in self.expressions:
            self.expressions.append(expression)
        return f"value_{self.expressions.index(expression)}"

    def control(self):
        lines = []
        for index, expression in enumerate(self.expressions):
            lines.append(f"let value_{index} = {expression}")
            lines.append(f"print value_{index}")
        return "\n".join(lines) + "\n"

    def read(self, log_text):
        values = {}
        for line in log_text.splitlines():
            match = VALUE_LINE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        missing = [f"{expression}" for index, expression in enumerate(self.expressions)
                   if f"value_{index}" not in values]
        if missing:
            raise BenchError(f"ngspice gave no value for {', '.join(missing[:5])}"
                             + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
        result = {}
        for index, expression in enumerate(self.expressions):
            value = values[f"value_{index}"]
            if not math.isfinite(value):
                raise BenchError(f"{expression} is {value}")
            result[expression] = value
        return result


def voltage(net):
    return "0" if net in netlist_find.GROUND_NETS else f"v({net})"


def request_terms(table, terms):
    """Ask for every operating-point value the terms need."""
    tails = [device for group in terms["tails"].values() for device in group]
    resistors = [device for group in terms.get("degenerated", {}).values() for device in group]
    for device in [terms["booster"], terms["follower"], *terms["at_t"], *terms["at_s"], *terms["at_u"],
                   *terms["below_u"], *tails]:
        for parameter in ("gm", "gds", "gmbs", "id"):
            table.add(device.vector(parameter))
        for net in device.nets[:4]:
            table.add(voltage(net))
    for device in resistors:
        for net in device.nets[:2]:
            table.add(voltage(net))


def drain_conductance(values, device, net):
    """gds of a device seen at net, which must be its drain in operation."""
    other = device.other_channel(net)
    here, there = values[voltage(net)], values[voltage(other)]
    conducting_drain = here >= there if device.polarity == "n" else here <= there
    if not conducting_drain:
        raise BenchError(f"{device.path} has its source, not its drain, on {net} "
                         f"({here:.4f} V against {there:.4f} V)")
    return values[device.vector("gds")]


def condition_terms(values, mrgc, terms):
    """Terms of rho = r_y / (gm2 r_x r_o1) and the follower gain."""
    booster, m3 = terms["booster"], terms["follower"]
    gm2 = values[booster.vector("gm")]
    g_x = sum(drain_conductance(values, device, mrgc.t) for device in terms["at_t"])
    degenerated = terms.get("degenerated", {})
    g_o1 = sum(degenerated_conductance(values, device, mrgc.s, degenerated[device.path])
               if device.path in degenerated else drain_conductance(values, device, mrgc.s)
               for device in terms["at_s"])
    g_o1_cm = sum(degenerated_conductance(values, device, mrgc.s, degenerated[device.path])
                  if device.path in degenerated
                  else common_mode_conductance(values, device, mrgc.s, terms["tails"].get(device.path, []))
                  for device in terms["at_s"])
    g_y = source_conductance(values, mrgc.u, terms["at_u"], terms["below_u"])

    # check that the follower returns its current into s
    drain_conductance(values, m3, mrgc.s)

    # the follower's body term drops out when its well sits on u
    gm3 = values[m3.vector("gm")]
    body = values[m3.vector("gmbs")] if m3.bulk != mrgc.u else 0.0
    gain = gm3 / (gm3 + body + values[m3.vector("gds")] + g_y)

    for name, conductance in (("gm2", gm2), ("r_x", g_x), ("r_o1", g_o1), ("r_o1 common", g_o1_cm), ("r_y", g_y)):
        if not conductance > 0:
            raise BenchError(f"{mrgc.path}: {name} conductance is {conductance}")
    r_x, r_y = 1 / g_x, 1 / g_y
    figures = {}
    for mode, g_s in (("differential", g_o1), ("common", g_o1_cm)):
        r_o1 = 1 / g_s
        ratio = r_y / (gm2 * r_x * r_o1)
        margin = 1 / gain - 1 / ratio
        figures[mode] = {
            "condition_ratio": ratio,
            "gm2_us": gm2 * 1e6,
            "rx_kohm": r_x / 1e3,
            "ro1_kohm": r_o1 / 1e3,
            "ry_kohm": r_y / 1e3,
            "follower_gain": gain,
            "improvement": 1 / margin if margin else math.inf,
        }
    return figures


def source_conductance(values, u, at_u, below_u):
    """Conductance of the follower's source at u, cascoded or not."""
    if not below_u:
        return sum(drain_conductance(values, device, u) for device in at_u)

    # cascode over its current source: r_y = r_oc + r_ob + (gm_c + gmb_c) r_oc r_ob
    cascode = at_u[0]
    lower = cascode.other_channel(u)
    g_c = drain_conductance(values, cascode, u)
    g_b = sum(drain_conductance(values, device, lower) for device in below_u)
    gm_c = values[cascode.vector("gm")]
    gmb_c = values[cascode.vector("gmbs")] if cascode.bulk != lower else 0.0
    r_c, r_b = 1 / g_c, 1 / g_b
    return 1 / (r_c + r_b + (gm_c + gmb_c) * r_c * r_b)


def degenerated_conductance(values, device, s, resistors):
    """Drain conductance at s of a device over resistors to its rail.

    The resistance is read from the operating point as the voltage across the
    resistors over the device's current: r_out = r_o (1 + (gm + gmb) R) + R.
    """
    g_d = drain_conductance(values, device, s)
    source = device.other_channel(s)
    rails = {net for resistor in resistors for net in resistor.nets[:2] if net != source}
    if len(rails) != 1:
        raise BenchError(f"{device.path}: its degeneration reaches {len(rails)} rails, expected one")
    current = abs(values[device.vector("id")])
    if not current > 0:
        raise BenchError(f"{device.path} carries no current, so its degeneration cannot be read")
    resistance = abs(values[voltage(source)] - values[voltage(rails.pop())]) / current
    body = values[device.vector("gmbs")] if device.bulk != source else 0.0
    r_o = 1 / g_d
    return 1 / (r_o * (1 + (values[device.vector("gm")] + body) * resistance) + resistance)


def common_mode_conductance(values, device, s, tail):
    """Drain conductance at s when both inputs move together.

    An input device shares its source with its twin, so in common mode each sees twice the
    tail source's resistance as degeneration. A device with its source on a rail is unchanged.
    """
    g_d = drain_conductance(values, device, s)
    if not tail:
        return g_d
    source = device.other_channel(s)
    g_tail = sum(drain_conductance(values, other, source) for other in tail)
    body = values[device.vector("gmbs")] if device.bulk != source else 0.0
    transconductance = values[device.vector("gm")] + body + g_d
    return g_d / (1 + transconductance * 2 / g_tail)


def run_ngspice(deck_path, log_path, held=True):
    """Run one batch deck and return its log text, failing on any error.

    With held, the log must also show the held operating point, found by Newton.
    """
    progress(f"running ngspice on {deck_path.name}")
    # Unbuffer ngspice so that its notes land after the marker they follow.
    command = ["ngspice", "-b", deck_path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-o0", "-e0"] + command
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or "no error line"
        raise BenchError(f"ngspice failed on {deck_path.name} (exit {result.returncode}): {shown}; see {log_path}")
    if held:
        check_held_log(text, log_path)
    return text


def check_held_log(text, log_path):
    """Fail unless Newton found the held operating point, without the transient fallback."""
    held = text.split(HELD_MARKER, 1)
    if len(held) != 2 or HELD_END_MARKER not in held[1]:
        raise BenchError(f"{log_path} never reached the held operating point")

    # Later analyses may use the fallback, and are judged on their own.
    if "transient op" in held[1].split(HELD_END_MARKER, 1)[0].lower():
        raise BenchError(f"the held operating point in {log_path} came from ngspice's transient fallback")


def check_names(settings):
    names = ["target_p", "target_n", "output_p", "output_n"]
    return names if settings.ota_alone else names + ["ripple_p", "ripple_n"]


def check_outputs(values):
    """Output error of the held operating point and late-hold ripple, in mV."""
    _, error = pick_worst([("outp", abs(values["output_p"] - values["target_p"])),
                           ("outn", abs(values["output_n"] - values["target_n"]))], "max")
    figures = {"output_error_mv": error * 1e3}
    if not figures["output_error_mv"] <= OUTPUT_ERROR_LIMIT_MV:
        raise BenchError(f"the held operating point misses its output levels by "
                         f"{figures['output_error_mv']:.3f} mV (limit {OUTPUT_ERROR_LIMIT_MV:g} mV)")
    if "ripple_p" in values:
        _, ripple = pick_worst([("outp", values["ripple_p"]), ("outn", values["ripple_n"])], "max")
        figures["hold_ripple_mv"] = ripple * 1e3
        if not figures["hold_ripple_mv"] <= RIPPLE_LIMIT_MV:
            raise BenchError(f"the outputs still move by {figures['hold_ripple_mv']:.3f} mV peak to peak "
                             f"late in the hold (limit {RIPPLE_LIMIT_MV:g} mV), so the transient has not settled")
    return figures


def parse_arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--ota-alone", action="store_true",
                        help="design aid: the OTA with an ideal CMFB level and servo in place of the whole S/H")
    return parser.parse_args(argv)


def measure(settings):
    deck_path = settings.directory / "mrgc_condition.cir"
    log_path = settings.directory / "mrgc_condition.log"

    # find the MRGCs and their devices
    body = circuit_text(settings, top_cell(settings))
    devices, instances = netlist_find.flatten(circuit_netlist(settings, body, deck_path), leaves=KIT_PREFIXES)
    devices = netlist_find.merge_parallel(devices)
    mrgcs = locate_mrgcs(devices, instances)
    table = ValueTable()
    for name in check_names(settings):
        table.add(name)
    found = []
    for mrgc in mrgcs:
        terms = mrgc_devices(devices, mrgc)
        request_terms(table, terms)
        found.append((mrgc, terms))
        progress(f"{mrgc.path}: M2 {terms['booster'].path}, M3 {terms['follower'].path}, "
                 f"{len(terms['at_t'])} at t, {len(terms['at_s'])} at s, {len(terms['at_u'])} at u")

    # write and run the deck
    deck = ["LODSAH MRGC design condition in the hold state", body, ".control",
            held_op_control(settings), table.control(), "quit 0", ".endc", ".end", ""]
    deck_path.write_text("\n".join(deck))
    values = table.read(run_ngspice(deck_path, log_path))
    return values, [(mrgc, condition_terms(values, mrgc, terms)) for mrgc, terms in found]


def write_figures(results, stream, checks=None):
    for name, value in (checks or {}).items():
        print(f"{name} = {value:.4f}", file=stream)
    for mrgc, mode, figures in by_mode(results):
        print(f"mrgc {mrgc.path} ({mrgc.cell}) on {mrgc.s}" + (f", {mode} mode" if mode else ""), file=stream)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", file=stream)


def by_mode(results):
    """(mrgc, mode, figures) for results given per MRGC, or per MRGC and mode."""
    for mrgc, figures in results:
        if all(isinstance(value, dict) for value in figures.values()):
            for mode, mode_figures in figures.items():
                yield mrgc, mode, mode_figures
        else:
            yield mrgc, None, figures


def run_bench(name, measure_bench, argv, description):
    """Shared main of the MRGC benches: exit 1 on any failure, figures on stdout."""
    arguments = parse_arguments(argv, description)
    try:
        settings = setup(arguments.ota_alone)
        values, results = measure_bench(settings)
        for mrgc, mode, figures in by_mode(results):
            for figure, value in figures.items():
                if not math.isfinite(value):
                    raise BenchError(f"{mrgc.path}: {figure} is {value}")

        # show the figures of a failed check on stderr only, for diagnosis
        try:
            checks = check_outputs(values)
        except BenchError:
            progress("figures at the rejected operating point, not reported:")
            write_figures(results, sys.stderr)
            raise
    except (BenchError, NetlistError, DeviceNotFound, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    if settings.ota_alone:
        print("design aid: OTA alone with an ideal CMFB level, not the hold state of the whole S/H")
    write_figures(results, sys.stdout, checks)
    return 0


def main(argv=None):
    return run_bench("mrgc_condition", measure, argv, "Terms of the MRGC design condition in the hold state.")


if __name__ == "__main__":
    sys.exit(main())
