# MRGC against plain regulated cascodes, datasheet runs

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lodsah import netlist_find
from lodsah.mrgc_loops import loop_gain, margin, vector
from lodsah.netlist_find import DeviceNotFound, NetlistError
from lodsah.rawfile import RawFileError, read_vectors

# kind, cell, follower return held at its DC current, title
KINDS = (("mrgc", "ota_core", False, "modified regulated cascodes"),
         ("rgc", "ota_core_rgc", False, "plain regulated cascodes"),
         ("held", "ota_core", True, "modified regulated cascodes whose followers return a constant current"))
OUTPUTS = ("outp", "outn")
SIDES = ("n", "p")
SPLIT_SUFFIX = "_split_"
OPEN_SUFFIX = "_open"
RETURN_SUFFIX = "_follower"
OUTPUT_ERROR_LIMIT_MV = 10.0
RETURN_ERROR_LIMIT_NA = 10.0
RETURN_ITERATIONS = 3
FINAL_MARKER = "cascode_compare: last operating point"
SWEEP = "ac dec 20 1m 10g"
LOOP_SWEEP = "ac dec 20 100 100g"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Every OTA gets exactly this loading: the hold phase's flip capacitors, ADC loads and
# CMFB sense capacitors, with the top plates and the CMFB input driven through 50 ohm.
# The servos are integrators that set the outputs at VDD/2 and are open above 1 mHz.
# Their reach is bounded by tanh, because an unbounded CMFB servo let ngspice settle
# on an operating point with the CMFB input at hundreds of volts.
OTA_BENCH = """\
* OTA with {title}
vdd_{k} vdd_{k} 0 {{vdd}}
x{k} inp_{k} inn_{k} outp_{k} outn_{k} cmfb_{k} vcmi_{k} vocm_{k} vcbias_{k} vdd_{k} 0 {ports} {cell}
{sense}
bservo_d_{k} 0 servo_d_{k} i = 1e-9*(v(outp_{k})-v(outn_{k}))
cservo_d_{k} servo_d_{k} 0 1
rservo_d_{k} servo_d_{k} 0 1e12
bservo_c_{k} 0 servo_c_{k} i = 1e-9*((v(outp_{k})+v(outn_{k}))/2-v(vdd_{k})/2)
cservo_c_{k} servo_c_{k} 0 1
rservo_c_{k} servo_c_{k} 0 1e12
bgate_p_{k} gate_p_{k} 0 v = v(vcmi_{k}) - 0.05*tanh(10*v(servo_d_{k}))
bgate_n_{k} gate_n_{k} 0 v = v(vcmi_{k}) + 0.05*tanh(10*v(servo_d_{k}))
vdrive_p_{k} gate_p_{k} drive_p_{k} dc 0 ac 0
vdrive_n_{k} gate_n_{k} drive_n_{k} dc 0 ac 0
rgate_p_{k} drive_p_{k} inp_{k} 50
rgate_n_{k} drive_n_{k} inn_{k} 50
bcmfb_{k} cmfb_source_{k} 0 v = v(vcbias_{k}) + 0.4*tanh(2.5*v(servo_c_{k}))
.nodeset v(servo_d_{k})=0 v(servo_c_{k})=0
* The default 100 Newton steps, and 1000, left some AC operating points of the MRGC core to the transient fallback.
.options itl1=5000
rcmfb_{k} cmfb_source_{k} cmfb_{k} 50

* hold loading
cflip_p_{k} outp_{k} inn_{k} 1.5p
cflip_n_{k} outn_{k} inp_{k} 1.5p
rload_p_{k} outp_{k} load_p_{k} 100
cload_p_{k} load_p_{k} 0 1p
rload_n_{k} outn_{k} load_n_{k} 100
cload_n_{k} load_n_{k} 0 1p
csense_p_{k} outp_{k} cmfb_{k} 0.1p
csense_n_{k} outn_{k} cmfb_{k} 0.1p

* test currents and loop probes, all zero until the control block drives one
itest_p_{k} 0 outp_{k} dc 0 ac 0
itest_n_{k} 0 outn_{k} dc 0 ac 0
{probes}
"""
LOAD_CAPACITORS = ("cflip_p", "cflip_n", "cload_p", "cload_n", "csense_p", "csense_n")


class BenchError(RuntimeError):
    """A run that cannot give a trustworthy figure."""


def progress(message):
    print(f"cascode_compare: {message}", file=sys.stderr, flush=True)


