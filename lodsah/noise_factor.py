# Channel-noise factor of the OTA core's device kinds

import argparse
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
CORNERS = {"tt": ("tt", 27.0), "ff_hot": ("ff", 125.0)}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DIFFUSION = 0.29


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    bias: dict

    @property
    def polarity(self):
        return -1 if self.kind.startswith("pfet") else 1


# each device kind of the core at its drain current (A) and VDS (V), read from ota_ac's held
# operating point on the schematic at tt and ff_hot
CORE_DEVICES = (
    Device("input pair xminp", "pfet_01v8_lvt", 216, 0.5, 16, {"tt": (102e-6, 0.77), "ff_hot": (154e-6, 0.74)}),
    Device("tail xmtail", "pfet_01v8_lvt", 480, 1, 60, {"tt": (203e-6, 0.76), "ff_hot": (307e-6, 0.95)}),
    Device("sink xm1ap", "nfet_01v8", 96, 0.75, 16, {"tt": (114e-6, 0.21), "ff_hot": (177e-6, 0.21)}),
    Device("source xm2p", "pfet_01v8_lvt", 768, 2, 64, {"tt": (131e-6, 0.265), "ff_hot": (203e-6, 0.29)}),
    Device("mrgc_n cascode xm0", "nfet_01v8_lvt", 24, 0.5, 8, {"tt": (114e-6, 0.63), "ff_hot": (176e-6, 0.69)}),
    Device("mrgc_n booster input xm2", "pfet_01v8", 8, 1, 2, {"tt": (6.2e-6, 0.98), "ff_hot": (9.7e-6, 0.76)}),
    Device("mrgc_n booster load xmlo", "nfet_01v8_lvt", 6, 3, 4, {"tt": (6.2e-6, 0.49), "ff_hot": (9.7e-6, 0.69)}),
    Device("mrgc_n follower xm3", "pfet_01v8_lvt", 5, 0.35, 2, {"tt": (12.5e-6, 0.68), "ff_hot": (19.4e-6, 0.67)}),
    Device("mrgc_n follower source xmib", "pfet_01v8_lvt", 32, 1, 4, {"tt": (12.5e-6, 0.375), "ff_hot": (19.4e-6, 0.53)}),
    Device("mrgc_p cascode xm0", "pfet_01v8_lvt", 48, 0.75, 8, {"tt": (114e-6, 0.635), "ff_hot": (176e-6, 0.71)}),
    Device("mrgc_p booster input xm2", "nfet_01v8", 8, 1, 4, {"tt": (3.6e-6, 0.52), "ff_hot": (5.6e-6, 0.59)}),
    Device("mrgc_p booster load xmlo", "pfet_01v8_lvt", 32, 2, 8, {"tt": (3.6e-6, 0.51), "ff_hot": (5.6e-6, 0.45)}),
    Device("mrgc_p follower xm3", "nfet_01v8_lvt", 32, 0.5, 8, {"tt": (16.9e-6, 0.75), "ff_hot": (26.6e-6, 0.61)}),
    Device("mrgc_p follower sink xmib", "nfet_01v8", 20, 2, 10, {"tt": (16.9e-6, 0.246), "ff_hot": (26.6e-6, 0.385)}),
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
    area = device.width * DIFFUSION
    perimeter = 2 * device.width + 2 * DIFFUSION
    return (f"xdev d g 0 0 sky130_fd_pr__{device.kind} w={device.width:g} l={device.length:g} nf={device.fingers} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def gate_voltage(device, process, temperature, folder, current, vds):
    """Gate voltage that gives the device its drain current at its drain voltage."""
    polarity = device.polarity
    deck = "\n".join([
        f"gate sweep of {device.name}", f".lib {library_path()} {process}", f".temp {temperature:g}",
        f"vd d 0 {polarity * vds:g}", "vg g 0 0", device_line(device),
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
    current, vds = device.bias[corner]
    gate = gate_voltage(device, process, temperature, folder, current, vds)
    instance = f"@m.xdev.msky130_fd_pr__{device.kind}"
    deck = "\n".join([
        f"channel noise of {device.name}", f".lib {library_path()} {process}", f".temp {temperature:g}",
        f"vd d 0 {device.polarity * vds:g}", f"vg g 0 {gate:.6g} ac 1", device_line(device),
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
    return channel_factor(spectrum, values["gm"], temperature + 273.15), values, gate


def channel_factor(spectrum, gm, kelvin):
    """Mean drain-current noise density over 4 k T gm."""
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.size < 2 or not np.all(np.isfinite(spectrum)) or not np.all(spectrum > 0):
        raise NoiseFactorError("the noise spectrum is empty, not finite or not positive")
    if not gm > 0:
        raise NoiseFactorError(f"gm is {gm}")
    return float(np.mean(spectrum)) / (4 * BOLTZMANN * kelvin * gm)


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
            shape = f"{device.width:g}/{device.length:g}"
            print(f"{corner:8s} {device.name:32s} {device.kind:14s} {shape:>10s} {values['id'] * 1e6:7.2f} "
                  f"{device.bias[corner][1]:6.2f} {values['gm'] / values['id']:6.2f} {values['vdsat']:6.3f} "
                  f"{factor:14.3f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
