#!/usr/bin/env python3
"""Runs the chain's AC benches of both modes and each block's shortest bench over the grid of crossings, and writes doc/crossings.rst."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.rst"
RUN_FACTS = os.path.join(OUT, "run.json")
SOURCES = ["cells", "benches", "signoff", "crossings", "layout"]
FIGURES_CSV = os.path.join(OUT, "figures.csv")
JOBS = 8

# the grid: devices and passives, temperature, supply
DEVICES = [("tt", None), ("ss", "bcs"), ("ss", "wcs"), ("ff", "bcs"), ("ff", "wcs"),
           ("sf", "bcs"), ("sf", "wcs"), ("fs", "bcs"), ("fs", "wcs")]
TEMPERATURES = [(-20, "n20c"), (27, "27c"), (85, "85c")]
SUPPLIES = [(1.14, "1v14"), (1.2, "1v2"), (1.26, "1v26")]


def grid():
    """Every point of the grid in order, by name, with its process, passives, temperature and supply."""
    points = {}
    for process, passives in DEVICES:
        for temp, temp_name in TEMPERATURES:
            for vdd, vdd_name in SUPPLIES:
                name = f"{process}_{passives or 'typ'}_{temp_name}_{vdd_name}"
                points[name] = {"process": process, "passives": passives, "temp": temp, "vdd": vdd}
    return points


POINTS = grid()


def bounds_headroom(point):
    """Every point at the low supply, and slow-cold and fast-hot at the high supply."""
    return (point["vdd"] == SUPPLIES[0][0]
            or (point["process"] == "ss" and point["temp"] == TEMPERATURES[0][0] and point["vdd"] == SUPPLIES[-1][0])
            or (point["process"] == "ff" and point["temp"] == TEMPERATURES[-1][0] and point["vdd"] == SUPPLIES[-1][0]))


HEADROOM_POINTS = [name for name, point in POINTS.items() if bounds_headroom(point)]

# A bench with narrow-mode rows runs once in each mode, so every bench is held to wide mode
# with --at narrow=0, except these, which set narrow in their own deck where --at would
# override it.
MODE_IN_DECK = {"irr_narrow"}

# bench, blocks it stands for, its points
BENCHES = [
    ("irr", "the whole chain, small signal", list(POINTS)),
    ("irr_narrow", "the whole chain in narrow mode, small signal", list(POINTS)),
    ("stage", "the four stages and the test replica", list(POINTS)),
    ("pps_sum_tb", "pps_sum, pps_load", list(POINTS)),
    ("pps_bias_tb", "pps_bias", HEADROOM_POINTS),
    ("pps_testmux_tb", "pps_testmux", HEADROOM_POINTS),
]

# figures read at every point: bench, figure, column heading
GRID_FIGURES = [
    ("irr", "gain16_db", "Gain"),
    ("irr", "irr_min_db", "IRR"),
    ("irr_narrow", "gain8_db", "Gain N"),
    ("irr_narrow", "irr_min_db", "IRR N"),
    ("stage", "s1_gain_1mhz_db", "A1"),
    ("stage", "s2_gain_1mhz_db", "A2"),
    ("stage", "s3_gain_1mhz_db", "A3"),
    ("stage", "s4_gain_1mhz_db", "A4"),
    ("pps_sum_tb", "path_i_16m", "Sum I"),
    ("pps_sum_tb", "path_q_16m", "Sum Q"),
]

# each held within this many dB of its own mean over the grid
SPREADS = [
    ("stage", "s1_gain_1mhz_db", 0.3),
    ("stage", "s2_gain_1mhz_db", 0.3),
    ("stage", "s3_gain_1mhz_db", 0.3),
    ("stage", "s4_gain_1mhz_db", 0.3),
    ("pps_sum_tb", "path_i_16m", 0.4),
    ("pps_sum_tb", "path_q_16m", 0.4),
]

# bench, figure, whose window, min, max
WINDOWS = [
    ("irr", "gain16_db", "budget", 3.75, 8.25),
    ("irr", "gain16_db", "specification", 3, 9),
    ("irr", "irr_min_db", "grid floor", 42, None),
    ("irr", "irr_min_db", "specification", 36, None),
    ("irr_narrow", "gain8_db", "budget", 3.75, 8.25),
    ("irr_narrow", "gain8_db", "specification", 3, 9),
    ("irr_narrow", "irr_min_db", "grid floor", 42, None),
    ("irr_narrow", "irr_min_db", "specification", 36, None),
]

# held figures: bench, figure, min, max, judged on the magnitude
HELD = [
    ("stage", "flat_max_db", None, 0.5, False),
    ("stage", "tail_margin_min_v", 0.04, None, False),
    ("stage", "device_margin_min_v", 0.06, None, False),
    ("stage", "q16_irr_best_db", 30, None, False),
    ("pps_testmux_tb", "error_pct", None, 3, True),
    ("pps_testmux_tb", "cm_error_pct", None, 2, True),
    ("pps_testmux_tb", "vg_error_pct", None, 2, True),
    ("pps_testmux_tb", "copy_margin_v", 0.06, None, False),
    ("pps_testmux_tb", "mux_off_ua", None, 1, False),
    ("pps_bias_tb", "settle_us", None, 10, False),
    ("pps_bias_tb", "leg_min_ua", 10, None, False),
    ("pps_sum_tb", "pair_vds_minus_vdsat_min", 0.06, None, False),
]

# printed beside the held figures, judged nowhere here
SHOWN = [("stage", "mirror_margin_min_v")]

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"^\s*(Error\b.*)$")
FAILED_MEASURE = re.compile(r"^\s*(meas\s.*\sfailed!)\s*$")


# run.log reading

def parse_log(text):
    """Figures, garbled lines, ngspice errors and failed measures of one run.log.

    A figure line is "name = number", as meas and echo print it (meas may add
    "at=" or "with=" after the number). Every value printed under a name is kept.
    A line of that form whose number does not read, or is not finite, is garbled.
    """
    figures = {}
    garbled = []
    errors = []
    failed = []
    for line in text.splitlines():
        error = ERROR.match(line)
        if error:
            errors.append(error.group(1).strip())
            continue
        measure = FAILED_MEASURE.match(line)
        if measure:
            failed.append(measure.group(1).strip())
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, rest = match.group(1), match.group(2).split()
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            value = None
        if value is None or not math.isfinite(value):
            garbled.append((name, line.strip()))
            continue
        figures.setdefault(name, []).append(value)
    return figures, garbled, errors, failed


# limits

def limit_text(low, high, magnitude):
    subject = "magnitude " if magnitude else ""
    if low is not None and high is not None:
        return f"{subject}{low:g} to {high:g}"
    if low is not None:
        return f"{subject}≥ {low:g}"
    return f"{subject}≤ {high:g}"


def past_limit(value, low, high, magnitude):
    judged = abs(value) if magnitude else value
    return (low is not None and judged < low) or (high is not None and judged > high)


def margin(value, low, high, magnitude):
    """Distance inside the nearer limit, negative past it."""
    judged = abs(value) if magnitude else value
    distances = []
    if low is not None:
        distances.append(judged - low)
    if high is not None:
        distances.append(high - judged)
    return min(distances)


def voided_reason(run, voided):
    """Why a run counts as not run, or None when it ran."""
    if run is None:
        return f"did not run ({voided})" if voided else "did not run, no run.log was left"
    if voided:
        return f"run voided: {voided}"
    if run[2]:
        return f"run voided by an ngspice error: {run[2][0]}"
    return None


def judge(bench, run, voided=None, held=HELD):
    """Failures of one run: a run that did not run, a garbled or missing figure, a figure past its limit.

    run is None when no run.log was left, else the tuple from parse_log. voided is
    signoff's own reason when it voided the run. A run that did not run or was
    voided is one failure, and none of its figures is judged or used.
    """
    reason = voided_reason(run, voided)
    if reason:
        return [reason]
    figures, garbled, _, failed = run
    failures = []
    for text in failed:
        failures.append(f"measure did not fire: {text}")
    for name, line in garbled:
        failures.append(f"{name} garbled: '{line}'")
    garbled_names = {name for name, _ in garbled}
    for held_bench, name, low, high, magnitude in held:
        if held_bench != bench:
            continue
        if name not in figures:
            if name not in garbled_names:
                failures.append(f"{name} missing (held to {limit_text(low, high, magnitude)})")
            continue
        for value in figures[name]:
            if past_limit(value, low, high, magnitude):
                failures.append(f"{name} = {value:.6g}, limit {limit_text(low, high, magnitude)}")
    return failures


def missing_here(bench, runs, held=HELD, grid_figures=GRID_FIGURES):
    """Figures that a bench printed at some points and not at others, by point.

    runs maps each point to its parse_log tuple or None. Held figures and the
    figures read at every point are left out, because they are judged already.
    """
    held_names = {name for held_bench, name, *_ in held if held_bench == bench}
    held_names |= {name for grid_bench, name, _ in grid_figures if grid_bench == bench}
    printed = []
    for run in runs.values():
        if run is not None:
            printed += [name for name in run[0] if name not in printed and name not in held_names]
    return {point: [f"{name} missing (printed at other points)" for name in printed if name not in run[0]]
            for point, run in runs.items() if run is not None}


# figures at every point

def read_value(run, name, voided=None):
    """One figure of one run, as (value, None), or (None, why it is not read).

    Every value printed under the name must agree to six significant digits.
    """
    if voided_reason(run, voided):
        return None, "no run" if run is None else "void"
    figures, garbled, _, _ = run
    if any(garbled_name == name for garbled_name, _ in garbled):
        return None, "garbled"
    if name not in figures:
        return None, "missing"
    values = figures[name]
    if any(not math.isclose(value, values[0], rel_tol=1e-5, abs_tol=1e-9) for value in values):
        return None, "differs"
    return values[0], None


# judge lists garbled lines and runs that did not run
NOT_READ = {
    "missing": "missing",
    "differs": "printed with values that differ",
}


def extremes(values):
    """Lowest and highest of {point: value}, each as (point, value); the first in order wins a tie."""
    low = high = None
    for point, value in values.items():
        if low is None or value < low[1]:
            low = (point, value)
        if high is None or value > high[1]:
            high = (point, value)
    return low, high


def spread(values, half_width):
    """Mean of {point: value}, the points further than half_width from it, and the furthest.

    Returns (mean, [(point, value, deviation)], (point, value, deviation)), or None
    when no value was read.
    """
    if not values:
        return None
    mean = sum(values.values()) / len(values)
    outside = []
    furthest = None
    for point, value in values.items():
        deviation = value - mean
        if abs(deviation) > half_width:
            outside.append((point, value, deviation))
        if furthest is None or abs(deviation) > abs(furthest[2]):
            furthest = (point, value, deviation)
    return mean, outside, furthest


def window_failures(name, value, windows):
    """One failure text naming every window that value misses, or None."""
    missed = [f"the {whose}'s {limit_text(low, high, False)} dB"
              for whose, low, high in windows if past_limit(value, low, high, False)]
    if not missed:
        return None
    return f"{name} = {value:.4g} dB, outside " + " and ".join(missed)


def judge_grid(values, points, spreads=SPREADS, windows=WINDOWS):
    """Failures of the figures read at every point.

    values maps (bench, figure) to {point: value or a reason it is not read}.
    Returns the failures as (point or None for the whole grid, bench, text) and
    the spreads by (bench, figure).
    """
    failures = []
    results = {}
    for (bench, name), by_point in values.items():
        for point in points:
            reason = by_point.get(point, "no run")
            if isinstance(reason, str) and reason in NOT_READ:
                failures.append((point, bench, f"{name} {NOT_READ[reason]}"))
    for bench, name, half_width in spreads:
        read = {point: value for point, value in values[(bench, name)].items() if not isinstance(value, str)}
        result = spread(read, half_width)
        results[(bench, name)] = result
        if result is None:
            failures.append((None, bench, f"{name} read at no point, so its spread is not judged"))
            continue
        mean = result[0]
        for point, value, deviation in result[1]:
            side = "above" if deviation > 0 else "below"
            failures.append((point, bench, f"{name} = {value:.4g} dB, {abs(deviation):.3f} dB {side} "
                                           f"its grid mean of {mean:.4g} dB (budget ±{half_width:g} dB)"))
    by_figure = {}
    for bench, name, whose, low, high in windows:
        by_figure.setdefault((bench, name), []).append((whose, low, high))
    for (bench, name), limits in by_figure.items():
        for point, value in values[(bench, name)].items():
            if isinstance(value, str):
                continue
            text = window_failures(name, value, limits)
            if text:
                failures.append((point, bench, text))
    return failures, results


# runs

def out_folder(bench, point):
    return os.path.join(OUT, f"{bench}_{point}")


def command(signoff, bench, point):
    mode = [] if bench in MODE_IN_DECK else ["--at", "narrow=0"]
    return ([signoff, "sim", CONFIG, bench, "--corner", point, "--at", f"vdd={POINTS[point]['vdd']:g}"] + mode
            + ["--samples", "0", "-j", "1", "--out", out_folder(bench, point)])


def simulate(signoff, bench, point):
    folder = out_folder(bench, point)
    line = command(signoff, bench, point)

    # A stale run.log would read as this run's result.
    shutil.rmtree(os.path.join(ROOT, folder), ignore_errors=True)
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        log.write(" ".join(line) + "\n")
        log.flush()
        subprocess.run(line, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)


def run_folders(bench, point):
    """The run folders that signoff left for this bench at this point."""
    parent = os.path.join(ROOT, out_folder(bench, point), "spec", bench)
    if not os.path.isdir(parent):
        return []
    return sorted(os.path.join(parent, name) for name in os.listdir(parent)
                  if (name == point or name.startswith(point + "_"))
                  and os.path.isfile(os.path.join(parent, name, "run.log")))


def read_run(bench, point):
    """The run's figures: its run.log, and the post.log of a bench with a post script.

    Returns (parse_log tuple or None, a reason when the folder is not one run).
    """
    folders = run_folders(bench, point)
    if not folders:
        return None, None
    if len(folders) > 1:
        return None, f"signoff left {len(folders)} runs for one point"
    with open(os.path.join(folders[0], "run.log"), errors="replace") as handle:
        text = handle.read()
    post = os.path.join(folders[0], "post.log")
    if os.path.isfile(post):
        with open(post, errors="replace") as handle:
            text += "\n" + handle.read()
    return parse_log(text), None


NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in ")
FIGURES_LINE = re.compile(r"^\w+=[^,\s]+(?:, \w+=[^,\s]+)*(?: and \d+ more)?$")


def parse_signoff(text, bench, point):
    """signoff's output for one run: the netlists it simulated, and its reason if it voided the run.

    signoff prints one line for the run, "BENCH POINT[ vdd=V]: ...", which lists the
    figures when the run gave any and says why not otherwise.
    """
    run_line = re.compile(rf"^{re.escape(bench)} {re.escape(point)}(?: \w+=\S+)*: (.*?)(?:; see \S+)?$")
    netlists = reason = None
    found = False
    for line in text.splitlines():
        line = line.strip()
        match = NETLISTS.match(line)
        if match:
            netlists = match.group(1)
        match = run_line.match(line)
        if match:
            found = True
            if reason is None and not FIGURES_LINE.match(match.group(1)):
                reason = match.group(1)
    if not found:
        reason = "signoff printed no line for the run, so it did not finish"
    return netlists, reason


def signoff_said(bench, point):
    path = os.path.join(ROOT, out_folder(bench, point) + ".log")
    if not os.path.isfile(path):
        return None, "signoff left no log"
    with open(path, errors="replace") as handle:
        return parse_signoff(handle.read(), bench, point)


# configuration

def corner_settings(path):
    """Every [[corner]] of a configuration and the files it includes, by name."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    corners = {}
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        corners.update(corner_settings(included))
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def grid_mismatches(corners, points=POINTS):
    """Points that the configuration lacks or sets otherwise than their names say."""
    problems = []
    for name, point in points.items():
        corner = corners.get(name)
        if corner is None:
            problems.append(f"{name} is not a corner")
            continue
        passives = {corner.get(key) for key in ("res", "cap", "hbt")}
        wanted = {point["passives"]}
        if (corner.get("process") != point["process"] or corner.get("temp") != point["temp"]
                or corner.get("vdd") != point["vdd"] or passives != wanted):
            problems.append(f"{name} is set otherwise: {corner}")
    return problems


