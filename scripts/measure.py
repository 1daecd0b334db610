#!/usr/bin/env python3
"""Measurements of the pawphase benches: image rejection, gain, ripple rejection, start-up, currents."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ngspice wrdata tables

def load_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested columns. Any missing file, missing column,
    short row or non-numeric field raises MeasureError.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in names}


def db(ratio):
    return 20.0 * math.log10(ratio)


# tone amplitude by correlation over whole periods

def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone, correlated over [start, stop).

    The window must hold a whole number of periods and the samples must be
    evenly spaced (the deck linearizes them).
    """
    periods = frequency * (stop - start)
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window {start:g}..{stop:g} s is not a whole number of periods at {frequency:g} Hz")
    window = (time >= start - 1e-15) & (time < stop - 1e-15)
    t = time[window]
    x = signal[window]
    if len(t) < 16:
        raise MeasureError(f"window {start:g}..{stop:g} s holds only {len(t)} samples")
    step = np.diff(t)
    if np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise MeasureError("samples are not evenly spaced")
    if abs(len(t) * step.mean() - (stop - start)) > 0.5 * step.mean():
        raise MeasureError(f"samples cover {len(t) * step.mean():g} s of a {stop - start:g} s window")
    if 2.0 * frequency >= 1.0 / step.mean():
        raise MeasureError(f"{frequency:g} Hz is above the Nyquist frequency of the samples")
    return 2.0 / len(t) * np.sum(x * np.exp(-2j * np.pi * frequency * t))


# image rejection and gain

def irr_ac(frequency, gain_desired, gain_image, band=(6e6, 26e6), at=16e6):
    """Image rejection from AC magnitudes of the two sequences.

    Returns the smallest rejection inside the band, the rejection at `at` and
    the desired gain at `at`, all in dB. A swapped sequence reads negative.
    """
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points inside the band")
    if frequency[inside].min() > band[0] * (1 + 1e-6) or frequency[inside].max() < band[1] * (1 - 1e-6):
        raise MeasureError("the sweep does not reach both band edges")
    point = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
    if len(point) != 1:
        raise MeasureError(f"the sweep has no point at {at:g} Hz")
    if np.any(gain_desired <= 0) or np.any(gain_image <= 0):
        raise MeasureError("a gain magnitude is zero or negative")
    rejection = 20.0 * np.log10(gain_desired / gain_image)
    index = point[0]
    return {
        "irr_min_db": float(rejection[inside].min()),
        "irr16_db": float(rejection[index]),
        "gain16_db": db(gain_desired[index]),
    }


def irr_tones(table, tones, start, stop):
    """Image rejection of tone pairs from a transient of two copies.

    The table holds time, the differential I input and output of the copy fed
    with the desired sequence (vin_des, vout_des) and of the copy fed with the
    image sequence (vin_img, vout_img).
    """
    time = table["time"]
    result = {}
    worst = None
    for frequency in tones:
        gain_desired = abs(tone(time, table["vout_des"], frequency, start, stop)) / abs(
            tone(time, table["vin_des"], frequency, start, stop))
        gain_image = abs(tone(time, table["vout_img"], frequency, start, stop)) / abs(
            tone(time, table["vin_img"], frequency, start, stop))
        if gain_image <= 0:
            raise MeasureError(f"no image output at {frequency:g} Hz")
        rejection = db(gain_desired / gain_image)
        result[f"irr_{frequency / 1e6:g}mhz_db".replace(".", "p")] = rejection
        result[f"gain_{frequency / 1e6:g}mhz_db".replace(".", "p")] = db(gain_desired)
        worst = rejection if worst is None else min(worst, rejection)
    result["irr_min_db"] = worst
    return result


# supply ripple

def ripple_ac(frequency, gain_desired, gain_supply, frequencies):
    """Ripple rejection from the two AC sweeps: desired gain over supply gain.

    Every ripple frequency must be a point of the sweep.
    """
    if not frequencies:
        raise MeasureError("no ripple frequencies")
    result = {}
    for at in frequencies:
        desired = gain_at(frequency, gain_desired, at)
        supply_gain = max(gain_at(frequency, gain_supply, at, positive=False), 1e-12)
        name = f"{at / 1e6:g}mhz".replace(".", "p")
        result[f"rej_{name}_db"] = db(desired / supply_gain)
        result[f"psrr_{name}_db"] = db(supply_gain)
    return result