def is_mos(element):
    return element.letter in "mx" and len(element.nodes) == 4 and ("nfet" in element.model or "pfet" in element.model)


def polarity(element):
    return "n" if "nfet" in element.model else "p"


@dataclasses.dataclass
class Side:
    output: str
    polarity: str
    source: str
    gate: str
    booster_output: str
    follower_gate: str


def find_side(cell, output, side):
    """Cascode of one polarity on an output, its booster output and its follower, by terminal nets."""
    mos = [element for _, element in cell.elements.values() if is_mos(element)]
    cascodes = [element for element in mos if polarity(element) == side and output in (element.nodes[0], element.nodes[2])]
    if not cascodes:
        raise DeviceNotFound(f"{cell.name}: no {side}MOS cascode on {output}")
    gates = {element.nodes[1] for element in cascodes}
    sources = {element.nodes[2] if element.nodes[0] == output else element.nodes[0] for element in cascodes}
    if len(gates) != 1 or len(sources) != 1:
        raise DeviceNotFound(f"{cell.name}: the {side}MOS cascode fingers on {output} disagree on gate or source")
    gate, source = gates.pop(), sources.pop()

    # the booster senses the source; its output drives the follower onto the cascode gate
    boosters = [element for element in mos if element.nodes[1] == source]
    followers = [element for element in mos if gate in (element.nodes[0], element.nodes[2])
                 and any(element.nodes[1] in (booster.nodes[0], booster.nodes[2]) for booster in boosters)]
    follower_gates = {element.nodes[1] for element in followers}
    if len(follower_gates) != 1:
        raise DeviceNotFound(f"{cell.name}: expected one follower gate net on {gate}, found {sorted(follower_gates)}")
    booster_output = follower_gates.pop()
    return Side(output, side, source, gate, booster_output, booster_output + OPEN_SUFFIX), cascodes, followers


def split_copy(cell, suffix, hold_return=False):
    """Copy of an OTA with each output's NMOS and PMOS cascodes on their own ports, and the
    followers of the outp cascodes on their own gate nets, brought out as ports too.

    With hold_return each follower's terminal on the cascode source moves to a port of its own,
    and the source comes out too, so the bench can return a constant current in its place.
    """
    edited, extra_ports, sides = {}, [], {}

    def nodes_of(element):
        return edited.setdefault(element.name, list(element.nodes))

    for output in OUTPUTS:
        for side in SIDES:
            found, cascodes, followers = find_side(cell, output, side)
            sides[(output, side)] = found
            port = f"{output}_{side}side"
            extra_ports.append(port)
            for element in cascodes:
                nodes = nodes_of(element)
                nodes[:] = [port if node == output else node for node in nodes]
            if output == OUTPUTS[0]:
                extra_ports += [found.booster_output, found.follower_gate]
                for element in followers:
                    nodes_of(element)[1] = found.follower_gate
            if hold_return:
                returned = [element for element in followers if found.source in (element.nodes[0], element.nodes[2])]
                if not returned:
                    raise DeviceNotFound(f"{cell.name}: no follower on {found.gate} returns into {found.source}")
                extra_ports += [found.source, found.source + RETURN_SUFFIX]
                for element in returned:
                    nodes = nodes_of(element)
                    nodes[:] = [found.source + RETURN_SUFFIX if node == found.source else node for node in nodes]
    replacements = {cell.elements[name][0]: cell.elements[name][1].text(nodes=nodes) for name, nodes in edited.items()}
    copy = dataclasses.replace(cell, ports=cell.ports + extra_ports)
    return copy.copy_text(cell.name + suffix, replacements), extra_ports, sides


def bench_text(kind, title, cell_name, ports, sides, hold_return=False):
    sense, probes = [], []
    for output in OUTPUTS:
        for side in SIDES:
            sense.append(f"vsense_{output}_{side}_{kind} {output}_{side}side_{kind} {output}_{kind} 0")
            if hold_return:
                # Hold each follower's drain at its source net's voltage and return its DC
                # current into that net from a source that the control block sets.
                source = sides[(output, side)].source
                first_guess = "10u" if side == "n" else "-10u"
                sense += [f"vfollow_{source}_{kind} {source}{RETURN_SUFFIX}_{kind} follow_hold_{source}_{kind} 0",
                          f"bfollow_{source}_{kind} follow_hold_{source}_{kind} 0 v = v({source}_{kind})",
                          f"ireturn_{source}_{kind} 0 {source}_{kind} dc {first_guess}"]
    for side in SIDES:
        found = sides[(OUTPUTS[0], side)]
        drive, load = f"{found.booster_output}_{kind}", f"{found.follower_gate}_{kind}"
        probes.append(f"vloop_{side}_{kind} {drive} {load} dc 0 ac 0")
        probes.append(f"iloop_{side}_{kind} 0 {drive} dc 0 ac 0")
    port_nets = " ".join(f"{port}_{kind}" for port in ports)
    return OTA_BENCH.format(k=kind, title=title, ports=port_nets, cell=cell_name + SPLIT_SUFFIX + kind,
                            sense="\n".join(sense), probes="\n".join(probes))