# record

def number(value):
    return f"{value:.4g}"


def table(headers, rows):
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def cell(value):
    return value if isinstance(value, str) else number(value)


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def held_worst(runs, voided, bench, points, name, low, high, magnitude):
    """The held figure's worst value over the points, as (point, value), and how many points read it."""
    worst = None
    count = 0
    for point in points:
        value, _ = read_value(runs.get((bench, point)), name, voided.get((bench, point)))
        if value is None:
            continue
        count += 1
        if worst is None or margin(value, low, high, magnitude) < margin(worst[1], low, high, magnitude):
            worst = (point, value)
    return worst, count


def intro(wall, notes):
    pattern = (f"signoff sim {CONFIG} BENCH --corner POINT --at vdd=SUPPLY --at narrow=0 --samples 0 -j 1 "
               f"--out {OUT}/BENCH_POINT")
    lines = [
        "The grid of crossings holds tt devices with typical passives, and ss, ff, sf and fs devices",
        "each with bcs and with wcs passives (res, cap and hbt all bcs or all wcs), each at -20, 27",
        f"and 85 C and at 1.14, 1.2 and 1.26 V, {len(POINTS)} points in all. A point's name gives its devices,",
        "passives, temperature and supply, so ss_bcs_85c_1v14 is ss devices with bcs passives at 85 C",
        "and 1.14 V, and n20c stands for -20 C. The points are the corners of crossings/crossings.toml,",
        "which includes signoff/pawphase.toml.",
        "",
        "The irr bench of the whole chain, the same bench in narrow mode (irr_narrow), the stage",
        "bench and the sum's block bench run at every point. The bias and test-mux block benches",
        "run at the points that bound their headroom, which are every point at 1.14 V and the",
        "slow-cold (ss, -20 C) and fast-hot (ff, 85 C) points at 1.26 V with both passives,",
        f"{len(HEADROOM_POINTS)} points. Every run is::",
        "",
        f"    {pattern}",
        "",
        "where SUPPLY is the point's own supply. It is given again so that the stage bench does not",
        "sweep the three supplies of its headroom rows at each point, and the mismatch rows are left",
        "out. The mode is given too, so that the stage bench's narrow-mode rows do not add a second",
        f"run at each point. {', '.join(sorted(MODE_IN_DECK))} sets narrow mode in its own deck and runs",
        "without --at narrow=0, which would override it. The runs are made outside CI by",
        "``make crossings``, several at once, each ngspice run on one thread.",
        "",
    ]
    if wall:
        lines += [f"This record comes from {wall['runs']} runs, {wall['jobs']} at a time, "
                  f"in {duration(wall['seconds'])} of wall time.",
                  f"They were made at commit {wall.get('commit') or 'unknown'}"
                  + (f" with uncommitted changes to {', '.join(wall['changed'])}." if wall.get("changed")
                     else " with no uncommitted change to the sources."),
                  ]
        if wall.get("moved"):
            lines.append("The sources changed while the runs were made, so the points may not all see one design.")
        lines.append("")
    else:
        lines += ["The wall time of the runs behind this record was not kept.", ""]
    lines += [
        "A run that did not run or that ngspice or signoff voided counts as one failure, and none",
        "of its figures is used. A figure that is missing, garbled or printed with values that",
        "differ is a failure too, as is a measure that did not fire and a figure past its limit.",
        "Every failure is listed at the end. Every figure that the runs printed is also written to",
        f"{FIGURES_CSV}, beside the runs themselves, neither of which is committed.",
        "",
        "The netlists of each bench are given below as signoff names them in its first run that",
        "left the line.",
        "",
    ]
    rows = [[bench, blocks, str(len(points)), notes.get(bench) or "not given"] for bench, blocks, points in BENCHES]
    lines += table(["Bench", "Blocks", "Points", "Netlists"], rows)
    lines.append("")
    return lines


