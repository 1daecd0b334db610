#!/usr/bin/env python3
"""Noise with the coupling rhigh of chosen blocks made longer, beside the same deck as drawn.

A command bench: it copies signoff's netlist, multiplies the length of every rhigh in the named
subcircuits, runs the noise deck on both netlists and prints the figures of scripts/measure.py
noise for each (base_*, long_*) and the change of the band integral.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def lengthen(netlist, cells, scale):
    """The netlist with l of every rhigh instance inside `cells` multiplied by `scale`.

    Returns the new text and the count of resistors changed in each cell; a cell with none fails.
    """
    changed = {cell: 0 for cell in cells}
    inside = None
    lines = []
    for line in netlist.split("\n"):
        fields = line.split()
        lowered = [field.lower() for field in fields]
        if lowered[:1] == [".subckt"]:
            inside = lowered[1] if len(lowered) > 1 else None
        elif lowered[:1] == [".ends"]:
            inside = None
        elif inside in changed and fields and lowered[0].startswith("x") and "rhigh" in lowered:
            lengths = [index for index, field in enumerate(lowered) if field.startswith("l=")]
            if len(lengths) != 1:
                raise BenchError(f"{inside}: no single l= in '{line}'")
            index = lengths[0]
            fields[index] = f"l={spice_number(fields[index][2:]) * scale:.6e}"
            line = " ".join(fields)
            changed[inside] += 1
        lines.append(line)
    missing = [cell for cell, count in changed.items() if count == 0]
    if missing:
        raise BenchError(f"no rhigh in {', '.join(missing)}")
    return "\n".join(lines), changed


def expand(path):
    """A deck's text with its .include lines (paths from the project's root) put in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] and fields[0].lower() == ".include":
                lines.append(expand(os.path.join(ROOT, fields[1].strip("\"'"))))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def write_deck(work, name, deck, netlist):
    """deck with the kit's header and one netlist ahead of its body, title line first."""
    body = expand(os.path.join(ROOT, deck)).split("\n")
    text = "\n".join([body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"] + body[1:])
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text + "\n")
    return folder


def run(folder):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as handle:
        problem = re.search(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$", handle.read())
    if code != 0 or problem:
        detail = problem.group(0).strip() if problem else f"exit code {code}"
        raise BenchError(f"{folder}: simulation failed: {detail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--deck", required=True, help="the noise deck, from the project's root")
    parser.add_argument("--cells", required=True, help="subcircuits whose rhigh are lengthened")
    parser.add_argument("--scale", type=float, required=True)
    parser.add_argument("measure", nargs=argparse.REMAINDER,
                        help="after --: the arguments of scripts/measure.py noise past its two files")
    arguments = parser.parse_args(argv)
    options = arguments.measure[1:] if arguments.measure[:1] == ["--"] else arguments.measure
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        work = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            text, changed = lengthen(handle.read(), [cell.lower() for cell in arguments.cells.split(",")],
                                     arguments.scale)
        long_netlist = os.path.join(work, "cells_long.spice")
        with open(long_netlist, "w") as handle:
            handle.write(text)
        folders = {"base": write_deck(work, "base", arguments.deck, os.environ["SIGNOFF_NETLIST"]),
                   "long": write_deck(work, "long", arguments.deck, long_netlist)}
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for job in [pool.submit(run, folder) for folder in folders.values()]:
                job.result()
    except (BenchError, OSError) as problem:
        print(f"noise_coupling: {problem}", file=sys.stderr)
        return 1

    figures = {}
    for name, folder in folders.items():
        captured = os.path.join(folder, "measure.log")
        with open(captured, "w") as handle:
            code = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "noise",
                                   os.path.join(folder, "noise.raw"), os.path.join(folder, "noise_gain.dat")]
                                  + options, stdout=handle, stderr=subprocess.STDOUT).returncode
        with open(captured) as handle:
            output = handle.read()
        if code != 0:
            print(f"noise_coupling: {name}: {output.strip()}", file=sys.stderr)
            return 1
        for line in output.splitlines():
            key, _, value = line.partition(" = ")
            figures[f"{name}_{key}"] = float(value)
    if "base_in_band_uv" not in figures or "long_in_band_uv" not in figures:
        print("noise_coupling: no band integral", file=sys.stderr)
        return 1
    figures["resistors_lengthened"] = sum(changed.values())
    figures["in_band_change_pct"] = (figures["long_in_band_uv"] / figures["base_in_band_uv"] - 1.0) * 100.0
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
