# Model SFDR against the transistors

import sys

from lodsah import model, spectrum
from lodsah.model_bench import measure, progress, start, write_deck, write_report
from lodsah.mrgc_condition import BenchError, run_ngspice
from lodsah.netlist_find import DeviceNotFound, NetlistError
from lodsah.wrdata import read_wrdata

SFDR_DECK = "bench/sfdr.spice"
CELLS_INCLUDE = ".include bench/fixtures/lodsah_cells.spice"
SOURCE_AMPLITUDE = "amplitude=0.3 "
WAVE_FILE = "sfdr_wave.txt"
CLEAR_AMPLITUDE_V = 1.1
START = 5e-6
PERIOD = 200e-9
OFFSET = 194e-9
POINTS = 64
SIGNAL_BIN = 31
# The input is larger than full scale, so its harmonics stand clear of the simulator's
# floor at tt. The full-scale case is left to the sfdr bench, because halving reltol and
# the time step moves its transistor SFDR by 2.5 dB at tt.
CASE = "large"


def transistor_sfdr(settings, name, amplitude):
    """SFDR of the whole S/H from the sfdr deck at one input amplitude, with the run's own models and cells."""
    text = (settings.root / SFDR_DECK).read_text()
    title, body = text.split("\n", 1)
    for marker in (CELLS_INCLUDE, SOURCE_AMPLITUDE, WAVE_FILE):
        if body.count(marker) != 1:
            raise BenchError(f"{SFDR_DECK} no longer holds '{marker.strip()}' exactly once")
    fixtures = settings.root / "bench" / "fixtures"
    files = [settings.header, settings.cells, settings.root / "netlist" / "lodsah.spice",
             fixtures / "stimulus.spice", fixtures / "adc_load.spice"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    wave = f"sfdr_wave_{name}.txt"
    body = (body.replace(CELLS_INCLUDE, "\n".join(f".include {path}" for path in files))
            .replace(SOURCE_AMPLITUDE, f"amplitude={amplitude / 2:g} ").replace(WAVE_FILE, wave))
    circuit, control = body.split(".control\n", 1)
    control = control.rsplit(".endc", 1)[0]
    deck = write_deck(settings, f"transistor_{name}", f"{title}, model check at {amplitude:g} V peak",
                      circuit, control)

    # run the whole S/H and sample its held output as the sfdr bench does
    progress(f"running the whole S/H at {2 * amplitude:g} Vppd, bin 31 of 64 (about 20 minutes)")
    run_ngspice(deck, deck.with_suffix(".log"), held=False)
    try:
        time, value = read_wrdata(settings.directory / wave, 1)
        samples = spectrum.sample_waveform(time, value, START, PERIOD, OFFSET, POINTS)
        return spectrum.measure(samples, SIGNAL_BIN, points=POINTS)
    except ValueError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    try:
        settings, corner, temperature, vdd = start(argv, "python3 -m lodsah.model_check",
                                                   "Model SFDR against the transistor SFDR on the same input.")
        transistor = transistor_sfdr(settings, CASE, CLEAR_AMPLITUDE_V)
        progress(f"{CASE}: transistor SFDR {transistor['sfdr_db']:.3f} dB")
        parameters, report = measure(settings, corner, temperature, vdd)

        # the transistors' transient is noiseless, so the model runs without its noise draws
        path = settings.directory / "model_parameters.json"
        model.save_parameters(parameters, path)
        behavioural = model.figures(model.load_parameters(path), POINTS, SIGNAL_BIN, CLEAR_AMPLITUDE_V, noise=False)
    except (BenchError, NetlistError, DeviceNotFound, OSError, ValueError) as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1
    write_report(parameters, report, sys.stdout)
    print(f"case {CASE}: {2 * CLEAR_AMPLITUDE_V:g} Vppd at bin {SIGNAL_BIN} of {POINTS}")
    for source, figures in (("transistor", transistor), ("model", behavioural)):
        for figure in ("sfdr_db", "thd_db"):
            print(f"{CASE}_{source}_{figure} = {figures[figure]:.4f}")
    print(f"sfdr_difference_db = {abs(behavioural['sfdr_db'] - transistor['sfdr_db']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
