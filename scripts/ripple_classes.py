#!/usr/bin/env python3
"""Ripple rejection of a ripple run's mismatch samples with mismatch on one class of devices alone."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICE = re.compile(r"X\S+ .*\b(sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd|cap_cmim)\b")
FREQUENCIES = (1e6, 20e6)


# Every device outside the class gets mm_ok=0. Such a device draws no random number, so the
# class gets draws of its own, and classes compare by their rms over the samples, never sample
# by sample.
def netlist(text, rules):
    lines, cell = [], None
    for line in text.splitlines():
        start = re.match(r"\.subckt (\S+)", line)
        if start:
            cell = start[1]
        if DEVICE.match(line):
            name = line.split()[0]
            if not any(re.fullmatch(pattern, cell) and re.match(device, name, re.I) for pattern, device in rules):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sample(source, folder, rules, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text((source / "run.sp").read_text())
    (folder / "cells.spice").write_text(netlist((source / "cells.spice").read_text(), rules))
    (folder / "ripple_ac.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(init), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small", done.stdout, re.M):
        raise SystemExit(f"ngspice failed in {folder}")
    table = np.loadtxt(folder / "ripple_ac.dat", skiprows=1)
    ratio = []
    for frequency in FREQUENCIES:
        row = np.flatnonzero(np.isclose(table[:, 0], frequency, rtol=1e-6))
        if len(row) != 1:
            raise SystemExit(f"no point at {frequency:g} Hz in {folder}")
        ratio.append(table[row[0], 2] / table[row[0], 1])
    return ratio


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--mode", choices=["wide", "narrow"], default="wide")
    parser.add_argument("--class", dest="classes", action="append", required=True, help="NAME=CELL:DEVICE[,CELL:DEVICE]")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()

    prefix = "tt_sample_" if args.mode == "wide" else "tt_narrow_1_sample_"
    sources = sorted((args.run / "spec/ripple").glob(prefix + "*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    init = (args.run / "spice").resolve()
    if not sources or not (init / ".spiceinit").exists():
        raise SystemExit(f"{args.run} holds no ripple samples in {args.mode} mode")

    print(f"{'class':<16} {'1 MHz rms':>9} {'worst':>6} {'median':>6} {'20 MHz rms':>10} {'worst':>6} {'median':>6}  dB, {len(sources)} samples")
    for item in args.classes:
        name, _, spec = item.partition("=")
        rules = [tuple(rule.split(":", 1)) for rule in spec.split(",")]
        with ThreadPoolExecutor(args.j) as pool:
            ratios = np.array(list(pool.map(
                lambda source: sample(source, args.run / "classes" / name / source.name, rules, init), sources)))
        rms = -20 * np.log10(np.sqrt((ratios ** 2).mean(axis=0)))
        rejection = -20 * np.log10(ratios)
        print(f"{name:<16} {rms[0]:9.1f} {rejection[:, 0].min():6.1f} {np.median(rejection[:, 0]):6.1f}"
              f" {rms[1]:10.1f} {rejection[:, 1].min():6.1f} {np.median(rejection[:, 1]):6.1f}")


if __name__ == "__main__":
    sys.exit(main())
