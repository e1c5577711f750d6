# Block runs that feed the behavioural model

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import linalg

from lodsah import model, netlist_find
from lodsah.mrgc_condition import (KIT_PREFIXES, BenchError, ValueTable, check_names, check_outputs,
                                   circuit_netlist, held_op_control, include_files, run_ngspice, setup, voltage)
from lodsah.netlist_find import DeviceNotFound, NetlistError
from lodsah.rawfile import RawFileError, read_vectors
from lodsah.wrdata import read_wrdata

PERIOD = 200e-9
LEVELS = np.round(np.arange(-0.35, 0.351, 0.05), 3)
RON_OFFSET = 0.01
STEP_LOW_START = 2.6e-6
STEP_HIGH_START = 2.8e-6
QUIET_START = 3.0e-6
HOLD_SAMPLE = 194e-9
LINEAR_FROM = 120e-9
STEP_V = 0.3
CURVE_END_V = 1.26
CURVE_STEP_V = 0.06
CURVE_TARGET_TOLERANCE_V = 1e-3
# ngspice in HSPICE compatibility (ngbehavior=hsa) solves every point of a DC sweep afresh by gmin
# stepping. At reltol 1e-6 that stepping failed at some points at ss_cold, and the transient fallback
# that followed was slow and lost the held state. At 1e-5 every point came from gmin stepping, and the
# OTA input read the same as at 1e-6 within 0.01 nV wherever both held the state.
CURVE_OPTIONS = "option reltol=1e-5 vntol=1e-9"
# Even so, a point now and then lands on a false solution of the servo at ss_cold. A second sweep of each
# half on a grid shifted by 0.5 mV stands in for such a point, since it starts gmin stepping elsewhere.
CURVE_SHIFT_V = 0.5e-3
AC_SWEEP = "ac dec 20 1 10g"
# noise on the ADC load's sampling capacitors, which the next stage takes at the end of the hold
NOISE_SWEEP = "noise v(xloads.xload_p.sample,xloads.xload_n.sample) itest_p dec 10 1k 10g 1"
FIT_BAND = (1e4, 3e9)
FIT_TOLERANCE = 0.01
FIT_ORDERS = range(1, 17)
FIT_ITERATIONS = 30
# A zero this many times beyond the band's top moves the response in the band by 0.1 % at most.
FIT_FAR_ZERO = 1e3
# A pole and a zero closer than this fraction of the pole's size cancel.
FIT_CANCEL = 1e-2
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15, "a": 1e-18}
CURVE_MARKER = "model bench: static transfer curve"
DRAIN_GROUPS_SHOWN = 16
NOT_MOS_GROUP = "no drain net (resistors and other devices that are not MOS)"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

BLOCKS_CIRCUIT = """\
* supply and clocks
vdd vdd 0 {{vdd}}
xphases phi1 phi2 phi1_n phi2_n phases

* input switch on-resistance, one level a period from the third, out 10 mV above in
vron_in ron_in 0 pwl({levels_in})
vron_out ron_out 0 pwl({levels_out})
xron ron_in ron_out phi1 phi1_n vdd 0 bootstrap_switch

* sampling capacitors alone, one side driven
vcap_top cap_top 0 dc 0 ac 0
vcap_bottom cap_bottom 0 dc 0 ac 1
xcaps cap_top cap_bottom cap_spare_top cap_spare_bottom 0 0 0 sample_caps
vcap_spare_top cap_spare_top 0 dc 0
vcap_spare_bottom cap_spare_bottom 0 dc 0
"""

BLOCKS_CONTROL = """\
set num_threads=1

* capacitance of one sampling capacitor
ac lin 1 1meg 1meg
let sampling_capacitance = abs(i(vcap_top))/(2*pi*1e6)
print sampling_capacitance

* on-resistance over the levels
tran 0.05n {stop} 0 0.2n
wrdata ron_wave.txt v(ron_in) v(ron_out) i(vron_out)
"""