def control_text(kind, sides, ports, hold_return):
    """Operating point, impedance with and without the load, gain, and the Tian probes of one OTA."""
    lines = ["set num_threads=1", "set numdgt=10"]

    # set each constant return to its follower's current, then solve again
    # Only the last operating point must converge without ngspice's transient fallback;
    # the earlier ones only bring the returns close to their followers.
    held = [sides[(output, side)].source for output in OUTPUTS for side in SIDES] if hold_return else []
    for iteration in range(RETURN_ITERATIONS if hold_return else 1):
        if iteration:
            for source in held:
                lines += [f"let follower = i(vfollow_{source}_{kind})",
                          f"alter ireturn_{source}_{kind} dc = $&follower",
                          f'set returned_{source}_{kind} = "$&follower"']
        if iteration == (RETURN_ITERATIONS - 1 if hold_return else 0):
            lines.append(f'echo "{FINAL_MARKER}"')
        lines.append("op")
    for source in held:
        lines += [f"let return_error_{source}_{kind}_na = 1e9*abs(i(vfollow_{source}_{kind}) - "
                  f"$returned_{source}_{kind})", f"print return_error_{source}_{kind}_na"]
    lines += [f"let output_error_{kind}_mv = 1e3*max(abs(v(outp_{kind})-v(vdd_{kind})/2), "
              f"abs(v(outn_{kind})-v(vdd_{kind})/2))",
              f"print output_error_{kind}_mv",
              f"let supply_{kind}_ua = -1e6*i(vdd_{kind})",
              f"print supply_{kind}_ua",
              f"let output_branch_{kind}_ua = 1e6*abs(i(vsense_outp_n_{kind}))",
              f"print output_branch_{kind}_ua",
              f"let cmfb_level_{kind}_v = v(cmfb_{kind})",
              f"print cmfb_level_{kind}_v",
              f"let supply_{kind}_v = v(vdd_{kind})",
              f"print supply_{kind}_v"]

    # differential output impedance, loaded, then with the loading capacitors removed
    for state in ("loaded", "unloaded"):
        if state == "unloaded":
            lines += [f"alter {capacitor}_{kind} = 1e-21" for capacitor in LOAD_CAPACITORS]
        lines += [f"alter itest_p_{kind} ac = 0.5", f"alter itest_n_{kind} ac = -0.5", SWEEP,
                  f"let zout = v(outp_{kind}) - v(outn_{kind})", f"let output = v(outp_{kind})"]
        saved = ["zout", "output"]
        for side in SIDES:
            found = sides[(OUTPUTS[0], side)]
            source = f"{found.source}_{kind}" if found.source in ports else f"x{kind}.{found.source}"
            lines += [f"let current_{side} = i(vsense_outn_{side}_{kind}) - i(vsense_outp_{side}_{kind})",
                      f"let source_{side} = v({source})",
                      f"let booster_{side} = v({found.booster_output}_{kind})",
                      f"let gate_{side} = v(x{kind}.{found.gate})"]
            saved += [f"current_{side}", f"source_{side}", f"booster_{side}", f"gate_{side}"]
        lines += [f"write impedance_{state}_{kind}.raw {' '.join(saved)}",
                  f"alter itest_p_{kind} ac = 0", f"alter itest_n_{kind} ac = 0"]

    # open-loop gain with the loading restored
    lines += [f"alter {capacitor}_{kind} = {value}" for capacitor, value in
              zip(LOAD_CAPACITORS, ("1.5p", "1.5p", "1p", "1p", "0.1p", "0.1p"))]
    lines += [f"alter vdrive_p_{kind} ac = 0.5", f"alter vdrive_n_{kind} ac = -0.5", SWEEP,
              f"let gain = (v(outp_{kind}) - v(outn_{kind}))/(v(inn_{kind}) - v(inp_{kind}))",
              f"write gain_{kind}.raw gain",
              f"alter vdrive_p_{kind} ac = 0", f"alter vdrive_n_{kind} ac = 0"]

    # Tian's injections at each outp follower gate, in the hold loop
    # The gates go to 1 Gohm so the flip capacitors close the hold loop above about 100 Hz.
    # An open-loop output is so stiff a load that the local loop has no gain at DC.
    lines += [f"alter rgate_p_{kind} = 1e9", f"alter rgate_n_{kind} = 1e9"]
    for side in SIDES:
        found = sides[(OUTPUTS[0], side)]
        drive, load = f"{found.booster_output}_{kind}", f"{found.follower_gate}_{kind}"
        stem = f"loop_{kind}_{side}"
        lines += [f"alter vloop_{side}_{kind} ac = 1", LOOP_SWEEP,
                  f"let drive = v({drive})", f"let gate = v({load})",
                  f"write {stem}_voltage.raw drive gate",
                  f"alter vloop_{side}_{kind} ac = 0",
                  f"alter iloop_{side}_{kind} ac = 1", LOOP_SWEEP,
                  f"let into_gate = i(vloop_{side}_{kind})",
                  f"write {stem}_current.raw into_gate",
                  f"alter iloop_{side}_{kind} ac = 0"]
    return "\n".join(lines) + "\n"


