#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def figure_name(text):
    if not NAME.match(text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text!r}")
    return text


# FILE READING

def read_table(path, scale):
    """Header of vector names, then rows of numbers, as ngspice wrdata writes them with
    wr_singlescale and wr_vecnames. A complex vector takes two columns under one name."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1]
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected {scale!r}")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(fields)!r}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows, too short to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data[:, 0])):
        raise MeasureError(f"{path}: {scale} holds NaN or infinity")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} is not in increasing order")
    return names, data


def find_columns(path, names, wanted):
    exact = [i for i, name in enumerate(names) if name == wanted]
    if not exact:
        exact = [i for i, name in enumerate(names) if name.lower() == wanted.lower()]
    if not exact or exact[0] == 0:
        raise MeasureError(f"{path} has no column {wanted!r} (columns: {' '.join(names[1:])})")
    return exact


def real_column(path, names, data, wanted):
    columns = find_columns(path, names, wanted)
    if len(columns) > 1:
        raise MeasureError(f"{path}: {wanted!r} is complex or written twice")
    values = data[:, columns[0]]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {wanted!r} holds NaN or infinity")
    return values


def complex_column(path, names, data, wanted):
    if wanted is None:
        found = [name for i, name in enumerate(names[:-1]) if i > 0 and names[i + 1] == name]
        if len(found) != 1:
            raise MeasureError(f"{path} holds {len(found)} complex vectors, name one with --signal")
        wanted = found[0]
    columns = find_columns(path, names, wanted)
    if len(columns) != 2 or columns[1] != columns[0] + 1:
        raise MeasureError(f"{path}: {wanted!r} is not a complex vector (real and imaginary columns)")
    values = data[:, columns[0]] + 1j * data[:, columns[1]]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: {wanted!r} holds NaN or infinity")
    return values


# WINDOWS

def check_inside(time, instant, label):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{label} = {instant:g} s lies outside the file ({time[0]:g} to {time[-1]:g} s)")


def value_at(time, values, instant, label):
    check_inside(time, instant, label)
    return float(np.interp(instant, time, values))


def window(time, values, start, end, labels):
    if not end > start:
        raise MeasureError(f"{labels[1]} must be later than {labels[0]}")
    check_inside(time, start, labels[0])
    check_inside(time, end, labels[1])
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return times, points


# MEASUREMENTS

def settle(time, values, start, end, tol, dwell, min_final=None):
    final = value_at(time, values, end, "--end")
    if min_final is not None and abs(final) < min_final:
        raise MeasureError(f"the final value {final:g} is below --min-final {min_final:g}: "
                           "the signal never came up")
    band = tol * abs(final)
    if band <= 0:
        raise MeasureError("the tolerance band is zero: the value at --end is 0 or --tol is not positive")
    times, points = window(time, values, start, end, ("--start", "--end"))
    outside = np.nonzero(np.abs(points - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + band if points[last] > final else final - band
    fraction = (edge - points[last]) / (points[last + 1] - points[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    if dwell is None:
        dwell = (end - start) / 10
    if entry > end - dwell:
        raise MeasureError(f"the signal is still outside +-{tol:g} of its final value "
                           f"{end - entry:g} s before --end: it does not settle")
    return (entry - start) * 1e6


def band_entry(time, values, start, end, low, high, dwell):
    if not high > low:
        raise MeasureError("--high must be above --low")
    times, points = window(time, values, start, end, ("--start", "--end"))
    outside = np.nonzero((points < low) | (points > high))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == points.size - 1:
        raise MeasureError(f"the signal is {points[-1]:g} at --end, outside {low:g} to {high:g}")
    edge = high if points[last] > high else low
    fraction = (edge - points[last]) / (points[last + 1] - points[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    if dwell is None:
        dwell = (end - start) / 10
    if entry > end - dwell:
        raise MeasureError(f"the signal enters {low:g} to {high:g} for good only "
                           f"{end - entry:g} s before --end: it does not settle")
    return (entry - start) * 1e6


def peak_to_peak(time, values, start, end):
    _, points = window(time, values, start, end, ("--from", "--to"))
    return (points.max() - points.min()) * 1e3


def extreme(time, values, start, end, mode, reference):
    ref = value_at(time, values, reference, "--ref")
    _, points = window(time, values, start, end, ("--from", "--to"))
    if mode == "min":
        return (ref - points.min()) * 1e3
    return (points.max() - ref) * 1e3


def first_crossing(time, values, start, level, sign):
    """First time after start at which sign * (values - level) reaches 0, interpolated."""
    if start >= time[-1]:
        return None
    times, points = window(time, values, start, time[-1], ("--ref", "the end of the file"))
    reached = np.nonzero(sign * (points - level) >= 0)[0]
    if reached.size == 0:
        return None
    i = reached[0]
    if i == 0:
        return times[0]
    fraction = (level - points[i - 1]) / (points[i] - points[i - 1])
    return times[i - 1] + fraction * (times[i] - times[i - 1])


def delay(time, out, gate, reference, band, direction, slew, span):
    if band <= 0 or slew <= 0 or span <= 0:
        raise MeasureError("--band, --slew and --window must be positive")
    sign = -1.0 if direction == "down" else 1.0
    start_level = value_at(time, out, reference, "--ref")
    leave = first_crossing(time, out, reference, start_level + sign * band, sign)
    if leave is None:
        raise MeasureError(f"--out never moves {direction} by {band:g} V after --ref")

    # Gate slope is a centred difference over the window, so that short solver steps
    # don't read as fast edges.
    step = span / 20
    centres = np.arange(max(leave, time[0] + span / 2), time[-1] - span / 2, step)
    if centres.size < 2:
        raise MeasureError("the file ends too soon after --out leaves its band")
    rates = (np.interp(centres + span / 2, time, gate) - np.interp(centres - span / 2, time, gate)) / span
    rates = sign * rates * 1e-9
    fast = np.nonzero(rates > slew)[0]
    if fast.size == 0:
        raise MeasureError(f"--gate never moves {direction} faster than {slew:g} V/ns after --out leaves its band")
    i = fast[0]
    if i == 0:
        onset = centres[0]
    else:
        fraction = (slew - rates[i - 1]) / (rates[i] - rates[i - 1])
        onset = centres[i - 1] + fraction * step
    return (onset - leave) * 1e9


def response(time, current, load, reference, edge, figure):
    """Start t0 (ns) and slope ratio k of the delayed ramp that stands for a current answering a
    load ramp of edge seconds from reference. The charge that the current loses against the load
    is summed from reference, and the catch-up t1 is where that sum peaks (VOUT's extreme) within
    two edges. A current that starts t0 after the load and then moves k times as fast catches up
    at t1 = k·t0/(k - 1) having lost s·t0·t1/2 at the ramp's mean slope s, so t0 and k are taken
    from the measured t1 and charge."""
    if edge <= 0:
        raise MeasureError("--edge must be positive")
    base = value_at(time, current, reference, "--ref")
    load_base = value_at(time, load, reference, "--ref")
    step = value_at(time, load, reference + edge, "--ref + --edge") - load_base
    if abs(step) <= 1e-3 * max(abs(load_base), 1e-6):
        raise MeasureError(f"the load moves {step:g} A over the ramp: no step to answer")
    sign = 1.0 if step > 0 else -1.0
    times, deficit = window(time, sign * (load - load_base) - sign * (current - base), reference,
                            reference + 2 * edge, ("--ref", "--ref + 2 * --edge"))
    lost = np.concatenate(([0.0], np.cumsum(np.diff(times) * (deficit[1:] + deficit[:-1]) / 2)))
    peak = int(np.argmax(lost))
    if peak == lost.size - 1:
        raise MeasureError("the current has not caught up with the load's change two edges after --ref")
    charge, span = lost[peak], times[peak] - reference
    start = 2 * charge / (abs(step) / edge * span) if span > 0 else 0.0
    if not 0 < start < span:
        raise MeasureError(f"the lost charge {charge:g} C does not fit a delayed ramp that catches up "
                           f"{span * 1e9:g} ns after --ref")
    if figure == "t0":
        return start * 1e9
    return span / (span - start)


def phase_margin(frequency, loop):
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:g} at {frequency[0]:g} Hz)")
    if loop[0].real <= 0:
        raise MeasureError(f"T is not positive real at {frequency[0]:g} Hz "
                           f"(phase {math.degrees(np.angle(loop[0])):.1f} deg): check the sign of the loop gain")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1")
    i = below[0] - 1
    phase = np.degrees(np.unwrap(np.angle(loop)))
    gain = 20 * np.log10(magnitude[i:i + 2])
    fraction = (0 - gain[0]) / (gain[1] - gain[0])
    return 180 + phase[i] + fraction * (phase[i + 1] - phase[i])


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="measure.py", description="Measure ngspice wrdata waveforms.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settle", help="settling time in us")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--start", type=spice_number, required=True, help="start of the edge, s")
    command.add_argument("--end", type=spice_number, required=True, help="end of the hold, s")
    command.add_argument("--tol", type=spice_number, default=0.01, help="band, share of the final value")
    command.add_argument("--min-final", type=spice_number, default=None,
                         help="smallest final value that counts as running")
    command.add_argument("--dwell", type=spice_number, default=None,
                         help="least settled time before --end, s (default a tenth of the window)")

    command = commands.add_parser("band", help="time to enter a fixed band for good in us")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--start", type=spice_number, required=True, help="start of the edge, s")
    command.add_argument("--end", type=spice_number, required=True, help="end of the hold, s")
    command.add_argument("--low", type=spice_number, required=True, help="lower edge of the band")
    command.add_argument("--high", type=spice_number, required=True, help="upper edge of the band")
    command.add_argument("--dwell", type=spice_number, default=None,
                         help="least time inside the band before --end, s (default a tenth of the window)")

    command = commands.add_parser("pp", help="peak to peak in mV")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--from", dest="start", type=spice_number, required=True)
    command.add_argument("--to", dest="end", type=spice_number, required=True)

    command = commands.add_parser("extreme", help="excursion from the value at --ref in mV")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--from", dest="start", type=spice_number, required=True)
    command.add_argument("--to", dest="end", type=spice_number, required=True)
    command.add_argument("--mode", choices=("min", "max"), required=True)
    command.add_argument("--ref", type=spice_number, required=True)

    command = commands.add_parser("delay", help="output-to-gate delay in ns")
    command.add_argument("file")
    command.add_argument("--out", required=True)
    command.add_argument("--gate", required=True)
    command.add_argument("--ref", type=spice_number, required=True)
    command.add_argument("--band", type=spice_number, required=True, help="V")
    command.add_argument("--direction", choices=("down", "up"), required=True)
    command.add_argument("--slew", type=spice_number, required=True, help="V/ns")
    command.add_argument("--window", type=spice_number, default=0.5e-9, help="slope window, s")

    command = commands.add_parser("response", help="start (ns) or slope ratio of a current that answers a load ramp")
    command.add_argument("file")
    command.add_argument("--signal", required=True, help="the answering current")
    command.add_argument("--load", required=True, help="the load current")
    command.add_argument("--ref", type=spice_number, required=True, help="start of the load ramp, s")
    command.add_argument("--edge", type=spice_number, required=True, help="duration of the load ramp, s")
    command.add_argument("--figure", choices=("t0", "k"), required=True)

    command = commands.add_parser("pm", help="phase margin in degrees from an .ac loop gain")
    command.add_argument("file")
    command.add_argument("--signal", default=None, help="the complex vector (default the only one)")

    for command in commands.choices.values():
        command.add_argument("--name", type=figure_name, required=True)
    return top


def measure(arguments):
    if arguments.command == "pm":
        names, data = read_table(arguments.file, "frequency")
        loop = complex_column(arguments.file, names, data, arguments.signal)
        return phase_margin(data[:, 0], loop)

    names, data = read_table(arguments.file, "time")
    time = data[:, 0]
    if arguments.command == "delay":
        out = real_column(arguments.file, names, data, arguments.out)
        gate = real_column(arguments.file, names, data, arguments.gate)
        return delay(time, out, gate, arguments.ref, arguments.band, arguments.direction,
                     arguments.slew, arguments.window)
    values = real_column(arguments.file, names, data, arguments.signal)
    if arguments.command == "response":
        load = real_column(arguments.file, names, data, arguments.load)
        return response(time, values, load, arguments.ref, arguments.edge, arguments.figure)
    if arguments.command == "settle":
        return settle(time, values, arguments.start, arguments.end, arguments.tol, arguments.dwell,
                      arguments.min_final)
    if arguments.command == "band":
        return band_entry(time, values, arguments.start, arguments.end, arguments.low, arguments.high,
                          arguments.dwell)
    if arguments.command == "pp":
        return peak_to_peak(time, values, arguments.start, arguments.end)
    return extreme(time, values, arguments.start, arguments.end, arguments.mode, arguments.ref)


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        value = measure(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {arguments.name}: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(value):
        print(f"measure.py {arguments.command}: {arguments.name}: result is not a number", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
