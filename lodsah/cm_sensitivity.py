"""Output common-mode error of the held OTA core against each device's threshold mismatch.

The SC CMFB refreshes its sense capacitors to vocm - vcbias, so in steady state

    V(cmfb) = V(vcbias) + V_out,cm - V(vocm)                      (1)

and the output common mode settles where the sinks on cmfb balance the tail, source and sink-replica
currents. A current error ΔI between those lines moves it by ΔI / g_m,cmfb. This analysis holds the core in
that steady state at DC: (1) as a behavioural source on cmfb, unity differential feedback with the input
common mode at vcmi, so that it reads the static error alone. It is an analysis deck, not part of the IP.

For each MOS of the flat schematic core a zero-volt source in series with its gate gives

    S_i = dV_out,cm / dV_os,i        (1 mV step, one operating point per device)
    sigma_i = A_VT / sqrt(W L)       (A_VT: the kit's sw_mm_vth0 matching constant, W and L in um)
    sigma_cm = sqrt(sum_i (S_i sigma_i)^2)

and a Monte Carlo over fixed seeds, with the kit's whole mismatch model on, reads the spread directly.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from lodsah.gmid import library_path
from lodsah.model_bench import SPICEINIT

FLAT = "netlist/ota_core_flat.spice"
STEP_V = 1e-3
# bias lines whose current the report gives, as (flat device name, what it carries)
LINES = [
    ("xbias_xmpa", "beta multiplier and vbp diode"),
    ("xbias_xmncb", "vbc line"),
    ("xbias_xmpc", "sink replica vcbias"),
    ("xbias_xmnsb", "source line vbs"),
    ("xbias_xmpd", "NMOS line vbn"),
    ("xbias_xmpcn", "cascode line vcas_n"),
]
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)


class SensitivityError(RuntimeError):
    pass


def header(mismatch):
    """The kit's typical section, with its mismatch switch on for the Monte Carlo."""
    return f"* output common-mode sensitivity, tt\n.lib {library_path()} {'tt_mm' if mismatch else 'tt'}\n.temp 27\n"