def record(runs, voided, failures, spreads, values, notes, wall=None, held=HELD):
    """The record's text.

    runs and voided are by (bench, point), failures a list of (point or None, bench, text),
    spreads from judge_grid, values by (bench, figure) and then point.
    """
    lines = [
        ".. This file is generated by scripts/crossings.py (make crossings). Do not edit it.",
        "",
    ]
    lines += heading("Crossings", "=")
    lines += intro(wall, notes)

    # every point
    lines += heading("Gain and image rejection at every point", "-")
    lines += [
        "Gain is the chain's desired gain at 16 MHz (irr bench, gain16_db) and IRR the smallest",
        "image rejection from 6 to 26 MHz (irr bench, irr_min_db). Gain N and IRR N are the same",
        "in narrow mode, the gain at 8 MHz (irr_narrow bench, gain8_db) and the smallest image",
        "rejection from 3 to 13 MHz (irr_narrow bench, irr_min_db). A1 to A4 are each stage's A,",
        "its gain at 1 MHz (stage bench, s1_gain_1mhz_db to s4_gain_1mhz_db). Sum I and Sum Q are",
        "the sum's differential gain at 16 MHz of its I and its Q path alone (sum block bench,",
        "path_i_16m and path_q_16m). Every figure is in dB.",
        "",
    ]
    rows = [[point] + [cell(values[(bench, name)].get(point, "no run")) for bench, name, _ in GRID_FIGURES]
            for point in POINTS]
    lines += table(["Point"] + [label for _, _, label in GRID_FIGURES], rows)
    lines.append("")

    # spreads
    lines += heading("Spreads", "-")
    lines += [
        "Each stage's A must stay within ±0.3 dB of its own mean over the grid, and each path of",
        "the sum within ±0.4 dB of its own. The chain's gain is held to the budget's window of 3.75",
        "to 8.25 dB and to the specification's 3 to 9 dB, and image rejection to the grid's own",
        "floor of 42 dB and to the specification's 36 dB, in both modes. A mean is taken over the",
        "points that read the figure, and the Points column says how many did.",
        "",
    ]
    rows = []
    for bench, name, half_width in SPREADS:
        label = next(label for grid_bench, grid_name, label in GRID_FIGURES if (grid_bench, grid_name) == (bench, name))
        result = spreads.get((bench, name))
        read = {point: value for point, value in values[(bench, name)].items() if not isinstance(value, str)}
        if result is None:
            rows.append([label, "", "", "", "", "", f"mean ± {half_width:g}", "not judged", f"0 of {len(POINTS)}"])
            continue
        mean, outside, furthest = result
        low, high = extremes(read)
        rows.append([label, number(mean), number(low[1]), low[0], number(high[1]), high[0],
                     f"mean ± {half_width:g}", f"{len(outside)} ({furthest[2]:+.3f} at {furthest[0]})",
                     f"{len(read)} of {len(POINTS)}"])
    for bench, name, whose, low_limit, high_limit in WINDOWS:
        label = next(label for grid_bench, grid_name, label in GRID_FIGURES if (grid_bench, grid_name) == (bench, name))
        read = {point: value for point, value in values[(bench, name)].items() if not isinstance(value, str)}
        limit = f"{whose} {limit_text(low_limit, high_limit, False)}"
        if not read:
            rows.append([label, "", "", "", "", "", limit, "not judged", f"0 of {len(POINTS)}"])
            continue
        low, high = extremes(read)
        outside = sum(past_limit(value, low_limit, high_limit, False) for value in read.values())
        mean = sum(read.values()) / len(read)
        rows.append([label, number(mean), number(low[1]), low[0], number(high[1]), high[0], limit,
                     str(outside), f"{len(read)} of {len(POINTS)}"])
    lines += table(["Figure", "Mean", "Lowest", "At", "Highest", "At", "Limit", "Outside", "Points"], rows)
    lines += ["", "For A and the sum, Outside gives the furthest deviation from the mean and its point.", ""]

    # held figures
    lines += heading("Headroom and block figures", "-")
    lines += [
        "The block benches' figures are held to the same limits as at the corners, at every point",
        "where their bench runs. The worst is the value nearest its limit, or furthest past it.",
        "",
    ]
    rows = []
    for bench, _, points in BENCHES:
        for held_bench, name, low, high, magnitude in held:
            if held_bench != bench:
                continue
            worst, count = held_worst(runs, voided, bench, points, name, low, high, magnitude)
            rows.append([bench, name, limit_text(low, high, magnitude),
                         number(worst[1]) if worst else "none read", worst[0] if worst else "",
                         f"{count} of {len(points)}"])
    lines += table(["Bench", "Figure", "Limit", "Worst", "At", "Points"], rows)
    lines.append("")

    for bench, blocks, points in BENCHES:
        names = [(name, limit_text(low, high, magnitude)) for held_bench, name, low, high, magnitude in held
                 if held_bench == bench]
        names += [(name, "not held here") for shown_bench, name in SHOWN if shown_bench == bench]
        if not names:
            continue
        lines += heading(f"{bench} ({blocks})", "~")
        rows = [["Limit"] + [limit for _, limit in names]]
        for point in points:
            row = [point]
            for name, _ in names:
                value, reason = read_value(runs.get((bench, point)), name, voided.get((bench, point)))
                row.append(reason if value is None else number(value))
            rows.append(row)
        lines += table(["Point"] + [name for name, _ in names], rows)
        lines.append("")

    # failures
    lines += heading("Failures", "-")
    order = {point: index for index, point in enumerate(POINTS)}
    benches = [bench for bench, _, _ in BENCHES]
    listed = sorted(failures, key=lambda item: (-1 if item[0] is None else order.get(item[0], len(order)),
                                                benches.index(item[1]) if item[1] in benches else len(benches)))
    if listed:
        lines += [f"{len(listed)} failures.", ""]
        for point, bench, text in listed:
            lines.append(f"- {point or 'the grid'}, {bench}: {text}")
    else:
        lines.append("No run failed, and every figure is within its limit.")
    lines.append("")
    return "\n".join(lines)