def ota_cells(cells_path, root):
    """Both OTAs: ota_core as signoff configured it, ota_core_rgc from its schematic."""
    netlist = netlist_find.read_files([cells_path, root / "netlist" / "bias_gen.spice",
                                       root / "netlist" / "ota_core_rgc.spice"])
    missing = [cell for _, cell, *_ in KINDS if cell not in netlist.subcircuits]
    if missing:
        raise NetlistError(f"no subcircuit {', '.join(missing)} in {cells_path} or netlist/")
    return netlist


def write_decks(directory, header, cells_path, root):
    """One deck for each OTA, since ngspice finds the three operating points more surely apart."""
    netlist = ota_cells(cells_path, root)
    decks = []
    for kind, cell_name, hold_return, title in KINDS:
        text, ports, sides = split_copy(netlist.subcircuits[cell_name], SPLIT_SUFFIX + kind, hold_return)
        for (output, side), found in sides.items():
            progress(f"{cell_name}: {side}MOS cascode on {output}, source {found.source}, gate {found.gate}, "
                     f"booster output {found.booster_output}")
        copy_path = directory / f"split_{kind}.spice"
        copy_path.write_text(f"* {cell_name} with each cascode on its own output port and the outp followers opened\n"
                             + text)
        deck = [f"LODSAH OTA with {title}",
                f".include {header}", f".include {cells_path}",
                f".include {root / 'netlist' / 'bias_gen.spice'}",
                f".include {root / 'netlist' / 'ota_core_rgc.spice'}",
                f".include {copy_path}", "", bench_text(kind, title, cell_name, ports, sides, hold_return),
                ".control", control_text(kind, sides, ports, hold_return), "quit 0", ".endc", ".end", ""]
        deck_path = directory / f"cascode_{kind}.cir"
        deck_path.write_text("\n".join(deck))
        decks.append(deck_path)
    return decks


def run(deck_path):
    log_path = deck_path.with_suffix(".log")
    (deck_path.parent / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    progress(f"running ngspice on {deck_path.name}")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {result.returncode}): {'; '.join(errors[:3]) or 'no error line'}; "
                         f"see {log_path}")
    final = text.split(FINAL_MARKER)
    if len(final) != 2:
        raise BenchError(f"{log_path} never reached the last operating point")
    if "transient op" in final[-1].lower():
        raise BenchError(f"the last operating point in {log_path} came from ngspice's transient fallback")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def impedance(directory, state, kind):
    path = directory / f"impedance_{state}_{kind}.raw"
    try:
        vectors = read_vectors(path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    names = ["zout", "output"] + [f"{quantity}_{side}" for side in SIDES
                        for quantity in ("current", "source", "booster", "gate")]
    found = {name: vector(vectors, name, path) for name in names}
    if not all(np.all(np.isfinite(values)) for values in found.values()):
        raise BenchError(f"{path}: a vector is not finite over the sweep")
    return np.real(vector(vectors, "frequency", path)), found


def bandwidth(frequency, magnitude, name):
    """Frequency where a magnitude first falls 3 dB below its low-frequency value."""
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if not below.size or below[0] == 0:
        raise BenchError(f"{name}: no -3 dB point inside the sweep")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = (low - np.log(magnitude[0] / math.sqrt(2))) / (low - high)
    return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))


