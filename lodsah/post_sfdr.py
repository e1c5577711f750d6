# SFDR post-processing of a wrdata waveform

import argparse
import sys

from lodsah import spectrum
from lodsah.worst import pick_worst
from lodsah.wrdata import read_wrdata, run_folder


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lodsah.post_sfdr",
                                     description="Coherent-FFT figures of a sampled differential output.")
    parser.add_argument("--file", default="sfdr_wave.txt", help="wrdata file in SIGNOFF_DIR")
    parser.add_argument("--vector", type=int, default=1, help="which time/value pair to use, from 1")
    parser.add_argument("--period", type=float, default=200e-9)
    parser.add_argument("--offset", type=float, default=194e-9, help="sample instant within each period")
    parser.add_argument("--start", type=float, required=True, help="start of the first sampled period")
    parser.add_argument("--points", type=int, default=64)
    parser.add_argument("--bin", type=int, default=31)
    parser.add_argument("--harmonics", type=int, default=spectrum.DEFAULT_HARMONICS)
    parser.add_argument("--cm-vector", type=int,
                        help="pair holding the output common mode minus VDD/2; prints output_cm_error_mv")
    parser.add_argument("--hold-offset", type=float,
                        help="instant within each period at which the hold common mode is read; "
                             "prints hold_cm_error_mv, needs --cm-vector")
    parser.add_argument("--png", help="write a spectrum plot here")
    parser.add_argument("--source", default="", help="the run that made the waveform, for the plot's title")
    return parser.parse_args(argv)


def plot_spectrum(path, samples, signal_bin, figures, source=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins, level = spectrum.spectrum_dbc(samples, signal_bin)
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.vlines(bins, level.min() - 10, level, color="tab:blue")
    axes.set_xlabel("bin")
    axes.set_ylabel("power (dBc)")
    title = f"{samples.size}-point spectrum, SFDR {figures['sfdr_db']:.2f} dB"
    axes.set_title(f"{title}\n{source}" if source else title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    arguments = parse_arguments(argv)
    path = run_folder() / arguments.file
    try:
        time, value = read_wrdata(path, arguments.vector)
        print(f"post_sfdr: {path}: {time.size} points, {time[0]:.6g} s to {time[-1]:.6g} s", file=sys.stderr)
        samples = spectrum.sample_waveform(time, value, arguments.start, arguments.period,
                                           arguments.offset, arguments.points)
        figures = spectrum.measure(samples, arguments.bin, arguments.harmonics, arguments.points)
        if arguments.cm_vector is not None:
            # the ADC takes the common mode at the same instant as the difference
            cm_time, cm_value = read_wrdata(path, arguments.cm_vector)
            cm_samples = spectrum.sample_waveform(cm_time, cm_value, arguments.start, arguments.period,
                                                  arguments.offset, arguments.points)
            worst_sample, worst_error = pick_worst(enumerate(abs(cm_samples) * 1e3), "max")
            figures["output_cm_error_mv"] = worst_error
            print(f"post_sfdr: largest common-mode error {worst_error:.4f} mV at sample {worst_sample}",
                  file=sys.stderr)
            if arguments.hold_offset is not None:
                hold_samples = spectrum.sample_waveform(cm_time, cm_value, arguments.start, arguments.period,
                                                        arguments.hold_offset, arguments.points)
                hold_sample, hold_error = pick_worst(enumerate(abs(hold_samples) * 1e3), "max")
                figures["hold_cm_error_mv"] = hold_error
                print(f"post_sfdr: largest hold common-mode error {hold_error:.4f} mV at sample {hold_sample}",
                      file=sys.stderr)
        elif arguments.hold_offset is not None:
            raise ValueError("--hold-offset needs --cm-vector")
        if arguments.png:
            plot_spectrum(arguments.png, samples, arguments.bin, figures, arguments.source)
            print(f"post_sfdr: wrote {arguments.png}", file=sys.stderr)
    except (ValueError, OSError) as error:
        print(f"post_sfdr: error: {error}", file=sys.stderr)
        return 1

    for name in ("sfdr_db", "sndr_db", "snr_db", "thd_db", "output_cm_error_mv", "hold_cm_error_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