HOLD_CIRCUIT = """\
* supply, clocks, input steps and ADC load
* The input is VDD/2 but for a full-scale negative sample in period 13 and a positive one in 14,
* changed while the input switches are open, so the hold settles back to zero before the operating point
* late in period 16, where the shared warm-up ends.
vdd vdd 0 {{vdd}}
xphases phi1 phi2 phi1_n phi2_n phases phi1_dc=0 phi2_dc={{vdd}}
vinp inp_source 0 dc {{vdd/2}} pwl(0 {{vdd/2}} 2.55u {{vdd/2}} 2.551u {{vdd/2-0.3}} 2.75u {{vdd/2-0.3}}
+ 2.751u {{vdd/2+0.3}} 2.95u {{vdd/2+0.3}} 2.951u {{vdd/2}})
vinn inn_source 0 dc {{vdd/2}} pwl(0 {{vdd/2}} 2.55u {{vdd/2}} 2.551u {{vdd/2+0.3}} 2.75u {{vdd/2+0.3}}
+ 2.751u {{vdd/2-0.3}} 2.95u {{vdd/2-0.3}} 2.951u {{vdd/2}})
rinp inp_source inp 50
rinn inn_source inn 50
xdut inp inn outp outn phi1 phi2 vdd 0 ota_outp ota_outn ota_cmfb cmfb {top}
xloads outp outn phi1 phi2 phi1_n phi2_n vdd 0 adc_loads

* differential test current into the top plates, for .ac and as the .noise input
itest_p 0 xdut.top_p dc 0 ac 0.5
itest_n 0 xdut.top_n dc 0 ac -0.5

* The default sparse solver is used because KLU gives wrong .noise results.
.options method=gear sparse
"""

HOLD_AFTER_OP = """\
* clocked transient for the steps, sampling edges and injection
setplot tran1
let output_diff = v(outp) - v(outn)
wrdata hold_wave.txt output_diff v(xdut.top_p) v(xdut.top_n) v(xdut.bottom_p) v(xdut.bottom_n) v(xdut.phi1e) v(xdut.phi2s)

* gain and closed-loop response
{ac}
let output_ac = v(outp) - v(outn)
let input_ac = v(xdut.top_n) - v(xdut.top_p)
write model_ac.raw output_ac input_ac

* hold-phase noise sampled by the ADC load, each device's share
{noise}
setplot noise2
write model_noise.raw

* static transfer curve of the OTA in the hold configuration
* Each half runs out from the held point. ngspice solves each point afresh, and the bench checks every point.
echo "{curve_marker}"
{options}
{curve}"""

CURVE_HALF = """\
dc vtarget_diff {start:g} {end:g} {step:g}
let output_dc = v(outp) - v(outn)
let input_dc = v(xdut.top_n) - v(xdut.top_p)
write model_curve_{name}.raw output_dc input_dc
"""
CURVE_HALVES = {"rising": 1, "falling": -1}


def progress(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2) or "", 1.0)


def write_deck(settings, name, title, body, control):
    """Write a deck and its .spiceinit into the run folder."""
    (settings.directory / ".spiceinit").write_text(SPICEINIT)
    path = settings.directory / f"{name}.cir"
    path.write_text("\n".join([title, body, ".control", control, "quit 0", ".endc", ".end", ""]))
    return path


def includes(settings, files):
    return "\n".join([f".include {settings.header}"] + [f".include {path}" for path in files]) + "\n\n"


# Switch and capacitors

def level_pwl(offset, vdd):
    """PWL points that hold each level for one period from the third, changed mid-hold."""
    points = [(0.0, vdd / 2 + LEVELS[0] + offset)]
    for index, level in enumerate(LEVELS):
        change = 550e-9 + PERIOD * (index - 1)
        if index:
            points.append((change + 1e-9, vdd / 2 + level + offset))
        points.append((change + PERIOD, vdd / 2 + level + offset))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def measure_blocks(settings, vdd):
    files = [settings.cells, settings.root / "bench" / "fixtures" / "stimulus.spice"]
    stop = 400e-9 + PERIOD * LEVELS.size
    body = includes(settings, files) + BLOCKS_CIRCUIT.format(levels_in=level_pwl(0.0, vdd),
                                                             levels_out=level_pwl(RON_OFFSET, vdd))
    deck = write_deck(settings, "model_blocks", "LODSAH model: switch and sampling capacitor", body,
                      BLOCKS_CONTROL.format(stop=f"{stop:.6g}"))
    text = run_ngspice(deck, deck.with_suffix(".log"), held=False)
    capacitance = printed_value(text, "sampling_capacitance")

    # average Ron over the last 5 ns of each on phase
    path = settings.directory / "ron_wave.txt"
    try:
        time, level_in = read_wrdata(path, 1)
        _, level_out = read_wrdata(path, 2)
        _, current = read_wrdata(path, 3)
    except ValueError as error:
        raise BenchError(str(error)) from None
    resistance = []
    for index in range(LEVELS.size):
        start = 400e-9 + PERIOD * index + 85e-9
        window = (time > start) & (time < start + 5e-9)
        if window.sum() < 5:
            raise BenchError(f"ron level {index}: only {window.sum()} points in its window")
        flow = -current[window]
        if not np.all(flow > 0):
            raise BenchError(f"ron level {LEVELS[index]:+.2f} V: the test current is not positive")
        resistance.append(float(np.mean((level_out[window] - level_in[window]) / flow)))
    return capacitance, np.array(resistance)


def printed_value(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} values of {name}, expected one")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


# Hold configuration