def ripple(table, desired, frequencies, amplitude, start, stop):
    """Ripple rejection: desired gain over supply-to-differential-output gain.

    `table` holds time, vdd and the differential output vout of a transient
    with sine ripple on vdd; `desired` maps each frequency to the desired
    gain (linear) at that frequency. The ripple on vdd is read back from the
    run and must match `amplitude` within 2%.
    """
    time = table["time"]
    result = {}
    for frequency in frequencies:
        supply = abs(tone(time, table["vdd"], frequency, start, stop))
        if abs(supply - amplitude) > 0.02 * amplitude:
            raise MeasureError(f"ripple at {frequency:g} Hz is {supply:g} V, not {amplitude:g} V")
        output = abs(tone(time, table["vout"], frequency, start, stop))
        supply_gain = max(output / supply, 1e-12)
        name = f"{frequency / 1e6:g}mhz".replace(".", "p")
        result[f"rej_{name}_db"] = db(desired[frequency] / supply_gain)
        result[f"psrr_{name}_db"] = db(supply_gain)
    return result


def gain_at(frequency, magnitude, at, positive=True):
    point = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
    if len(point) != 1:
        raise MeasureError(f"the sweep has no point at {at:g} Hz")
    value = float(magnitude[point[0]])
    if positive and value <= 0:
        raise MeasureError(f"gain at {at:g} Hz is not positive")
    return value


# start-up

def settle(time, currents, ramp_end, band=0.01, final_window=5e-6, min_after=50e-6):
    """Settling of every tail current after a supply ramp.

    The settled value is the mean over the last `final_window`; the settling
    time is the last moment any current is outside +-band of its settled
    value, counted from the end of the ramp. The run must reach at least
    `min_after` past the ramp.
    """
    if time[-1] < ramp_end + min_after * (1 - 1e-6):
        raise MeasureError(f"run ends {time[-1] - ramp_end:g} s after the ramp, short of {min_after:g} s")
    if not currents:
        raise MeasureError("no tail current probes")
    last = time >= time[-1] - final_window
    settle_time = 0.0
    smallest = None
    for name, current in currents.items():
        final = float(np.mean(np.abs(current[last])))
        smallest = final if smallest is None else min(smallest, final)
        outside = np.abs(np.abs(current) - final) > band * max(final, 1e-12)
        outside &= time >= ramp_end
        if np.any(outside):
            settle_time = max(settle_time, float(time[np.flatnonzero(outside)[-1]]) - ramp_end)
    return {"settle_us": settle_time * 1e6, "tail_min_ua": smallest * 1e6}