def write_figures(runs):
    """Every figure of every run, one line each, for reading beside the record."""
    with open(os.path.join(ROOT, FIGURES_CSV), "w") as handle:
        handle.write("bench,point,figure,value\n")
        for (bench, point), run in runs.items():
            if run is None:
                continue
            for name, printed in run[0].items():
                for value in printed:
                    handle.write(f"{bench},{point},{name},{value:.8g}\n")


def collect(points_of):
    """Runs, voids, failures and notes from what the runs left in build."""
    runs = {}
    voided = {}
    failures = []
    notes = {}
    for bench, points in points_of.items():
        for point in points:
            netlists, reason = signoff_said(bench, point)
            run, folder_problem = read_run(bench, point)
            runs[(bench, point)] = run
            voided[(bench, point)] = reason or folder_problem
            judged = judge(bench, run, voided[(bench, point)])
            lost = [name for grid_bench, name, _ in GRID_FIGURES if grid_bench == bench]
            lost += [name for held_bench, name, *_ in HELD if held_bench == bench]
            if voided_reason(run, voided[(bench, point)]):
                judged = [f"{judged[0]}; none of its figures is read ({', '.join(lost)})"]
            failures += [(point, bench, text) for text in judged]
            notes[bench] = notes.get(bench) or netlists
        ran = {point: runs[(bench, point)] for point in points
               if not voided_reason(runs[(bench, point)], voided[(bench, point)])}
        for point, items in missing_here(bench, ran).items():
            failures += [(point, bench, text) for text in items]
    return runs, voided, failures, notes


