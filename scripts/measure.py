#!/usr/bin/env python3
"""Measurements of the pawphase benches: image rejection, gain, ripple rejection, start-up, currents, noise."""

import argparse
import fnmatch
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
    name = f"{at / 1e6:g}".replace(".", "p")
    return {
        "irr_min_db": float(rejection[inside].min()),
        f"irr{name}_db": float(rejection[index]),
        f"gain{name}_db": db(gain_desired[index]),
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


# mode change: start-up in narrow mode, then the pin toggled to wide and back

def tone_rejection(time, vin, vout, desired, image, start, length):
    """Rejection at each image tone, in dB, from one window of a run that carries both sequences.

    The desired gain at an image frequency is interpolated, in dB and linear in
    frequency, between the nearest desired tones on either side.
    """
    # a hair longer, so that rounding never leaves the window short of whole periods
    stop = start + length * (1 + 1e-12)
    gain = {}
    for frequency in list(desired) + list(image):
        drive = abs(tone(time, vin, frequency, start, stop))
        if drive <= 0:
            raise MeasureError(f"no input tone at {frequency:g} Hz")
        gain[frequency] = abs(tone(time, vout, frequency, start, stop)) / drive
    result = {}
    for frequency in image:
        below = [value for value in desired if value < frequency]
        above = [value for value in desired if value > frequency]
        if not below or not above:
            raise MeasureError(f"no desired tone on each side of {frequency:g} Hz")
        low, high = max(below), min(above)
        if gain[low] <= 0 or gain[high] <= 0 or gain[frequency] <= 0:
            raise MeasureError(f"no output tone near {frequency:g} Hz")
        share = (frequency - low) / (high - low)
        desired_db = (1 - share) * db(gain[low]) + share * db(gain[high])
        result[frequency] = desired_db - db(gain[frequency])
    return result


def toggles(time, level, after):
    """Times at which the mode pin crosses half its highest level, after `after`.

    Returns (time, rising) pairs, the time interpolated between samples.
    """
    late = time >= after
    threshold = 0.5 * float(np.max(level[late]))
    high = level > threshold
    edges = []
    for index in np.flatnonzero(late[1:] & late[:-1] & (high[1:] != high[:-1])):
        share = (threshold - level[index]) / (level[index + 1] - level[index])
        edges.append((float(time[index] + share * (time[index + 1] - time[index])), bool(high[index + 1])))
    return edges


def mode_change(table, probes, ramp_end, desired, image, irr_min, hold=20e-6, window=1e-6, slide=0.1e-6,
                band=0.01, final_window=5e-6, guard=10e-9):
    """Start-up in narrow mode, then a toggle to wide and one back to narrow.

    The start-up segment is judged as the start-up bench judges its run. After
    each toggle the settling time is the later of two: the last moment any
    tail is outside +-band of its settled value (the mean of the segment's
    last `final_window`), and the start of the first `window` from which every
    later window, slid by `slide`, holds `irr_min` at every image tone. A
    rejection that never settles reads the whole segment. Each segment ends
    `guard` before the next edge of the pin, which disturbs the tails while it
    moves. The smallest tail counts every time point from that guard on.
    """
    time = table["time"]
    edges = toggles(time, table["narrow"], ramp_end)
    if [rising for _, rising in edges] != [False, True]:
        raise MeasureError(f"the mode pin makes {len(edges)} toggles after the ramp, not narrow to wide and back")
    starts = [ramp_end, edges[0][0], edges[1][0]]
    ends = [edges[0][0] - guard, edges[1][0] - guard, float(time[-1])]
    for begin, end in zip(starts, ends):
        if end - begin < hold - 2 * guard:
            raise MeasureError(f"segment {begin:g}..{end:g} s is shorter than {hold:g} s")

    # The tails keep the run's own time points, so a spike at a pin edge is seen. The tones
    # are read on an even grid near the run's usual step.
    step = window / max(1, round(window / float(np.median(np.diff(time)))))
    grid = step * np.arange(int(np.floor(time[-1] / step * (1 + 1e-12))) + 1)
    vin = np.interp(grid, time, table["vin"])
    vout = np.interp(grid, time, table["vout"])

    def tails(begin, end, after):
        inside = (time >= begin) & (time <= end)
        return settle(time[inside], {name: table[name][inside] for name in probes}, after, band, final_window,
                      min_after=0.0)

    startup = tails(0.0, ends[0], ramp_end)
    result = {"startup_settle_us": startup["settle_us"], "startup_tail_min_ua": startup["tail_min_ua"]}

    # settled rejection at the end of each segment
    names = ["startup", "wide", "narrow"]
    for name, end in zip(names, ends):
        rejection = tone_rejection(grid, vin, vout, desired, image, end - window, window)
        for frequency, value in rejection.items():
            result[f"{name}_irr{frequency / 1e6:g}_db".replace(".", "p")] = value

    # after each toggle
    lowest = None
    for name, begin, end in zip(names[1:], starts[1:], ends[1:]):
        settled = tails(begin, end, begin)
        windows = begin + slide * np.arange(int(np.floor((end - window - begin) / slide * (1 + 1e-9))) + 1)
        worst = np.array([min(tone_rejection(grid, vin, vout, desired, image, start, window).values())
                          for start in windows])
        lowest = float(worst.min()) if lowest is None else min(lowest, float(worst.min()))
        failing = np.flatnonzero(worst < irr_min)
        if len(failing) == 0:
            rejection_settle = 0.0
        elif failing[-1] == len(windows) - 1:
            rejection_settle = end - begin
        else:
            rejection_settle = float(windows[failing[-1] + 1]) - begin
        result[f"settle_{name}_us"] = max(settled["settle_us"], rejection_settle * 1e6)
    result["settle_us"] = max(result["settle_wide_us"], result["settle_narrow_us"])
    result["toggle_irr_min_db"] = lowest

    after = time >= ends[0]
    result["tail_min_ua"] = min(float(np.min(np.abs(table[name][after]))) for name in probes) * 1e6

    # The two narrow segments must end on the same tails, which also shows that the
    # start-up segment had stopped drifting.
    first = (time >= ends[0] - final_window) & (time <= ends[0])
    last = time >= ends[2] - final_window
    result["narrow_return_pct"] = max(
        abs(np.mean(np.abs(table[name][last])) / max(np.mean(np.abs(table[name][first])), 1e-12) - 1.0)
        for name in probes) * 100.0
    return result


# noise

BOLTZMANN = 1.380649e-23


def load_raw(path):
    """Read an ASCII rawfile of one real plot, as ngspice's write command makes it.

    Returns the variable names in order and an array of points by variables.
    Names may hold spaces (a model's generator names do) and may repeat.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variables")
    if line.strip() != "Variables:":
        raise MeasureError(f"{path}: values before the variables")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags '{header.get('Flags')}', not real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    names = []
    for index, line in enumerate(lines[number + 1:number + 1 + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[1].strip() != str(index):
            raise MeasureError(f"{path}: variable line '{line}' cannot be read")
        names.append(fields[2])
    rest = lines[number + 1 + count:]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise MeasureError(f"{path}: {len(names)} variables read, header says {count}")
    tokens = " ".join(rest[1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, header says {points} points of {count}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: points out of order")
    return names, table[:, 1:]


def device_noise(names, data):
    """Each device's output noise density from a noise plot written with one summary a point.

    ngspice gives every device a total (V/sqrt(Hz)) and each of its generators under the
    total's name and a suffix. A name that extends another by _suffix is a generator. The
    devices' powers must add up to the plot's own total, which fails on a negative
    generator (it reads as a missing or NaN density) and on a name taken for the wrong kind.
    Returns frequency, total density and a dict of device path to density.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError("the plot has no frequency or no onoise_spectrum")
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    devices = {}
    for name in vectors:
        if any(name[:cut] in known for cut in range(len(name)) if name[cut] == "_" and cut > len("onoise")):
            continue
        path = name[len("onoise_"):]
        # a device's letter comes first when it sits in a subcircuit: n.xcore.xs1.x4.nsg13_lv_nmos
        if "." in path:
            path = path.split(".", 1)[1]
        if path in devices:
            raise MeasureError(f"device {path} appears twice")
        devices[path] = data[:, names.index(name)]
    if not devices:
        raise MeasureError("the plot has no device contributions; run noise with a summary every point")
    frequency = data[:, 0]
    total = data[:, names.index("onoise_spectrum")]
    stacked = np.array(list(devices.values()))
    if not np.all(np.isfinite(stacked)) or not np.all(np.isfinite(total)):
        raise MeasureError("a noise density is not finite, so a generator is negative")
    if np.any(stacked < 0) or np.any(total <= 0):
        raise MeasureError("a noise density is negative or the total is not positive")
    ratio = np.sum(stacked ** 2, axis=0) / total ** 2
    if np.max(np.abs(ratio - 1.0)) > 1e-6:
        worst = int(np.argmax(np.abs(ratio - 1.0)))
        raise MeasureError(f"device powers add up to {ratio[worst]:.6g} of the total at {frequency[worst]:g} Hz")
    return frequency, total, devices


def integrate(frequency, density_squared):
    return float(np.sum(0.5 * (density_squared[1:] + density_squared[:-1]) * np.diff(frequency)))


def point(frequency, at):
    index = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
    if len(index) != 1:
        raise MeasureError(f"the sweep has no point at {at:g} Hz")
    return int(index[0])


def noise_figures(frequency, gain, total, devices, groups, parts, at, band, source="source"):
    """Input-referred noise and each block's share of the output noise.

    `groups` is a list of (name, globs) that must place every device in exactly one group,
    `parts` a list of (name, globs) of devices picked out beside them. The group `source`
    holds the bench's source resistors: their noise is taken out of the filter's figures
    (in_*) and referred to the input on its own (source_band_uv). Shares are of the output
    noise power over the band, source included.
    """
    def members(globs):
        return [path for path in devices if any(fnmatch.fnmatchcase(path, glob) for glob in globs)]

    placed = {}
    for name, globs in groups:
        found = members(globs)
        if not found:
            raise MeasureError(f"group {name} holds no device")
        for path in found:
            if path in placed:
                raise MeasureError(f"device {path} is in groups {placed[path]} and {name}")
            placed[path] = name
    left = [path for path in devices if path not in placed]
    if left:
        raise MeasureError(f"{len(left)} devices in no group, such as {left[0]}")
    if source not in dict(groups):
        raise MeasureError(f"no group {source}")
    if np.any(gain <= 0):
        raise MeasureError("a gain magnitude is zero or negative")

    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if frequency[inside].size < 2 or not np.isclose(frequency[inside].min(), band[0], rtol=1e-6) or \
            not np.isclose(frequency[inside].max(), band[1], rtol=1e-6):
        raise MeasureError("the sweep does not reach both band edges")
    band_frequency = frequency[inside]

    def power(paths):
        return np.sum([devices[path] ** 2 for path in paths], axis=0)

    source_power = power([path for path, name in placed.items() if name == source])
    filter_power = total ** 2 - source_power
    if np.any(filter_power <= 0):
        raise MeasureError("the source resistors make all of the output noise")

    result = {}
    for frequency_at in at:
        index = point(frequency, frequency_at)
        label = f"{frequency_at / 1e6:g}".replace(".", "p")
        result[f"in_{label}mhz_nv"] = math.sqrt(filter_power[index]) / gain[index] * 1e9
    result["in_band_uv"] = math.sqrt(integrate(band_frequency, (filter_power / gain ** 2)[inside])) * 1e6
    result["source_band_uv"] = math.sqrt(integrate(band_frequency, (source_power / gain ** 2)[inside])) * 1e6
    whole = integrate(band_frequency, (total ** 2)[inside])
    for name, _ in groups:
        share = power([path for path, group in placed.items() if group == name])
        result[f"share_{name}_pct"] = integrate(band_frequency, share[inside]) / whole * 100.0
    for name, globs in parts:
        found = members(globs)
        if not found:
            raise MeasureError(f"part {name} holds no device")
        result[f"share_{name}_pct"] = integrate(band_frequency, power(found)[inside]) / whole * 100.0
    return result


def nyquist(table, parts, at):
    """Each part's noise power over 4kT times the real part of its node's impedance.

    The table holds frequency, the absolute temperature tk and for each part z_PART (the
    real part of the impedance, Ohm) and n_PART (the noise density, V/sqrt(Hz)). A part
    in thermal equilibrium that follows the kit's thermal noise reads 1.
    """
    frequency = table["frequency"]
    index = point(frequency, at)
    result = {}
    every = []
    for part in parts:
        impedance = table[f"z_{part}"]
        if np.any(impedance <= 0):
            raise MeasureError(f"{part}: the real part of the impedance is not positive")
        ratio = table[f"n_{part}"] ** 2 / (4.0 * BOLTZMANN * table["tk"] * impedance)
        result[f"{part}_ratio"] = float(ratio[index])
        every.append(ratio)
    result["ratio_min"] = float(np.min(every))
    result["ratio_max"] = float(np.max(every))
    return result

# compression of one tone swept in level

def level_windows(start, hold, window, levels):
    """The measuring window of each level of a sweep: the last `window` of each `hold`, the first hold from `start`."""
    if not 0 < window <= hold:
        raise MeasureError(f"a level's window of {window:g} s does not fit its hold of {hold:g} s")
    return [(start + (level + 1) * hold - window, start + (level + 1) * hold) for level in range(levels)]


def level_gains(time, vin, vout, frequency, windows):
    """Input amplitude and gain of one tone in each window, by correlation over whole periods."""
    amplitudes, gains = [], []
    for start, stop in windows:
        # a hair longer, so that rounding never leaves the window short of whole periods
        stop = start + (stop - start) * (1 + 1e-12)
        drive = abs(tone(time, vin, frequency, start, stop))
        if drive <= 0:
            raise MeasureError(f"no input tone at {frequency:g} Hz in {start:g}..{stop:g} s")
        amplitudes.append(drive)
        gains.append(abs(tone(time, vout, frequency, start, stop)) / drive)
    return np.array(amplitudes), np.array(gains)


def compression_point(amplitudes, gains, small_signal_gain, drop_db=1.0):
    """Input amplitude at which the gain falls `drop_db` under its small-signal value.

    The levels must rise. Between the last level above the drop and the first at or below it,
    the compression is taken as a power of the amplitude (a straight line of log compression
    against log amplitude), which a cubic follows to 0.01 dB over 2 dB steps. Where the level
    above the drop is not compressed at all, the compression in dB is interpolated linearly
    against the amplitude in dB.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(gains):
        raise MeasureError("a compression sweep needs at least two levels, each with a gain")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains)) and math.isfinite(small_signal_gain)):
        raise MeasureError("a compression sweep has non-finite levels or gains")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise MeasureError("the levels of a compression sweep do not rise")
    if small_signal_gain <= 0 or np.any(gains <= 0):
        raise MeasureError("a gain of a compression sweep is zero")
    compression = 20 * np.log10(gains / small_signal_gain)
    below = np.flatnonzero(compression <= -drop_db)
    if len(below) == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB within the sweep ({compression[-1]:+.3f} dB at "
                           f"{amplitudes[-1]:g} V)")
    index = below[0]
    if index == 0:
        raise MeasureError(f"the sweep starts {compression[0]:+.3f} dB off the small-signal gain, past the "
                           f"{drop_db:g} dB point")
    level = 20 * np.log10(amplitudes[index - 1:index + 1])
    low, high = compression[index - 1:index + 1]
    if low < 0:
        share = (math.log10(drop_db) - math.log10(-low)) / (math.log10(-high) - math.log10(-low))
    else:
        share = (-drop_db - low) / (high - low)
    return {
        "p1db_vpk": 10 ** ((level[0] + share * (level[1] - level[0])) / 20),
        "compression_db": compression,
    }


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
    return irr_ac(table["frequency"], table["gain_des"], table["gain_img"],
                  band=parse_window(arguments.band), at=arguments.at)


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
    result = {}
    for item in arguments.tran:
        frequency, _, path = item.partition("=")
        frequency = float(frequency)
        table = load_table(run_dir(path), ["time", "vdd", "vout"])
        if arguments.last:
            stop = float(table["time"][-1])
            start = stop - arguments.last
        else:
            start, stop = parse_window(arguments.window)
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


def command_mode(arguments):
    """Narrow start-up and both mode changes from one run; probes are the columns named @..."""
    path = run_dir(arguments.file)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = next((line.split() for line in handle if line.strip() and not line.startswith("#")), [])
    probes = [name for name in header if name.startswith("@")]
    if len(probes) != arguments.probes:
        raise MeasureError(f"{path}: {len(probes)} tail probes, the deck saves {arguments.probes}")
    table = load_table(path, ["time", "narrow", "vin", "vout"] + probes)
    return mode_change(table, probes, arguments.ramp_end, parse_list(arguments.desired), parse_list(arguments.image),
                       arguments.irr_min, hold=arguments.hold)


def parse_groups(items, what):
    """NAME=GLOB[,GLOB...] items, in order; names must differ."""
    groups = []
    for item in items or []:
        name, equals, globs = item.partition("=")
        if not equals or not name or not globs:
            raise MeasureError(f"{what} {item} is not NAME=GLOB[,GLOB]")
        if name in [group for group, _ in groups]:
            raise MeasureError(f"{what} {name} is given twice")
        groups.append((name, [glob.lower() for glob in globs.split(",") if glob]))
    return groups


def command_noise(arguments):
    names, data = load_raw(run_dir(arguments.raw))
    frequency, total, devices = device_noise(names, data)
    sweep = load_table(run_dir(arguments.gain), ["frequency", "gain_des"])
    if len(sweep["frequency"]) != len(frequency) or not np.allclose(sweep["frequency"], frequency, rtol=1e-9):
        raise MeasureError("the gain and the noise are not on the same frequencies")
    groups = parse_groups(arguments.group, "group")
    parts = parse_groups(arguments.part, "part")
    if set(dict(groups)) & set(dict(parts)):
        raise MeasureError("a part has the name of a group")
    return noise_figures(frequency, sweep["gain_des"], total, devices, groups, parts,
                         parse_list(arguments.at), parse_window(arguments.band), source=arguments.source)


def command_nyquist(arguments):
    parts = [part for part in arguments.parts.split(",") if part]
    if not parts:
        raise MeasureError("no parts")
    columns = ["frequency", "tk"] + [f"{kind}_{part}" for part in parts for kind in ("z", "n")]
    return nyquist(load_table(run_dir(arguments.file), columns), parts, arguments.at)

def command_compression(arguments):
    """The 1 dB compression point of one tone from a run whose level steps up after a reference."""
    table = load_table(run_dir(arguments.file), ["time", "vin", "vout"])
    reference = parse_window(arguments.reference)
    start, hold, levels = arguments.levels.split(":")
    windows = level_windows(float(start), float(hold), arguments.window, int(levels))
    _, (small_signal,) = level_gains(table["time"], table["vin"], table["vout"], arguments.tone, [reference])
    amplitudes, gains = level_gains(table["time"], table["vin"], table["vout"], arguments.tone, windows)
    point = compression_point(amplitudes, gains, small_signal)
    result = {"p1db_vpk": point["p1db_vpk"], "gain_db": db(small_signal)}
    for number, (amplitude, compression) in enumerate(zip(amplitudes, point["compression_db"]), 1):
        result[f"level{number}_vpk"] = amplitude
        result[f"level{number}_compression_db"] = compression
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    irr = commands.add_parser("irr", help="image rejection and gain from an AC table")
    irr.add_argument("file")
    irr.add_argument("--band", default="6e6:26e6", help="START:STOP of the band, in Hz")
    irr.add_argument("--at", type=float, default=16e6, help="frequency of the point figures, in Hz")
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
    span = rip_tran.add_mutually_exclusive_group(required=True)
    span.add_argument("--window", help="START:STOP, in s")
    span.add_argument("--last", type=float, help="length of the window that ends each run, in s")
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

    mode = commands.add_parser("mode", help="narrow start-up, and tails and rejection after each mode change")
    mode.add_argument("file")
    mode.add_argument("--ramp-end", type=float, required=True)
    mode.add_argument("--probes", type=int, required=True)
    mode.add_argument("--desired", required=True, help="desired-sequence tones, in Hz")
    mode.add_argument("--image", required=True, help="image-sequence tones, each between two desired tones, in Hz")
    mode.add_argument("--irr-min", type=float, required=True, help="rejection every settled window holds, in dB")
    mode.add_argument("--hold", type=float, default=20e-6, help="shortest segment, in s")
    mode.set_defaults(run=command_mode)

    noise = commands.add_parser("noise", help="input-referred noise and each block's share, from .noise")
    noise.add_argument("raw", help="ASCII rawfile of the noise plot, one summary a point")
    noise.add_argument("gain", help="table of the desired gain on the same frequencies")
    noise.add_argument("--band", required=True, help="START:STOP of the band, in Hz")
    noise.add_argument("--at", required=True, help="frequencies of the density figures, in Hz")
    noise.add_argument("--group", action="append", required=True,
                       help="NAME=GLOB[,GLOB], device paths of one block; every device in exactly one")
    noise.add_argument("--part", action="append", help="NAME=GLOB[,GLOB], devices picked out beside the groups")
    noise.add_argument("--source", default="source", help="the group of the bench's source resistors")
    noise.set_defaults(run=command_noise)

    check = commands.add_parser("nyquist", help="noise of single parts over 4kT Re(Z)")
    check.add_argument("file")
    check.add_argument("--parts", required=True, help="names of the parts, each with z_ and n_ columns")
    check.add_argument("--at", type=float, required=True, help="frequency of the named figures, in Hz")
    check.set_defaults(run=command_nyquist)

    compression = commands.add_parser("compression", help="1 dB compression point of one tone swept in level")
    compression.add_argument("file")
    compression.add_argument("--tone", type=float, required=True, help="in Hz")
    compression.add_argument("--reference", required=True, help="START:STOP of the small-signal window, in s")
    compression.add_argument("--levels", required=True, help="START:HOLD:COUNT of the levels after it, in s")
    compression.add_argument("--window", type=float, required=True, help="the end of each hold that is read, in s")
    compression.set_defaults(run=command_compression)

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
