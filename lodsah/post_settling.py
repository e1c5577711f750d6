# Settling post-processing of a wrdata waveform

import argparse
import sys

from lodsah import settling
from lodsah.wrdata import read_wrdata, run_folder


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lodsah.post_settling",
                                     description="Settling time of each output step against the value "
                                                 "that it holds long after the step.")
    parser.add_argument("--file", default="settle_wave.txt", help="wrdata file in SIGNOFF_DIR")
    parser.add_argument("--vector", type=int, default=1, help="which time/value pair holds the output, from 1")
    parser.add_argument("--clock-vector", type=int, default=2,
                        help="which time/value pair holds the hold-phase clock, from 1")
    parser.add_argument("--rise", type=float, action="append", default=[], help="start of a rising step (repeatable)")
    parser.add_argument("--fall", type=float, action="append", default=[], help="start of a falling step (repeatable)")
    parser.add_argument("--window", type=float, default=190e-9,
                        help="settling is judged from each step start to this long after it")
    parser.add_argument("--final-after", type=float, required=True,
                        help="the final value is read this long after each step start, with the clock held")
    parser.add_argument("--tolerance", type=float, default=settling.TOLERANCE, help="error band in V")
    parser.add_argument("--initial-before", type=float, default=0.0,
                        help="read the value the step starts from this long before each step, in s")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    steps = sorted([(start, "rise") for start in arguments.rise] + [(start, "fall") for start in arguments.fall])
    if not steps:
        print("post_settling: error: give at least one --rise or --fall", file=sys.stderr)
        return 1
    if not arguments.final_after > arguments.window > 0:
        print(f"post_settling: error: --final-after {arguments.final_after:g} s must lie beyond "
              f"--window {arguments.window:g} s", file=sys.stderr)
        return 1

    path = run_folder() / arguments.file
    times = []
    differences = []
    try:
        time, value = read_wrdata(path, arguments.vector)
        clock_time, clock = read_wrdata(path, arguments.clock_vector)
        print(f"post_settling: {path}: {time.size} points, {time[0]:.6g} s to {time[-1]:.6g} s", file=sys.stderr)
        for start, direction in steps:
            # read the final value late in the held phase
            end = start + arguments.window
            instant = start + arguments.final_after
            settling.check_clock_held(clock_time, clock, start + 1e-9, instant)
            final, slope = settling.held_final_value(time, value, instant)
            window_value = settling.final_value(time, value, end)
            print(f"post_settling: {direction} at {start:.6g} s: final value {final:.6f} V read at "
                  f"{instant:.6g} s with the clock held, moving {slope * 1e-3:.4g} uV/ns there; "
                  f"the value at {end:.6g} s is {(window_value - final) * 1e6:+.2f} uV from it", file=sys.stderr)

            # judge the window against that final value
            result = settling.settling_time_ns(time, value, start, end, arguments.tolerance,
                                               direction=direction, final=final,
                                               initial_at=start - arguments.initial_before)
            print(f"post_settling: {direction} at {start:.6g} s settles in {result:.3f} ns", file=sys.stderr)
            times.append(result)
            differences.append((window_value - final) * 1e6)
    except (ValueError, OSError) as error:
        print(f"post_settling: error: {error}", file=sys.stderr)
        return 1

    for result in times:
        print(f"settle_time_ns = {result:.4f}")
    for difference in differences:
        print(f"final_difference_uv = {difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
