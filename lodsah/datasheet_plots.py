# Datasheet figures from run folders

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lodsah import model, settling, spectrum  # noqa: E402
from lodsah.mrgc_loops import vector  # noqa: E402
from lodsah.rawfile import RawFileError, read_vectors  # noqa: E402
from lodsah.wrdata import read_wrdata  # noqa: E402

SIZE_INCHES = (8, 5)
DPI = 100
SIZE_LIMIT_BYTES = 100_000
KIND_LABELS = (("mrgc", "MRGC"), ("rgc", "plain regulated cascode cell"),
               ("held", "MRGC, followers on a constant return"))


def progress(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


def save(figure, path, source=""):
    # name the run in a footer, so that the picture says where it came from
    if source:
        figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        raise ValueError(f"{path} is {size} bytes, over {SIZE_LIMIT_BYTES}")
    progress(f"wrote {path} ({size} bytes)")


def read_raw(path, names):
    try:
        vectors = read_vectors(path)
    except RawFileError as error:
        raise ValueError(str(error)) from None
    return [vector(vectors, name, path) for name in names]


def settling_plot(folder, out, start, final_after, initial_before, source=""):
    """Rising hold step and its error against the held final value, with the 0.05 % band."""
    path = folder / "settle_wave.txt"
    time, value = read_wrdata(path, 1)
    clock_time, clock = read_wrdata(path, 2)
    settling.check_clock_held(clock_time, clock, start + 1e-9, start + final_after)
    final, _ = settling.held_final_value(time, value, start + final_after)
    settle_ns = settling.settling_time_ns(time, value, start, start + 94e-9, direction="rise", final=final,
                                          initial_at=start - initial_before)
    progress(f"{path}: step at {start:g} s settles in {settle_ns:.2f} ns")

    # show from just before the step to past the window
    shown = (time >= start - 10e-9) & (time <= start + 120e-9)
    after_ns = (time[shown] - start) * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    upper.plot(after_ns, value[shown], color="tab:blue")
    upper.set_ylabel("outp - outn (V)")
    upper.grid(True, alpha=0.3)
    error_mv = (value[shown] - final) * 1e3
    lower.plot(after_ns, error_mv, color="tab:blue")
    band_mv = settling.TOLERANCE * 1e3
    for edge in (-band_mv, band_mv):
        lower.axhline(edge, color="tab:red", linestyle="--", linewidth=1)
    lower.axvline(settle_ns, color="tab:green", linestyle=":", label=f"settled at {settle_ns:.1f} ns")
    lower.axvline(80, color="black", linestyle="-.", linewidth=1, label="80 ns limit")
    lower.set_ylim(-5 * band_mv, 5 * band_mv)
    lower.set_xlabel("time after phi2 rises (ns)")
    lower.set_ylabel("error (mV)")
    lower.grid(True, alpha=0.3)
    lower.legend(loc="upper right")
    save(figure, out / "settling_step.png", source)
    return settle_ns


def gain_plot(folder, out, source=""):
    frequency, gain = read_raw(folder / "gain_mrgc.raw", ["frequency", "gain"])
    frequency = np.real(frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= phase[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    upper.set_ylabel("gain (dB)")
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.grid(True, which="both", alpha=0.3)
    lower.semilogx(frequency, phase, color="tab:blue")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", alpha=0.3)
    save(figure, out / "ota_gain.png", source)


def impedance_plot(folder, out, source=""):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for kind, label in KIND_LABELS:
        for state, style in (("unloaded", "-"), ("loaded", "--")):
            frequency, impedance = read_raw(folder / f"impedance_{state}_{kind}.raw", ["frequency", "zout"])
            axes.loglog(np.real(frequency), np.abs(impedance), style,
                        label=f"{label}, {'OTA alone' if state == 'unloaded' else 'hold loading'}",
                        color={"mrgc": "tab:blue", "rgc": "tab:orange", "held": "tab:green"}[kind])
    axes.set_xlim(1e-1, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zout|, differential mode (ohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "output_impedance.png", source)


def spectra_plot(sfdr_folder, parameters_path, out, start=5e-6, period=200e-9, offset=194e-9, source=""):
    """Transistor spectrum (64 points) beside the model's (4096 points), both at bin 31 of 64 in frequency."""
    time, value = read_wrdata(sfdr_folder / "sfdr_wave.txt", 1)
    samples = spectrum.sample_waveform(time, value, start, period, offset, 64)
    transistor_bins, transistor_dbc = spectrum.spectrum_dbc(samples, 31)
    parameters = model.load_parameters(parameters_path)
    output = model.simulate(parameters, 4096, 1983, noise=True)
    model_bins, model_dbc = spectrum.spectrum_dbc(output, 1983)

    # plot both against frequency
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(model_bins / 4096 / period / 1e6, model_dbc, color="tab:orange", linewidth=0.6,
              label="model, 4096 points, bin 1983")
    axes.plot(transistor_bins / 64 / period / 1e6, transistor_dbc, "o-", color="tab:blue", markersize=3,
              label="transistors, 64 points, bin 31")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-180, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "spectra_tt.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's figures from run folders.")
    parser.add_argument("--settling", type=Path, help="a settling run folder (settle_wave.txt)")
    parser.add_argument("--rise", type=float, default=5.1e-6, help="start of the rising step, s")
    parser.add_argument("--final-after", type=float, default=2.09e-6)
    parser.add_argument("--initial-before", type=float, default=10e-9)
    parser.add_argument("--compare", type=Path, help="a cascode_compare run folder")
    parser.add_argument("--sfdr", type=Path, help="an sfdr run folder (sfdr_wave.txt)")
    parser.add_argument("--model", type=Path, help="a model run's model_parameters.json, for the spectra with --sfdr")
    parser.add_argument("--source", default="", help="the run that made the figures, printed in a footer")
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    args = parser.parse_args(argv)
    if not args.settling and not args.compare and not args.sfdr:
        parser.error("give --settling, --compare or --sfdr with --model")
    if bool(args.sfdr) != bool(args.model):
        parser.error("--sfdr and --model go together")
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.settling:
            settling_plot(args.settling, args.out, args.rise, args.final_after, args.initial_before, args.source)
        if args.compare:
            gain_plot(args.compare, args.out, args.source)
            impedance_plot(args.compare, args.out, args.source)
        if args.sfdr:
            spectra_plot(args.sfdr, args.model, args.out, source=args.source)
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