def top_parasitics(devices, net):
    """Vectors and fixed capacitors that load one top plate, apart from the sampling capacitor."""
    vectors, fixed = [], 0.0
    for device in devices:
        if device.is_mos:
            if device.gate == net:
                vectors += [device.vector("cgg"), device.vector("cgso"), device.vector("cgdo")]
            if device.drain == net:
                vectors += [device.vector("capbd"), device.vector("cgdo")]
            if device.source == net:
                vectors += [device.vector("capbs"), device.vector("cgso")]
        elif device.element.letter == "c" and net in device.nets:
            fixed += spice_number(device.element.rest.split()[0])
    if not any(device.is_mos and device.gate == net for device in devices):
        raise DeviceNotFound(f"no OTA input device has its gate on {net}")
    return vectors, fixed


def curve_sweeps():
    sweeps = []
    for name, sign in CURVE_HALVES.items():
        sweeps.append(CURVE_HALF.format(start=0, end=sign * CURVE_END_V, step=sign * CURVE_STEP_V, name=name))
        sweeps.append(CURVE_HALF.format(start=sign * CURVE_SHIFT_V, end=sign * (CURVE_END_V + CURVE_SHIFT_V),
                                        step=sign * CURVE_STEP_V, name=f"{name}_shifted"))
    return "".join(sweeps)


def measure_hold(settings):
    deck_path = settings.directory / "model_hold.cir"
    files = include_files(settings)
    body = includes(settings, files) + HOLD_CIRCUIT.format(top="lodsah_probed")
    devices, _ = netlist_find.flatten(circuit_netlist(settings, body, deck_path), leaves=KIT_PREFIXES)
    devices = netlist_find.merge_parallel(devices)

    # ask for the operating point and the top-plate loads
    table = ValueTable()
    for name in check_names(settings):
        table.add(name)
    loads = {}
    for side in ("p", "n"):
        vectors, fixed = top_parasitics(devices, f"xdut.top_{side}")
        for vector in vectors:
            table.add(vector)
        loads[side] = (fixed, vectors)
    channel_nets = sorted({net for device in devices if device.is_mos for net in device.channel})
    for net in channel_nets:
        if net not in netlist_find.GROUND_NETS:
            table.add(voltage(net))
    control = (held_op_control(settings) + table.control()
               + HOLD_AFTER_OP.format(ac=AC_SWEEP, noise=NOISE_SWEEP, curve_marker=CURVE_MARKER,
                                   options=CURVE_OPTIONS, curve=curve_sweeps()))
    write_deck(settings, "model_hold", "LODSAH model: hold configuration", body, control)
    for stale in settings.directory.glob("model_*.raw"):
        stale.unlink()
    text = run_ngspice(deck_path, settings.directory / "model_hold.log")
    values = table.read(text)
    checks = check_outputs(values)

    # A curve point that Newton misses comes from the transient fallback, so count them.
    if CURVE_MARKER not in text:
        raise BenchError("the hold deck never reached the static transfer curve")
    checks["curve_points_from_transient_op"] = text.split(CURVE_MARKER, 1)[1].lower().count("transient op started")
    parasitic = {}
    for side, (fixed, vectors) in loads.items():
        parasitic[side] = fixed + sum(abs(values[vector]) for vector in vectors)
    voltages = {net: values[voltage(net)] for net in channel_nets if net not in netlist_find.GROUND_NETS}
    return values, checks, parasitic, devices, voltages


