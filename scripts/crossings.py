#!/usr/bin/env python3
"""Runs each block's shortest bench and the chain's AC bench at the crossings, and writes doc/crossings.rst."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.rst"
PARALLEL = 2

CROSSINGS = [
    "slow_cold",
    "slow_cold_1v26",
    "fast_hot_1v14",
    "ss_bcs_cold",
    "ss_bcs_hot",
    "ff_wcs_cold",
    "ff_wcs_hot",
]

# bench, blocks it stands for
BENCHES = [
    ("pps_bias_tb", "pps_bias"),
    ("stage", "pps_stage, pps_stage_16m"),
    ("pps_sum_tb", "pps_sum, pps_load"),
    ("pps_testmux_tb", "pps_testmux"),
    ("irr", "the whole chain, small signal"),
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
    ("irr", "irr_min_db", 36, None, False),
    ("irr", "gain16_db", 3, 9, False),
]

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


def judge(bench, run, voided=None, held=HELD):
    """Failures of one run: a run that did not run, a garbled or missing figure, a figure past its limit.

    run is None when no run.log was left, else the tuple from parse_log. voided is
    signoff's own reason when it voided the run.
    """
    if run is None:
        return [f"did not run ({voided})" if voided else "did not run, no run.log was left"]
    figures, garbled, errors, failed = run
    failures = []
    if voided:
        failures.append(f"run voided: {voided}")
    elif errors:
        failures.append(f"run voided by an ngspice error: {errors[0]}")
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


def missing_here(bench, runs, held=HELD):
    """Figures that a bench printed at some crossings and not at others, by crossing.

    runs maps each crossing to its parse_log tuple or None. Held figures are left
    out, because judge already lists them.
    """
    held_names = {name for held_bench, name, *_ in held if held_bench == bench}
    printed = []
    for run in runs.values():
        if run is not None:
            printed += [name for name in run[0] if name not in printed and name not in held_names]
    return {corner: [f"{name} missing (printed at other crossings)" for name in printed if name not in run[0]]
            for corner, run in runs.items() if run is not None}


# runs

def out_folder(bench, corner):
    return os.path.join(OUT, f"{bench}_{corner}")


def run_log(bench, corner):
    return os.path.join(out_folder(bench, corner), "spec", bench, corner, "run.log")


def simulate(signoff, bench, corner):
    folder = out_folder(bench, corner)
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "--out", folder]

    # A stale run.log would read as this run's result.
    shutil.rmtree(os.path.join(ROOT, folder), ignore_errors=True)
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)


def read_run(bench, corner):
    """The run's figures: its run.log, and the post.log of a bench with a post script."""
    path = os.path.join(ROOT, run_log(bench, corner))
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        text = handle.read()
    post = os.path.join(os.path.dirname(path), "post.log")
    if os.path.isfile(post):
        with open(post, errors="replace") as handle:
            text += "\n" + handle.read()
    return parse_log(text)


NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in ")


def parse_signoff(text, bench, corner):
    """signoff's output for one run: the netlists it simulated, and its reason if it voided the run."""
    voided = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: ([A-Za-z][\w ]*: .*?)(?:; see \S+)?$")
    netlists = reason = None
    for line in text.splitlines():
        line = line.strip()
        match = NETLISTS.match(line)
        if match:
            netlists = match.group(1)
        match = voided.match(line)
        if match and reason is None:
            reason = match.group(1)
    return netlists, reason


def signoff_said(bench, corner):
    path = os.path.join(ROOT, out_folder(bench, corner) + ".log")
    if not os.path.isfile(path):
        return None, "signoff left no log"
    with open(path, errors="replace") as handle:
        return parse_signoff(handle.read(), bench, corner)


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