def gain_figures(directory, kind):
    path = directory / f"gain_{kind}.raw"
    try:
        vectors = read_vectors(path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    frequency, gain = np.real(vector(vectors, "frequency", path)), vector(vectors, "gain", path)
    magnitude_db = 20 * np.log10(np.abs(gain))
    # read the phase lag from the low end, whatever the sign of the gain
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= phase[0]
    crossing = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if not crossing.size:
        raise BenchError(f"{path}: the gain never falls through 0 dB")
    index = crossing[0]
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    unity = 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))
    phase_at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {f"dc_gain_{kind}_db": magnitude_db[0], f"unity_gain_{kind}_mhz": unity / 1e6,
            f"unity_feedback_margin_{kind}_deg": 180 + phase_at_unity}


def figures(directory, values):
    result = {}
    for kind, *_ in KINDS:
        error = values.get(f"output_error_{kind}_mv")
        if error is None or not error <= OUTPUT_ERROR_LIMIT_MV:
            raise BenchError(f"the {kind} OTA's outputs miss VDD/2 by {error} mV (limit {OUTPUT_ERROR_LIMIT_MV:g} mV)")
        result[f"output_error_{kind}_mv"] = error
        level, supply = values.get(f"cmfb_level_{kind}_v"), values.get(f"supply_{kind}_v")
        if level is None or supply is None or not 0 < level < supply:
            raise BenchError(f"the {kind} OTA's CMFB input sits at {level} V, outside the supply")
        result[f"cmfb_level_{kind}_v"] = level
        for name in (f"supply_{kind}_ua", f"output_branch_{kind}_ua"):
            if name not in values:
                raise BenchError(f"ngspice printed no {name}")
            result[name] = values[name]

        # output resistance at the sweep's low end, whole and for each side
        frequency, loaded = impedance(directory, "loaded", kind)
        _, unloaded = impedance(directory, "unloaded", kind)
        zout = loaded["zout"]
        result[f"rout_{kind}_mohm"] = abs(zout[0]) / 1e6
        for side in SIDES:
            current = loaded[f"current_{side}"][0]
            result[f"rout_{kind}_{side}side_mohm"] = abs(zout[0] / current) / 1e6
            source = loaded[f"source_{side}"][0]
            result[f"drain_to_source_{kind}_{side}side"] = abs(loaded["output"][0] / source)
            result[f"booster_gain_{kind}_{side}side"] = abs(loaded[f"booster_{side}"][0] / source)
            result[f"gate_to_booster_{kind}_{side}side"] = abs(loaded[f"gate_{side}"][0] / loaded[f"booster_{side}"][0])
        result[f"zout_bandwidth_{kind}_khz"] = bandwidth(frequency, np.abs(unloaded["zout"]), f"{kind} unloaded") / 1e3
        result[f"zout_loaded_bandwidth_{kind}_khz"] = bandwidth(frequency, np.abs(zout), f"{kind} loaded") / 1e3
        result.update(gain_figures(directory, kind))

        # Tian's loop gain at each outp follower
        for side in SIDES:
            loop_frequency, loop = loop_gain(directory, f"{kind}_{side}")
            found = margin(loop_frequency, loop, f"{kind} {side}MOS loop")
            result[f"loop_margin_{kind}_{side}side_deg"] = found["phase_margin_deg"]
            result[f"loop_unity_{kind}_{side}side_mhz"] = found["unity_gain_mhz"]
    for name, value in values.items():
        if name.startswith("return_error_"):
            if not value <= RETURN_ERROR_LIMIT_NA:
                raise BenchError(f"{name} is {value:g} nA, so a constant return misses its follower's current")
            result[name] = value
    result["ratio"] = result["rout_mrgc_mohm"] / result["rout_rgc_mohm"]
    result["return_ratio"] = result["rout_mrgc_mohm"] / result["rout_held_mohm"]
    result["bandwidth_ratio"] = result["zout_bandwidth_mrgc_khz"] / result["zout_bandwidth_rgc_khz"]
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{', '.join(bad)} not finite")
    return result


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        directory.mkdir(parents=True, exist_ok=True)
        for stale in directory.glob("*.raw"):
            stale.unlink()
        values = {}
        for deck_path in write_decks(directory, Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                                     Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path.cwd().resolve()):
            values.update(run(deck_path))
        result = figures(directory, values)
    except (BenchError, NetlistError, DeviceNotFound, OSError) as error:
        print(f"cascode_compare: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