def window_mean(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples in {start:g}..{stop:g} s")
    return float(np.mean(values[window]))


# command line: one sub-command for each bench

def parse_window(text):
    start, stop = (float(value) for value in text.split(":"))
    if stop <= start:
        raise MeasureError(f"window {text} is empty")
    return start, stop


def parse_list(text):
    return [float(value) for value in text.split(",") if value]


def run_dir(path):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return path if os.path.isabs(path) else os.path.join(folder, path)


def command_irr(arguments):
    table = load_table(run_dir(arguments.file), ["frequency", "gain_des", "gain_img"])
    return irr_ac(table["frequency"], table["gain_des"], table["gain_img"])


def command_func(arguments):
    table = load_table(run_dir(arguments.file), ["time", "vin_des", "vout_des", "vin_img", "vout_img"])
    start, stop = parse_window(arguments.window)
    return irr_tones(table, parse_list(arguments.tones), start, stop)


def command_ripple(arguments):
    sweep = load_table(run_dir(arguments.ac), ["frequency", "gain_des", "gain_sup"])
    return ripple_ac(sweep["frequency"], sweep["gain_des"], sweep["gain_sup"], parse_list(arguments.frequencies))


def command_ripple_tran(arguments):
    """Transient ripple rejection of each tone beside the AC figure, and their difference."""
    sweep = load_table(run_dir(arguments.ac), ["frequency", "gain_des", "gain_sup"])
    start, stop = parse_window(arguments.window)
    result = {}
    for item in arguments.tran:
        frequency, _, path = item.partition("=")
        frequency = float(frequency)
        table = load_table(run_dir(path), ["time", "vdd", "vout"])
        small = ripple_ac(sweep["frequency"], sweep["gain_des"], sweep["gain_sup"], [frequency])
        desired = {frequency: gain_at(sweep["frequency"], sweep["gain_des"], frequency)}
        large = ripple(table, desired, [frequency], arguments.amplitude, start, stop)
        name = f"{frequency / 1e6:g}mhz".replace(".", "p")
        result[f"tran_rej_{name}_db"] = large[f"rej_{name}_db"]
        result[f"ac_rej_{name}_db"] = small[f"rej_{name}_db"]
        result[f"agree_{name}_db"] = abs(large[f"rej_{name}_db"] - small[f"rej_{name}_db"])
    return result


def command_startup(arguments):
    path = run_dir(arguments.file)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = next((line.split() for line in handle if line.strip() and not line.startswith("#")), [])
    probes = [name for name in header if name != "time"]
    if len(probes) != arguments.probes:
        raise MeasureError(f"{path}: {len(probes)} tail probes, the deck saves {arguments.probes}")
    table = load_table(path, ["time"] + probes)
    return settle(table["time"], {name: table[name] for name in probes}, arguments.ramp_end)


def command_mean(arguments):
    """Window means of named columns, scaled."""
    pairs = [item.split("=", 1) for item in arguments.figure]
    table = load_table(run_dir(arguments.file), ["time"] + sorted({column for _, column in pairs}))
    start, stop = parse_window(arguments.window)
    return {name: window_mean(table["time"], table[column], start, stop) * arguments.scale
            for name, column in pairs}


def command_error(arguments):
    """Percentage errors, each a window mean of one column against another.

    Each check is NAME:MEASURED:REFERENCE:START:STOP.
    """
    checks = []
    for item in arguments.check:
        fields = item.split(":")
        if len(fields) != 5:
            raise MeasureError(f"check {item} is not NAME:MEASURED:REFERENCE:START:STOP")
        checks.append((fields[0], fields[1], fields[2], parse_window(f"{fields[3]}:{fields[4]}")))
    columns = sorted({column for check in checks for column in check[1:3]})
    table = load_table(run_dir(arguments.file), ["time"] + columns)
    result = {}
    for name, measured_column, reference_column, (start, stop) in checks:
        measured = window_mean(table["time"], table[measured_column], start, stop)
        reference = window_mean(table["time"], table[reference_column], start, stop)
        if reference == 0:
            raise MeasureError(f"{name}: reference is zero")
        result[name] = abs(measured / reference - 1.0) * 100.0
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    irr = commands.add_parser("irr", help="image rejection and gain from an AC table")
    irr.add_argument("file")
    irr.set_defaults(run=command_irr)

    func = commands.add_parser("func", help="image rejection of tone pairs from a transient")
    func.add_argument("file")
    func.add_argument("--tones", required=True)
    func.add_argument("--window", required=True)
    func.set_defaults(run=command_func)

    rip = commands.add_parser("ripple", help="supply ripple rejection from the AC sweeps")
    rip.add_argument("ac")
    rip.add_argument("--frequencies", required=True, help="ripple frequencies, each a point of the sweep")
    rip.set_defaults(run=command_ripple)

    rip_tran = commands.add_parser("ripple_tran", help="ripple rejection of transients against AC")
    rip_tran.add_argument("ac")
    rip_tran.add_argument("--tran", action="append", required=True, help="FREQUENCY=FILE, one ripple tone a run")
    rip_tran.add_argument("--amplitude", type=float, required=True)
    rip_tran.add_argument("--window", required=True)
    rip_tran.set_defaults(run=command_ripple_tran)

    start = commands.add_parser("startup", help="settling of the tail currents after a ramp")
    start.add_argument("file")
    start.add_argument("--ramp-end", type=float, required=True)
    start.add_argument("--probes", type=int, required=True)
    start.set_defaults(run=command_startup)

    mean = commands.add_parser("mean", help="window means of columns")
    mean.add_argument("file")
    mean.add_argument("--window", required=True)
    mean.add_argument("--scale", type=float, default=1.0)
    mean.add_argument("--figure", action="append", required=True, help="NAME=COLUMN")
    mean.set_defaults(run=command_mean)

    error = commands.add_parser("error", help="percentage errors of columns against others")
    error.add_argument("file")
    error.add_argument("--check", action="append", required=True, help="NAME:MEASURED:REFERENCE:START:STOP")
    error.set_defaults(run=command_error)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except (MeasureError, ValueError, OSError) as problem:
        print(f"measure: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