def read_raw_vectors(path, *names):
    try:
        vectors = read_vectors(path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return [vectors[name] for name in names]


def crossing(time, wave, level, start, rising):
    """First time after start at which wave crosses level."""
    after = np.flatnonzero(time >= start)
    for index in after[:-1]:
        low, high = wave[index], wave[index + 1]
        if (low < level <= high) if rising else (low > level >= high):
            return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {start:g} s")


def hold_timing(directory, vdd):
    """Sampling instant, hold start, slew rate, feedback factor and held levels from the clocked transient."""
    path = directory / "hold_wave.txt"
    try:
        time, output = read_wrdata(path, 1)
        top_p, top_n, phi1e, phi2s = (read_wrdata(path, index)[1] for index in (2, 3, 6, 7))
    except ValueError as error:
        raise BenchError(str(error)) from None
    top = top_p - top_n

    # find the sampling edge of the quiet period and the flip of the rising step
    sample_instant = crossing(time, phi1e, vdd / 2, QUIET_START, rising=False) - QUIET_START
    flip = crossing(time, phi2s, vdd / 2, STEP_HIGH_START + 90e-9, rising=True)

    # The rising step starts from the ADC load's kick just after the flip and slews to its level.
    window = (time >= flip) & (time <= flip + 5e-9)
    start_index = np.flatnonzero(window)[np.argmin(output[window])]
    start_time, start_level = time[start_index], output[start_index]
    final = float(np.interp(STEP_HIGH_START + HOLD_SAMPLE, time, output))
    halfway = crossing(time, output, (start_level + final) / 2, start_time, rising=True)
    slew_rate = (final - start_level) / 2 / (halfway - start_time)

    # Charge on the floating top plates gives vout = vtop / beta - Q / Cs late in the hold.
    moved_top = (np.interp(STEP_HIGH_START + HOLD_SAMPLE, time, top)
                 - np.interp(STEP_HIGH_START + LINEAR_FROM, time, top))
    moved_output = final - np.interp(STEP_HIGH_START + LINEAR_FROM, time, output)
    if not abs(moved_output) > 1e-3:
        raise BenchError("the output hardly moves late in the rising step, so beta cannot be read")
    beta = moved_top / moved_output

    levels = {level: float(np.interp(start + HOLD_SAMPLE, time, output))
              for start, level in ((STEP_LOW_START, -2 * STEP_V), (STEP_HIGH_START, 2 * STEP_V), (QUIET_START, 0.0))}
    return {
        "sample_instant_s": sample_instant, "hold_time_s": STEP_HIGH_START + HOLD_SAMPLE - start_time,
        "slew_rate_v_per_s": slew_rate, "hold_start_v": float(start_level), "beta": float(beta),
        "held_levels": levels,
    }


def injection(levels, dc_gain_db, beta):
    """Offset and slope of the charge-referred error, from the held levels less the finite-gain error."""
    inputs = np.array(sorted(levels))
    outputs = np.array([levels[level] for level in inputs])
    slope, offset = np.polyfit(inputs, outputs, 1)
    linear = model.finite_gain(1.0, dc_gain_db, beta)
    return float(offset / linear), float(slope / linear - 1)


def partial_fractions(s, poles):
    """Real basis of a partial-fraction sum: 1/(s - p) for a real pole, and for each pair
    1/(s - p) + 1/(s - p*) and j/(s - p) - j/(s - p*), so that real coefficients give conjugate residues."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.array(columns).T


def state_matrices(poles):
    """A and b of a real state-space form whose transfer to each state is the basis above."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a, b, index = np.zeros((size, size)), np.zeros(size), 0
    for pole in poles:
        if pole.imag == 0:
            a[index, index], b[index] = pole.real, 1.0
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2.0
            index += 2
    return a, b


def least_squares(matrix, target):
    """Real least-squares solution of a complex system, each column scaled to unit length first."""
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1.0
    solution = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
    return solution / scale


def one_of_each_pair(roots):
    """Real roots, and the root of each conjugate pair with the positive imaginary part."""
    kept = []
    for root in roots:
        if abs(root.imag) <= 1e-12 * abs(root):
            kept.append(complex(root.real, 0.0))
        elif root.imag > 0:
            kept.append(complex(root))
    return kept


def cancel_pairs(poles, zeros, top):
    """Leave out zeros far beyond the band and pole-zero pairs that cancel."""
    zeros = [zero for zero in zeros if abs(zero) <= FIT_FAR_ZERO * top]
    poles = list(poles)
    while zeros and poles:
        distance = np.array([[abs(pole - zero) / abs(pole) for zero in zeros] for pole in poles])
        pole_index, zero_index = np.unravel_index(np.argmin(distance), distance.shape)
        if distance[pole_index, zero_index] >= FIT_CANCEL:
            break
        del poles[pole_index], zeros[zero_index]
    return np.array(poles, complex), np.array(zeros, complex)


def pole_zero_response(frequency, gain, poles, zeros):
    """H(s) = H(0) prod(1 - s/z) / prod(1 - s/p), poles and zeros in Hz."""
    s = 1j * np.asarray(frequency)[:, None]
    numerator = np.prod(1 - s / zeros, axis=1) if zeros.size else 1.0
    return gain * numerator / np.prod(1 - s / poles, axis=1)


def fit_rational(frequency, response, order):
    """Poles and zeros (Hz) of a response, by vector fitting with order poles.

    H(s) = d + sum r_i / (s - p_i). The poles move to the zeros of the weighting function
    sigma(s) = 1 + sum c_i / (s - p_i) from sigma H = d + sum r_i / (s - p_i), solved by least squares
    with relative weights, and a pole that lands in the right half-plane is mirrored into the left
    (Gustavsen and Semlyen, Rational approximation of frequency domain responses by vector fitting).
    The zeros are the finite eigenvalues of the system matrix [[A, b], [c, d]] against [[I, 0], [0, 0]].
    Returns the poles, the zeros left after cancel_pairs, H(0) and the largest relative error of that
    pole-zero form over the points.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    low, top = frequency[0], frequency[-1]
    s = 1j * frequency / top
    weight = 1 / np.abs(response)

    # start from pairs spread over the band with light damping, and one real pole for an odd order
    heights = np.logspace(math.log10(low / top), 0, max(order // 2, 1))[:order // 2]
    poles = [complex(-height / 100, height) for height in heights]
    if order % 2:
        poles.append(complex(-math.sqrt(low / top), 0.0))

    for _ in range(FIT_ITERATIONS):
        basis = partial_fractions(s, poles)
        columns = basis.shape[1]
        matrix = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis]) * weight[:, None]
        weighting = least_squares(matrix, response * weight)[columns + 1:]
        a, b = state_matrices(poles)
        moved = np.linalg.eigvals(a - np.outer(b, weighting))
        poles = one_of_each_pair(-np.abs(moved.real) + 1j * moved.imag)
        if len(poles) + sum(pole.imag != 0 for pole in poles) != order:
            raise BenchError(f"the fit of {order} poles lost a pole to a split conjugate pair")

    # residues and feed-through for the final poles
    basis = partial_fractions(s, poles)
    solution = least_squares(np.hstack([basis, np.ones((s.size, 1))]) * weight[:, None], response * weight)
    residues, through = solution[:-1], solution[-1]
    a, b = state_matrices(poles)
    system = np.block([[a, b[:, None]], [residues[None, :], np.array([[through]])]])
    singular = np.zeros_like(system)
    singular[:-1, :-1] = np.eye(order)
    zeros = linalg.eigvals(system, singular)
    zeros = zeros[np.isfinite(zeros)]
    gain = float(through + residues @ np.linalg.solve(-a, b))

    # the pole-zero form that the model uses, judged on every point
    all_poles = np.linalg.eigvals(a) * top
    kept_poles, kept_zeros = cancel_pairs(all_poles, zeros * top, top)
    fitted = pole_zero_response(frequency, gain, kept_poles, kept_zeros)
    error = float(np.max(np.abs(fitted / response - 1)))
    return kept_poles, kept_zeros, gain, error


def loop_response(directory):
    """OTA DC gain, unity-gain frequency and the hold loop's poles and zeros."""
    path = directory / "model_ac.raw"
    frequency, output, inputs = read_raw_vectors(path, "frequency", "output_ac", "input_ac")
    frequency = frequency.real
    gain = output / inputs
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or magnitude[0] <= 1:
        raise BenchError(f"{path}: the OTA gain is not finite or not above 1 at {frequency[0]:g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise BenchError(f"{path}: the OTA gain never falls below 1")
    unity = float(frequency[below[0]])

    # Scale the charge-to-output response to 1 at the band's low end by a real factor, which keeps it
    # the response of a real system.
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    closed = output[band] * 2j * np.pi * frequency[band]
    if band.sum() < 2 * FIT_ORDERS[-1] + 2 or not np.all(np.isfinite(closed) & (closed != 0)):
        raise BenchError(f"{path}: the response from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz has too few points "
                         f"for {FIT_ORDERS[-1]} poles, or a point that is zero or not finite")
    closed = closed / abs(closed[0])
    best = None
    for order in FIT_ORDERS:
        try:
            poles, zeros, _, error = fit_rational(frequency[band], closed, order)
        except (np.linalg.LinAlgError, BenchError) as failure:
            # a singular step of one order leaves the next orders to try
            progress(f"hold loop fit from {order} poles: no fit ({failure})")
            continue
        stable = poles.size > 0 and np.all(poles.real < 0) and math.isfinite(error)
        progress(f"hold loop fit from {order} poles: {poles.size} poles and {zeros.size} zeros after cancelling, "
                 f"largest deviation {100 * error:.3f} %" + ("" if stable else ", unstable pole, rejected"))
        if stable and (best is None or error < best[2]):
            best = (poles, zeros, error, order)
        if stable and error < FIT_TOLERANCE:
            return 20 * math.log10(magnitude[0]), unity, (poles, zeros, error, order)
    shown = f"the closest was {100 * best[2]:.3g} % from {best[3]} poles" if best else "no fit was stable"
    raise BenchError(f"no stable fit of the hold loop within {100 * FIT_TOLERANCE:g} % "
                     f"from 1 to {FIT_ORDERS[-1]} poles; {shown}")


def hold_noise(directory):
    """Integrated differential output noise and each device's share."""
    path = directory / "model_noise.raw"
    try:
        vectors = read_vectors(path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    total_name = "v(onoise_total)"
    if total_name not in vectors:
        raise BenchError(f"{path} has no onoise_total")
    total = float(abs(vectors[total_name][0])) ** 2
    if not (math.isfinite(total) and total > 0):
        raise BenchError(f"{path}: onoise_total is {total}")

    # A device's total is the name that its noise sources extend, by a dot or an underscore.
    names = [name[2:-1] for name in vectors if name.startswith("v(onoise_total") and name != total_name]
    extended = {other[:index] for other in names for index, character in enumerate(other) if character in "._"}
    devices = [name for name in names if name in extended]
    shares = sorted(((name[len("onoise_total") + 1:], float(abs(vectors[f"v({name})"][0])) ** 2 / total)
                     for name in devices), key=lambda item: -item[1])
    return total, shares


def check_poly_noise(shares, devices):
    """Every poly resistor of the netlist must make noise in .noise."""
    poly = [device.path for device in devices if re.search(r"res_x?high_po", device.model)]
    if not poly:
        raise BenchError("the netlist holds no poly resistor, so their noise cannot be shown")
    found = []
    for path in poly:
        share = sum(value for name, value in shares if name.startswith(f"r.{path}."))
        if not share > 0:
            raise BenchError(f"the poly resistor {path} makes no noise in .noise")
        found.append((path, share))
    return found


def noise_name(device):
    """Name under which .noise lists a device's noise, as its operating-point vectors name it."""
    return device.vector("id")[1:-len("[id]")]


def drain_net(device, voltages):
    """The channel end that carries the drain at the operating point, whichever end the netlist wrote first.

    An extractor may write drain and source either way round from one finger to the next, so the drain
    is the end at the higher voltage for NMOS and the lower for PMOS. Ends within 1 uV of each other
    give the first of the two net names in alphabetical order.
    """
    ends = sorted(device.channel)
    if len(ends) == 1:
        return ends[0]
    levels = {net: 0.0 if net in netlist_find.GROUND_NETS else voltages.get(net) for net in ends}
    missing = [net for net, level in levels.items() if level is None]
    if missing:
        raise BenchError(f"no operating-point voltage for {', '.join(missing)}, a channel net of {device.path}")
    first, second = ends
    difference = levels[first] - levels[second]
    if abs(difference) < 1e-6:
        return first
    higher, lower = (first, second) if difference > 0 else (second, first)
    return higher if device.polarity == "n" else lower


def mirror_net(net, known):
    """The other half's net among known, or None.

    The side letter p or n ends one part of two or more letters of the last name part, split at
    underscores (foldp, xcnp_t, ota_outp), and swapping it must give a known net. A part of one letter
    names a kind, not a side (vref_n and vref_p are two lines, not two halves).
    """
    head, dot, last = net.rpartition(".")
    parts = last.split("_")
    for index in range(len(parts) - 1, -1, -1):
        part = parts[index]
        if len(part) < 2 or part[-1] not in "pn":
            continue
        swapped = parts[:index] + [part[:-1] + ("n" if part[-1] == "p" else "p")] + parts[index + 1:]
        other = head + dot + "_".join(swapped)
        if other in known:
            return other
    return None


def drain_groups(shares, devices, voltages):
    """Noise shares summed by the drain net of each MOS, mirror halves together, largest first.

    Returns (label, share, {kit model: (devices, share)}) for each group. Two drain nets whose names
    differ only in the side letter (mirror_net) form one group labelled with both. Devices that are
    not MOS go into one group of their own. A MOS noise source that names no device of the netlist
    raises BenchError.
    """
    owners, drains = {}, {}
    for device in devices:
        if device.is_mos:
            drains[device.path] = drain_net(device, voltages)
            for finger in getattr(device, "fingers", None) or [device]:
                owners[noise_name(finger)] = device
    drain_set = set(drains.values())
    groups = {}
    for name, share in shares:
        device = owners.get(name)
        if device is None:
            if name.startswith("m."):
                raise BenchError(f"the noise source {name} names no MOS of the netlist")
            label, kind, member = NOT_MOS_GROUP, "not MOS", name
        else:
            net = drains[device.path]
            partner = mirror_net(net, drain_set)
            # the two names differ only in the side letter, so the p half sorts first in reverse
            label = " + ".join(sorted([net, partner], reverse=True)) if partner else net
            kind, member = device.model.removeprefix(KIT_PREFIXES[0]), device.path
        group = groups.setdefault(label, {})
        members, part = group.get(kind, (set(), 0.0))
        group[kind] = (members | {member}, part + share)
    result = [(label, sum(part for _, part in group.values()),
               {kind: (len(members), part) for kind, (members, part) in group.items()})
              for label, group in groups.items()]
    return sorted(result, key=lambda item: (-item[1], item[0]))


def static_curve(directory):
    """Held differential output and the OTA input that holds it, from both halves of the DC sweep."""
    halves = []
    for name in ("falling", "rising"):
        path = directory / f"model_curve_{name}.raw"
        target, output, inputs = (vector.real for vector in read_raw_vectors(path, "v(v-sweep)", "output_dc", "input_dc"))

        # a point that lost the servo is a false solution of the sweep, not a point of the curve
        lost = np.abs(output - target) > CURVE_TARGET_TOLERANCE_V
        if np.any(lost):
            shifted_path = directory / f"model_curve_{name}_shifted.raw"
            shifted = [vector.real for vector in
                       read_raw_vectors(shifted_path, "v(v-sweep)", "output_dc", "input_dc")]
            if shifted[0].size != target.size or np.any(np.abs(np.abs(shifted[0] - target) - CURVE_SHIFT_V) > 1e-6):
                raise BenchError(f"{shifted_path}: its targets are not those of {path.name} shifted by "
                                 f"{1e3 * CURVE_SHIFT_V:g} mV")
            held = np.abs(shifted[1] - shifted[0]) <= CURVE_TARGET_TOLERANCE_V
            if np.any(lost & ~held):
                worst = np.max(np.abs(output - target)[lost & ~held])
                raise BenchError(f"{path}: the output misses its target by up to {1e3 * worst:.3g} mV at "
                                 f"{int(np.sum(lost & ~held))} points, also on the shifted sweep, so the sweep "
                                 f"lost the held state")
            for index in np.flatnonzero(lost):
                progress(f"the {name} sweep lost the held state at {target[index]:.3f} V, and the shifted "
                         f"sweep's point at {shifted[0][index]:.4f} V stands in")
            output = np.where(lost, shifted[1], output)
            inputs = np.where(lost, shifted[2], inputs)
        halves.append((output, inputs))
    (falling, falling_input), (rising, rising_input) = halves
    output = np.concatenate([falling[::-1], rising[1:]])
    inputs = np.concatenate([falling_input[::-1], rising_input[1:]])
    if output.size < 20 or np.any(np.diff(output) <= 0):
        raise BenchError(f"{directory}: the output does not rise over the sweep")
    return output, inputs


# Bench

def measure(settings, corner, temperature, vdd):
    progress("running the switch and capacitor deck")
    capacitance, resistance = measure_blocks(settings, vdd)
    progress("running the hold deck (clocked warm-up, held operating point, .ac, .noise, DC sweep)")
    values, checks, parasitic, devices, voltages = measure_hold(settings)
    timing = hold_timing(settings.directory, vdd)
    beta = timing["beta"]
    if not 0.3 < beta < 1:
        raise BenchError(f"the feedback factor reads {beta:.4f}, outside 0.3 to 1")
    dc_gain_db, unity, (poles, zeros, fit_error, fit_order) = loop_response(settings.directory)
    offset, slope = injection(timing["held_levels"], dc_gain_db, beta)
    noise_total, shares = hold_noise(settings.directory)
    poly = check_poly_noise(shares, devices)
    groups = drain_groups(shares, devices, voltages)
    curve_output, curve_input = static_curve(settings.directory)

    parameters = model.Parameters(
        corner=corner, temperature_c=temperature, vdd=vdd, period_s=PERIOD,
        sample_instant_s=timing["sample_instant_s"], hold_time_s=timing["hold_time_s"],
        source_resistance_ohm=50.0, sampling_capacitance_f=capacitance,
        top_parasitic_f=capacitance * (1 / beta - 1), switch_level_v=LEVELS, switch_resistance_ohm=resistance,
        injection_offset_v=offset, injection_slope=slope, curve_output_v=curve_output, curve_input_v=curve_input,
        dc_gain_db=dc_gain_db, poles_hz=poles, zeros_hz=zeros, slew_rise_v_per_s=timing["slew_rate_v_per_s"],
        slew_fall_v_per_s=timing["slew_rate_v_per_s"], hold_start_v=timing["hold_start_v"],
        hold_noise_v2=noise_total)
    report = {
        "checks": checks, "fit_error_pct": 100 * fit_error, "fit_order": fit_order, "unity_gain_mhz": unity / 1e6,
        "netlist_top_parasitic_f": (parasitic["p"] + parasitic["n"]) / 2, "held_levels": timing["held_levels"],
        "shares": shares, "drain_groups": groups, "poly": poly,
    }
    return parameters, report


def write_report(parameters, report, stream):
    for name, value in report["checks"].items():
        print(f"{name} = {value:.4f}", file=stream)
    print(f"sampling_capacitance_pf = {parameters.sampling_capacitance_f * 1e12:.5g}", file=stream)
    print(f"top_parasitic_pf = {parameters.top_parasitic_f * 1e12:.5g}", file=stream)
    print(f"top_parasitic_netlist_pf = {report['netlist_top_parasitic_f'] * 1e12:.5g}", file=stream)
    print(f"feedback_factor = {parameters.beta:.5g}", file=stream)
    for level, held in report["held_levels"].items():
        print(f"held_level_{'m' if level < 0 else 'p'}{abs(level) * 1e3:03.0f}mv_v = {held:.7g}", file=stream)
    for level, resistance in zip(parameters.switch_level_v, parameters.switch_resistance_ohm):
        print(f"switch_ron_{'m' if level < 0 else 'p'}{abs(level) * 1e3:03.0f}mv_ohm = {resistance:.5g}", file=stream)
    print(f"injection_offset_mv = {parameters.injection_offset_v * 1e3:.5g}", file=stream)
    print(f"injection_slope = {parameters.injection_slope:.5g}", file=stream)
    print(f"ota_dc_gain_db = {parameters.dc_gain_db:.5g}", file=stream)
    print(f"ota_unity_gain_mhz = {report['unity_gain_mhz']:.5g}", file=stream)
    for kind, roots in (("pole", parameters.poles_hz), ("zero", parameters.zeros_hz)):
        for index, root in enumerate(roots, start=1):
            print(f"hold_loop_{kind}_{index}_real_mhz = {root.real / 1e6:.5g}", file=stream)
            print(f"hold_loop_{kind}_{index}_imaginary_mhz = {root.imag / 1e6:.5g}", file=stream)
    print(f"hold_loop_fit_error_pct = {report['fit_error_pct']:.4g}", file=stream)
    print(f"hold_loop_fit_order = {report['fit_order']}", file=stream)
    print(f"slew_rate_v_per_us = {parameters.slew_rise_v_per_s / 1e6:.5g}", file=stream)
    print(f"hold_start_v = {parameters.hold_start_v:.5g}", file=stream)
    print(f"hold_time_ns = {parameters.hold_time_s * 1e9:.5g}", file=stream)
    print(f"sample_instant_ns = {parameters.sample_instant_s * 1e9:.5g}", file=stream)
    print(f"hold_noise_v2 = {parameters.hold_noise_v2:.5g}", file=stream)
    groups = {}
    for name, share in report["shares"]:
        path = name.split(".", 1)[1] if "." in name else name
        group = ".".join(path.split(".")[:2]) if path.startswith("xdut.") else path.split(".")[0]
        groups[group] = groups.get(group, 0.0) + share
    print("noise shares by block (share of the noise power on the ADC load's capacitors):", file=stream)
    for group, share in sorted(groups.items(), key=lambda item: -item[1])[:8]:
        print(f"  block share {100 * share:8.4f} %  {group}", file=stream)
    print("noise shares by drain net (the channel end at the higher voltage for NMOS, the lower for PMOS; "
          "a + joins the p and n halves of a mirrored net and gives their sum):", file=stream)
    for label, share, kinds in report["drain_groups"][:DRAIN_GROUPS_SHOWN]:
        parts = ", ".join(f"{kind} {100 * part:.2f} % ({count} device{'s' if count != 1 else ''})"
                          for kind, (count, part) in sorted(kinds.items(), key=lambda item: -item[1][1]))
        print(f"  drain share {100 * share:8.4f} %  {label}: {parts}", file=stream)
    print(f"  ... {max(0, len(report['drain_groups']) - DRAIN_GROUPS_SHOWN)} more drain nets", file=stream)
    print("noise shares by device, largest first:", file=stream)
    for name, share in report["shares"][:25]:
        print(f"  noise share {100 * share:8.4f} %  {name}", file=stream)
    print(f"  ... {max(0, len(report['shares']) - 25)} more devices", file=stream)
    print("poly resistors in .noise (their noise power on the ADC load's capacitors):", file=stream)
    for name, share in report["poly"]:
        print(f"  poly resistor noise {share * parameters.hold_noise_v2:.3e} V^2  {name}", file=stream)


def environment_corner():
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise BenchError(f"environment lacks {error.args[0]}") from None
    except ValueError as error:
        raise BenchError(f"cannot read the corner from the environment: {error}") from None


def start(argv, prog, description):
    """Read the arguments, the run folder and the corner of a model command bench."""
    argparse.ArgumentParser(prog=prog, description=description).parse_args(argv)
    return (setup(), *environment_corner())


def main(argv=None):
    try:
        settings, corner, temperature, vdd = start(argv, "python3 -m lodsah.model_bench",
                                                   "Model parameters from block runs, and the model's figures.")
        parameters, report = measure(settings, corner, temperature, vdd)
        path = settings.directory / "model_parameters.json"
        model.save_parameters(parameters, path)
        progress(f"wrote {path}")
        result = model.figures(model.load_parameters(path))
    except (BenchError, NetlistError, DeviceNotFound, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    write_report(parameters, report, sys.stdout)
    print("snr_db is an estimate: .noise of the hold configuration plus kT/C, drawn with a fixed seed")
    model.write_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