def record(runs, failures, corners, notes, held=HELD):
    lines = [
        ".. This file is generated by scripts/crossings.py (make crossings). Do not edit it.",
        "",
    ]
    lines += heading("Crossings", "=")
    lines += [
        "Each block's shortest bench is run once, outside CI, at every crossing of the",
        "specification's process, temperature and supply ranges in the table below. These are",
        "slow and cold at both supplies, fast and hot at the low supply, and passives against",
        "transistors at the low supply, which is the headroom case for both. Every run is::",
        "",
        f"    signoff sim {CONFIG} BENCH --corner CROSSING --out {OUT}/BENCH_CROSSING",
        "",
        "and each bench's section below says which netlists signoff simulated. The irr bench",
        "of the whole chain runs beside them, because image rejection and gain are the rows",
        "that the headroom serves. Its table gives the nominal run, and signoff's line with",
        "the spread over its 30 mismatch samples is in its log. The held",
        "figures are judged at every crossing against the limit in their row. A run that",
        "ngspice or signoff voided, a held figure that is missing or garbled, a measure that",
        "did not fire and a figure past its limit are all listed as failures.",
        "",
    ]
    rows = []
    for name in CROSSINGS:
        corner = corners.get(name, {})
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        rows.append([name, corner.get("process", "?"), f"{corner.get('temp', '?')} C",
                     f"{corner.get('vdd', '?')} V", passives])
    lines += table(["Crossing", "MOS", "Temperature", "Supply", "res/cap/hbt"], rows)
    lines.append("")

    lines += heading("Failures", "-")
    listed = [(bench, corner, text) for bench, _ in BENCHES for corner in CROSSINGS
              for text in failures[(bench, corner)]]
    if listed:
        for bench, corner, text in listed:
            lines.append(f"- {bench} at {corner}: {text}")
    else:
        lines.append("No bench failed, and every held figure is within its limit.")
    lines.append("")

    for bench, blocks in BENCHES:
        lines += heading(f"{bench} ({blocks})", "-")
        if notes.get(bench):
            lines += [f"{notes[bench]}.", ""]
        limits = {name: limit_text(low, high, magnitude)
                  for held_bench, name, low, high, magnitude in held if held_bench == bench}
        names = list(limits)
        for corner in CROSSINGS:
            run = runs[(bench, corner)]
            if run is not None:
                names += [name for name in run[0] if name not in names]
        rows = []
        for name in names:
            row = [name, limits.get(name, "")]
            for corner in CROSSINGS:
                run = runs[(bench, corner)]
                if run is None:
                    row.append("no run")
                elif name in run[0]:
                    row.append(number(run[0][name][-1]))
                else:
                    row.append("missing")
            rows.append(row)
        if rows:
            lines += table(["Figure", "Limit"] + CROSSINGS, rows)
        else:
            lines.append("No figure was printed at any crossing.")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--no-run", action="store_true", help="write the record from the runs already in build")
    args = parser.parse_args(argv)

    try:
        corners = corner_settings(CONFIG)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: cannot read {CONFIG}: {error}", file=sys.stderr)
        return 2
    unknown = [name for name in CROSSINGS if name not in corners]
    if unknown:
        print(f"crossings: {CONFIG} has no corner {', '.join(unknown)}", file=sys.stderr)
        return 2

    if not args.no_run:
        try:
            subprocess.run([args.signoff, "validate", CONFIG], cwd=ROOT, check=True,
                           stdout=subprocess.DEVNULL)
        except (OSError, subprocess.CalledProcessError) as error:
            print(f"crossings: {args.signoff} cannot read {CONFIG}: {error}", file=sys.stderr)
            return 2
        os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
        jobs = [(bench, corner) for bench, _ in BENCHES for corner in CROSSINGS]
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(simulate, args.signoff, bench, corner) for bench, corner in jobs]
        for future in futures:
            future.result()

    runs = {}
    failures = {}
    notes = {}
    for bench, _ in BENCHES:
        for corner in CROSSINGS:
            netlists, voided = signoff_said(bench, corner)
            runs[(bench, corner)] = read_run(bench, corner)
            failures[(bench, corner)] = judge(bench, runs[(bench, corner)], voided)
            notes[bench] = notes.get(bench) or netlists
        missing = missing_here(bench, {corner: runs[(bench, corner)] for corner in CROSSINGS})
        for corner, items in missing.items():
            failures[(bench, corner)] += items
    with open(os.path.join(ROOT, RECORD), "w") as handle:
        handle.write(record(runs, failures, corners, notes))

    count = sum(len(items) for items in failures.values())
    print(f"crossings: {count} failures, record in {RECORD}")
    if all(run is None for run in runs.values()):
        print("crossings: no run left a run.log", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