def matching_constants(path=None):
    """A_VT in V um of each MOS model, read from the kit's sw_mm_vth0 parameters."""
    path = path or library_path().parent / "continuous" / "models_global.spice"
    constants = {}
    for match in re.finditer(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([0-9.eE+-]+)", Path(path).read_text()):
        constants[match.group(1)] = float(match.group(2))
    if not constants:
        raise SensitivityError(f"{path}: no sw_mm_vth0 matching constants")
    return constants


def with_gate_sources(text):
    """The flat core with a zero-volt source in series with every MOS gate, and the devices as
    (name, model, W, L)."""
    out, devices = [], []
    for line in text.splitlines():
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        width = re.search(r"\bw=([0-9.eE+-]+)", rest)
        length = re.search(r"\bl=([0-9.eE+-]+)", rest)
        if not (width and length):
            raise SensitivityError(f"no w or l on {name}")
        out.append(f"{name} {drain} g_{name} {source} {body} {model} {rest}")
        out.append(f"vos_{name} g_{name} {gate} 0")
        devices.append((name, model, float(width.group(1)), float(length.group(1))))
    if not devices:
        raise SensitivityError("no MOS devices in the flat core")
    return "\n".join(out) + "\n", devices


def testbench(vdd):
    half = vdd / 2
    return f"""vdd vdd 0 {vdd}
xdut inp inn outp outn cmfb vcmi vocm vcbias vdd 0 ota_core
bcm cmfb 0 v = v(vcbias) + 0.5*(v(outp)+v(outn)) - v(vocm)
binp inp 0 v = v(vcmi) + 0.5*(v(outn)-v(outp))
binn inn 0 v = v(vcmi) - 0.5*(v(outn)-v(outp))
.nodeset v(outp)={half} v(outn)={half}
"""


def run(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SensitivityError(f"ngspice exited with {result.returncode} on {path}")
    return log


def read_values(log, count, path):
    values = [float(line.split()[2]) for line in log.splitlines() if re.match(r"cm_error\s*=", line)]
    if len(values) != count:
        raise SensitivityError(f"{path}: {len(values)} operating points of {count} were read")
    return values


def read_currents(log, path):
    """Each bias line's current (A) from the nominal operating point, in the order of LINES."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"abs\(@m\.xdut\.(\w+)\.m\w+\[id\]\)\s*=\s*(\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in LINES if name not in found]
    if missing:
        raise SensitivityError(f"{path}: no current read for {', '.join(missing)}")
    return [(name, what, found[name]) for name, what in LINES]


def sensitivities(flat_text, folder, vdd=1.8):
    netlist, devices = with_gate_sources(flat_text)
    (folder / "core.spice").parent.mkdir(parents=True, exist_ok=True)
    (folder / "core.spice").write_text(netlist)
    measure = f"let cm_error = 0.5*(v(outp)+v(outn)) - {vdd / 2}\nprint cm_error\n"
    models = {name: model for name, model, *_ in devices}
    missing = [name for name, _ in LINES if name not in models]
    if missing:
        raise SensitivityError(f"no bias device {', '.join(missing)} in the flat core")
    currents = "".join(f"print abs(@m.xdut.{name}.m{models[name]}[id])\n" for name, _ in LINES)
    control = "op\n" + measure + currents + "".join(
        f"alter v.xdut.vos_{name} dc = {STEP_V}\nop\n{measure}alter v.xdut.vos_{name} dc = 0\n" for name, *_ in devices)
    deck = header(False) + ".include core.spice\n" + testbench(vdd) + f".control\n{control}.endc\n.end\n"
    log = run(deck, folder, "sensitivity")
    values = read_values(log, len(devices) + 1, folder / "sensitivity.log")
    line_currents = read_currents(log, folder / "sensitivity.log")
    nominal = values[0]
    return nominal, line_currents, [(name, model, width, length, (value - nominal) / STEP_V)
                     for (name, model, width, length), value in zip(devices, values[1:])]


def monte_carlo(folder, seeds, vdd=1.8):
    values = []
    for seed in seeds:
        deck = (header(True) + f".option seed={seed}\n.include core.spice\n" + testbench(vdd)
                + f".control\nop\nlet cm_error = 0.5*(v(outp)+v(outn)) - {vdd / 2}\nprint cm_error\n.endc\n.end\n")
        log = run(deck, folder, f"seed{seed}")
        values += read_values(log, 1, folder / f"seed{seed}.log")
    return values


def report(nominal, rows, constants, samples, run_name, top=12, line_currents=()):
    table = []
    for name, model, width, length, slope in rows:
        kind = model.split("__")[-1]
        if model not in constants:
            raise SensitivityError(f"no matching constant for {model}")
        sigma_vt = constants[model] * 1e3 / math.sqrt(width * length)
        table.append((abs(slope) * sigma_vt, name, kind, width, length, slope, sigma_vt))
    table.sort(reverse=True)
    total = math.sqrt(sum(row[0] ** 2 for row in table))
    lines = ["Output common-mode sensitivity to threshold mismatch", "=" * 52, "",
             f"Generated by ``python3 -m lodsah.cm_sensitivity`` ({run_name}); do not edit. From the schematic core at tt, "
             "with the CMFB held in its steady state by a behavioural source (an analysis deck, not the IP). "
             "The threshold spread of each device is the kit's matching constant over the root of its area.", "",
             f"Nominal static error: {nominal * 1e3:.2f} mV. Spread from the threshold terms: sigma "
             f"{total:.2f} mV over {len(table)} devices.", ""]
    if samples:
        mean, sigma = statistics.mean(samples) * 1e3, statistics.stdev(samples) * 1e3
        worst = max(samples, key=abs) * 1e3
        lines += [f"Monte Carlo, the kit's whole mismatch model, seeds 1 to {len(samples)}: mean {mean:.2f} mV, "
                  f"sigma {sigma:.2f} mV, largest {worst:.2f} mV.", ""]
    if line_currents:
        lines += ["Bias line currents at the nominal operating point: " + ", ".join(
            f"{what} {current * 1e6:.1f} uA ({name})" for name, what, current in line_currents) + ".", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - device", "     - kind", "     - W x L (um)", "     - dV_cm/dV_os", "     - sigma V_T (mV)",
              "     - sigma V_cm (mV)"]
    for share, name, kind, width, length, slope, sigma_vt in table[:top]:
        lines += [f"   * - {name}", f"     - {kind}", f"     - {width:g} x {length:g}", f"     - {slope:.2f}",
                  f"     - {sigma_vt:.2f}", f"     - {share:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flat", default=FLAT)
    parser.add_argument("--work", default="build/cm_sensitivity")
    parser.add_argument("--seeds", type=int, default=40, help="Monte Carlo seeds 1..N (0 for none)")
    parser.add_argument("--run-name", default="make cm-sensitivity")
    parser.add_argument("--out", help="write the table here as well as printing it")
    args = parser.parse_args(argv)
    folder = Path(args.work)
    try:
        nominal, line_currents, rows = sensitivities(Path(args.flat).read_text(), folder)
        samples = monte_carlo(folder, range(1, args.seeds + 1))
        text = report(nominal, rows, matching_constants(), samples, args.run_name, line_currents=line_currents)
    except (SensitivityError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cm_sensitivity: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
