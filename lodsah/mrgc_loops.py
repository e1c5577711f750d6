# MRGC local loop phase margins in the hold state

import sys

import numpy as np

from lodsah import netlist_find
from lodsah.mrgc_condition import (KIT_PREFIXES, BenchError, ValueTable, check_names, circuit_netlist,
                                   circuit_text, follower, held_op_control, locate_mrgcs, progress,
                                   run_bench, run_ngspice, top_cell, top_instance)
from lodsah.netlist_find import NetlistError
from lodsah.rawfile import RawFileError, read_vectors
from lodsah.worst import pick_worst

OPEN_SUFFIX = "_loop_open"
LOAD_SUFFIX = "_loop_load"
SWEEP = "ac dec 20 100 100g"
# The loop must read as negative feedback at the sweep's low end.
LOW_PHASE_LIMIT_DEG = 45.0


def open_copies(netlist, followers, top_instance):
    """Renamed copies of every cell from the top down to each follower, with its gate on a new net."""
    replacements = {}
    loads = []
    for device in followers:
        cell = netlist.subcircuits.get(device.cell)
        if cell is None or device.chain[0] != ("", top_instance):
            raise NetlistError(f"{device.path} does not lie below {top_instance}, so its copy cannot be used")

        # move the gate of every follower finger to a new net
        gate = cell.elements[device.element.name][1].nodes[1]
        load = gate + LOAD_SUFFIX
        if any(load in other.nodes for _, other in cell.elements.values()) or load in cell.ports:
            raise NetlistError(f"{cell.name} already has a net {load}")
        for finger in getattr(device, "fingers", [device]):
            index, element = cell.elements[finger.element.name]
            nodes = list(element.nodes)
            nodes[1] = load
            replacements.setdefault(cell.name, {})[index] = element.text(nodes=nodes)
        loads.append(f"{device.instance}.{load}" if device.instance else load)

        # point each instance on the way down at the copies
        for parent, instance in device.chain[1:]:
            index, element = netlist.subcircuits[parent].elements[instance]
            replacements.setdefault(parent, {})[index] = element.text(model=element.model + OPEN_SUFFIX)

    text = []
    for name, lines in replacements.items():
        text.append(netlist.subcircuits[name].copy_text(name + OPEN_SUFFIX, lines))
    return "\n".join(text), loads


