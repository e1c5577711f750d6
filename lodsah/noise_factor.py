# Channel-noise factor of the OTA core's device kinds

import argparse
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lodsah.gmid import library_path
from lodsah.rawfile import RawFileError, read_vectors

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e7, 1e8)
CORNERS = {"tt": ("tt", 27.0), "ff_hot": ("ff", 125.0), "ss_cold": ("ss", -40.0), "ss_hot": ("ss", 125.0)}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DIFFUSION = 0.29


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    current: float
    vds: float

    @property
    def polarity(self):
        return -1 if self.kind.startswith("pfet") else 1


# one finger group of each device kind of the core, at its tt drain current and drain voltage
CORE_DEVICES = (
    Device("input pair xminp", "pfet_01v8_lvt", 36, 1.0, 2, 0.0, 0.55),
    Device("sink xm1ap", "nfet_01v8", 8, 2.0, 2, 0.0, 0.15),
    Device("source xm2p", "pfet_01v8_lvt", 24, 2.0, 2, 0.0, 0.25),
    Device("mrgc_n follower source xmib", "pfet_01v8_lvt", 2, 8.0, 1, 0.0, 0.3),
    Device("mrgc_n follower xm3", "pfet_01v8_lvt", 2.5, 0.35, 1, 0.0, 0.6),
    Device("mrgc_n booster load xmlo", "nfet_01v8_lvt", 1.5, 3.0, 1, 0.0, 0.3),
    Device("mrgc_p follower sink xmib", "nfet_01v8", 2, 8.0, 1, 0.0, 0.3),
    Device("mrgc_p follower xm3", "nfet_01v8_lvt", 4, 0.5, 1, 0.0, 0.6),
)


class NoiseFactorError(RuntimeError):
    pass


def run(deck, folder):
    """Run one deck in batch mode and return its log."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "deck.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        raise NoiseFactorError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log


def device_line(device):
    width = device.width * device.fingers
    area = device.width * DIFFUSION * device.fingers
    perimeter = 2 * (device.width + DIFFUSION) * device.fingers
    return (f"xdev d g 0 0 sky130_fd_pr__{device.kind} w={width:g} l={device.length:g} nf={device.fingers} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def gate_voltage(device, process, temperature, folder, current):
    """Gate voltage that gives the device its drain current at its drain voltage."""
    polarity = device.polarity
    deck = "\n".join([
        f"gate sweep of {device.name}", f".lib {library_path()} {process}", f".temp {temperature:g}",
        f"vd d 0 {polarity * device.vds:g}", "vg g 0 0", device_line(device),
        ".control", f"dc vg 0 {polarity * 1.8:g} {polarity * 0.002:g}", "write sweep.raw v(g) i(vd)", "quit 0",
        ".endc", ".end", ""])
    run(deck, folder)
    try:
        vectors = read_vectors(folder / "sweep.raw")
    except RawFileError as error:
        raise NoiseFactorError(str(error)) from None
    gate = np.abs(np.real(vectors["v(g)"]))
    drain = np.abs(np.real(vectors["i(vd)"]))
    if not drain[-1] > current:
        raise NoiseFactorError(f"{device.name}: {drain[-1]:.3g} A at full gate drive, below {current:.3g} A")
    return polarity * float(np.interp(current, drain, gate))


def noise_factor(device, corner, work):
    """S_id / (4 k T gm) averaged over the band, with gm and the gate voltage."""
    process, temperature = CORNERS[corner]
    folder = Path(tempfile.mkdtemp(prefix="noise_factor_", dir=work))
    gate = gate_voltage(device, process, temperature, folder, device.current)
    instance = f"@m.xdev.msky130_fd_pr__{device.kind}"
    deck = "\n".join([
        f"channel noise of {device.name}", f".lib {library_path()} {process}", f".temp {temperature:g}",
        f"vd d 0 {device.polarity * device.vds:g}", f"vg g 0 {gate:.6g} ac 1", device_line(device),
        "hsense out 0 vd 1",
        ".options sparse",
        ".control", "op", f"print {instance}[gm] {instance}[id] {instance}[vdsat]",
        f"noise v(out) vg lin 91 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1", "setplot noise1", "write noise.raw onoise_spectrum",
        "quit 0", ".endc", ".end", ""])
    log = run(deck, folder)
    values = {}
    for name in ("gm", "id", "vdsat"):
        key = f"{instance}[{name}]".lower()
        found = [line.split("=")[1] for line in log.lower().splitlines() if line.strip().startswith(key)]
        if len(found) != 1:
            raise NoiseFactorError(f"{device.name}: ngspice printed {len(found)} values of {name}")
        values[name] = abs(float(found[0]))
    try:
        spectrum = np.abs(read_vectors(folder / "noise.raw")["onoise_spectrum"]) ** 2
    except (RawFileError, KeyError) as error:
        raise NoiseFactorError(f"{device.name}: no noise spectrum ({error})") from None
    kelvin = temperature + 273.15
    factor = float(np.mean(spectrum)) / (4 * BOLTZMANN * kelvin * values["gm"])
    if not math.isfinite(factor) or factor <= 0:
        raise NoiseFactorError(f"{device.name}: noise factor {factor}")
    return factor, values, gate


def with_current(device, current):
    return Device(device.name, device.kind, device.width, device.length, device.fingers, current, device.vds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="S_id/(4kT gm) of each device kind of the OTA core, from single-device .noise")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/noise_factor")
    args = parser.parse_args(argv)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")

    # run every device at every corner
    cases = [(device, corner) for corner in corners for device in CORE_DEVICES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(noise_factor, device, corner, args.work) for device, corner in cases]
        failed = False
        print(f"{'corner':8s} {'device':32s} {'kind':14s} {'W/L':>10s} {'ID uA':>7s} {'VDS V':>6s} "
              f"{'gm/ID':>6s} {'VDSAT':>6s} {'S_id/(4kT gm)':>14s}")
        for (device, corner), future in zip(cases, futures):
            try:
                factor, values, _ = future.result()
            except NoiseFactorError as error:
                print(f"noise_factor: error: {error}", file=sys.stderr)
                failed = True
                continue
            shape = f"{device.width * device.fingers:g}/{device.length:g}"
            print(f"{corner:8s} {device.name:32s} {device.kind:14s} {shape:>10s} {values['id'] * 1e6:7.2f} "
                  f"{device.vds:6.2f} {values['gm'] / values['id']:6.2f} {values['vdsat']:6.3f} {factor:14.3f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