def grid_values(runs, voided):
    values = {}
    for bench, name, _ in GRID_FIGURES:
        by_point = {}
        for point in POINTS:
            value, reason = read_value(runs.get((bench, point)), name, voided.get((bench, point)))
            by_point[point] = reason if value is None else value
        values[(bench, name)] = by_point
    return values


def read_wall():
    try:
        with open(os.path.join(ROOT, RUN_FACTS)) as handle:
            return json.load(handle)
    except (OSError, ValueError):
        return None


def sources_state():
    """The commit, the sources with uncommitted changes, and a digest of those changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--"] + SOURCES,
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None, [], None
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    digest = hashlib.sha256()
    for path in changed:
        full = os.path.join(ROOT, path)
        digest.update(path.encode())
        if os.path.isfile(full):
            with open(full, "rb") as handle:
                digest.update(handle.read())
    return commit, changed, digest.hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once, each on one thread")
    parser.add_argument("--no-run", action="store_true", help="write the record from the runs already in build")
    args = parser.parse_args(argv)

    try:
        corners = corner_settings(CONFIG)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: cannot read {CONFIG}: {error}", file=sys.stderr)
        return 2
    problems = grid_mismatches(corners)
    if problems:
        print(f"crossings: {CONFIG} does not hold the grid: {'; '.join(problems)}", file=sys.stderr)
        return 2

    points_of = {bench: points for bench, _, points in BENCHES}
    jobs = [(bench, point) for bench, points in points_of.items() for point in points]
    if not args.no_run:
        try:
            subprocess.run([args.signoff, "validate", CONFIG], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
        except (OSError, subprocess.CalledProcessError) as error:
            print(f"crossings: {args.signoff} cannot read {CONFIG}: {error}", file=sys.stderr)
            return 2
        os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
        print(f"crossings: {len(jobs)} runs, {args.jobs} at a time")
        commit, changed, before = sources_state()
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, args.signoff, bench, point) for bench, point in jobs]
        for future in futures:
            future.result()
        seconds = time.monotonic() - start
        _, changed_after, after = sources_state()
        facts = {"seconds": round(seconds, 1), "jobs": args.jobs, "runs": len(jobs), "commit": commit,
                 "changed": changed, "moved": before != after or changed != changed_after}
        with open(os.path.join(ROOT, RUN_FACTS), "w") as handle:
            json.dump(facts, handle, indent=1)
        print(f"crossings: wall time {duration(seconds)} for {len(jobs)} runs, {args.jobs} at a time")

    runs, voided, failures, notes = collect(points_of)
    values = grid_values(runs, voided)
    grid_failures, spreads = judge_grid(values, list(POINTS))
    failures += grid_failures
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    write_figures(runs)
    with open(os.path.join(ROOT, RECORD), "w") as handle:
        handle.write(record(runs, voided, failures, spreads, values, notes, read_wall()))

    print(f"crossings: {len(failures)} failures, record in {RECORD}")
    if all(run is None for run in runs.values()):
        print("crossings: no run left a run.log", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