def probe_lines(mrgcs, loads):
    lines = ["", "* Tian probes at the follower gates, all zero until the control block drives one"]
    for number, (mrgc, load) in enumerate(zip(mrgcs, loads), start=1):
        lines.append(f"vloop_{number} {mrgc.t} {load} dc 0 ac 0")
        lines.append(f"iloop_{number} 0 {mrgc.t} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def ac_control(mrgcs, loads):
    lines = []
    for number, (mrgc, load) in enumerate(zip(mrgcs, loads), start=1):
        lines += [f'echo "loop {number}: {mrgc.path}"',
                  f"alter vloop_{number} ac = 1", SWEEP,
                  f"let drive = v({mrgc.t})", f"let gate = v({load})",
                  f"write loop_{number}_voltage.raw drive gate",
                  f"alter vloop_{number} ac = 0",
                  f"alter iloop_{number} ac = 1", SWEEP,
                  f"let into_gate = i(vloop_{number})",
                  f"write loop_{number}_current.raw into_gate",
                  f"alter iloop_{number} ac = 0"]
    return "\n".join(lines) + "\n"


def vector(vectors, name, path):
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise BenchError(f"{path} has no vector {name}")


def loop_gain(directory, number):
    """Frequency and Tian loop gain of one opened loop."""
    voltage_path = directory / f"loop_{number}_voltage.raw"
    current_path = directory / f"loop_{number}_current.raw"
    try:
        voltages = read_vectors(voltage_path)
        currents = read_vectors(current_path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    frequency = vector(voltages, "frequency", voltage_path).real
    if not np.array_equal(frequency, vector(currents, "frequency", current_path).real):
        raise BenchError(f"loop {number}: the two injections swept different frequencies")

    # Tian's combination of the voltage and current return ratios
    ratio_v = -vector(voltages, "drive", voltage_path) / vector(voltages, "gate", voltage_path)
    into_gate = vector(currents, "into_gate", current_path)
    ratio_i = (1 - into_gate) / into_gate
    gain = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
    if not np.all(np.isfinite(gain)):
        raise BenchError(f"loop {number}: the loop gain is not finite over the sweep")
    return frequency, gain


def margin(frequency, gain, name):
    """Phase margin, unity-gain frequency, DC gain and low-frequency phase."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low_phase = phase[0]
    wrapped = (low_phase + 180) % 360 - 180
    if abs(wrapped) > LOW_PHASE_LIMIT_DEG:
        raise BenchError(f"{name}: loop phase at {frequency[0]:g} Hz is {wrapped:.1f} deg, "
                         f"so the probe reads positive feedback or a wrong sign")
    if magnitude_db[0] <= 0:
        raise BenchError(f"{name}: the loop gain is only {magnitude_db[0]:.1f} dB at {frequency[0]:g} Hz, "
                         f"so it has no unity-gain crossing")
    if magnitude_db[-1] >= 0:
        raise BenchError(f"{name}: loop gain still {magnitude_db[-1]:.1f} dB at {frequency[-1]:g} Hz")

    # every crossing counts, and the worst sets the margin
    margins = []
    for index in np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]:
        low, high = magnitude_db[index], magnitude_db[index + 1]
        fraction = low / (low - high)
        log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        # read against the multiple of 360 deg nearest the low-end phase, not the
        # low-end phase itself, so a pole below the sweep earns no margin
        margins.append((10 ** log_frequency, 180 + crossing_phase - (low_phase - wrapped)))
    if len(margins) > 1:
        progress(f"{name}: {len(margins)} unity-gain crossings, the worst margin is kept")
    unity, phase_margin = pick_worst(margins, "min")
    return {
        "phase_margin_deg": phase_margin,
        "unity_gain_mhz": unity / 1e6,
        "loop_dc_gain_db": magnitude_db[0],
        "low_frequency_phase_deg": wrapped,
    }


def measure(settings):
    deck_path = settings.directory / "mrgc_loops.cir"
    log_path = settings.directory / "mrgc_loops.log"
    copies_path = settings.directory / "mrgc_open_cells.spice"

    # find each follower in the closed circuit
    top = top_cell(settings)
    closed = circuit_netlist(settings, circuit_text(settings, top), deck_path)
    devices, instances = netlist_find.flatten(closed, leaves=KIT_PREFIXES)
    devices = netlist_find.merge_parallel(devices)
    mrgcs = locate_mrgcs(devices, instances)
    followers = [follower(devices, mrgc) for mrgc in mrgcs]
    for mrgc, device in zip(mrgcs, followers):
        progress(f"{mrgc.path}: opening at the gate of {device.path}")

    # write the opened copies and check that every loop is open
    copies, loads = open_copies(closed, followers, top_instance(settings))
    copies_path.write_text("* MRGC cells with each follower gate on its own net\n" + copies)
    body = circuit_text(settings, top + OPEN_SUFFIX, [copies_path], probe_lines(mrgcs, loads))
    opened, _ = netlist_find.flatten(circuit_netlist(settings, body, deck_path), leaves=KIT_PREFIXES)
    opened = netlist_find.merge_parallel(opened)
    for mrgc, load in zip(mrgcs, loads):
        if netlist_find.find(opened, gate=mrgc.t, channel=mrgc.u):
            raise BenchError(f"{mrgc.path}: the follower gate is still on {mrgc.t} in the opened copy")
        netlist_find.find_one(opened, f"{mrgc.path} opened follower", gate=load, channel=mrgc.u)

    # run the held operating point and both injections for every loop
    table = ValueTable()
    for name in check_names(settings):
        table.add(name)
    deck = ["LODSAH MRGC local loops in the hold state", body, ".control",
            held_op_control(settings), table.control(), ac_control(mrgcs, loads),
            "quit 0", ".endc", ".end", ""]
    deck_path.write_text("\n".join(deck))
    for stale in settings.directory.glob("loop_*.raw"):
        stale.unlink()
    values = table.read(run_ngspice(deck_path, log_path))

    results = []
    for number, mrgc in enumerate(mrgcs, start=1):
        frequency, gain = loop_gain(settings.directory, number)
        results.append((mrgc, margin(frequency, gain, mrgc.path)))
    return values, results


def main(argv=None):
    return run_bench("mrgc_loops", measure, argv, "Phase margin of each MRGC local loop in the hold state.")


if __name__ == "__main__":
    sys.exit(main())
