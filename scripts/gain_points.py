#!/usr/bin/env python3
"""Runs gain_op and irr at the points of benches/blocks/gain_points.toml and prints the gain's operating-point table."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/blocks/gain_points.toml"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")

# column heading, figure, format
COLUMNS = [
    ("unit uA", "xs2_unit_ua", "{:.1f}"),
    ("gm pair uS", "xs2_gm_pair_us", "{:.0f}"),
    ("gm diode uS", "xs2_gm_diode_us", "{:.0f}"),
    ("gds uS", "xs2_gds_us", "{:.1f}"),
    ("diode share", "xs2_diode_share", "{:.3f}"),
    ("A", "xs2_a", "{:.3f}"),
    ("A dB", "xs2_a_db", "{:.2f}"),
    ("sum gm*R", "sum_gmr", "{:.3f}"),
    ("sum dB", "sum_gain_db", "{:.2f}"),
    ("chain dB", "gain16_db", "{:.2f}"),
]


class PointError(Exception):
    pass


def read_figures(text):
    """Every "name = number" line of a run.log; a garbled number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PointError(f"garbled figure: {line.strip()}")
    return figures


def table(points, figures):
    """RST table of the columns at each point; a missing figure is an error."""
    rows = []
    for point in points:
        found = figures.get(point, {})
        cells = [point]
        for heading, name, form in COLUMNS:
            if name not in found:
                raise PointError(f"{point}: no figure {name}")
            cells.append(form.format(found[name]))
        rows.append(cells)
    headings = ["point"] + [column[0] for column in COLUMNS]
    widths = [max(len(str(row[index])) for row in rows + [headings]) for index in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headings, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def run(point, bench, out, signoff):
    folder = os.path.join(out, point, bench)
    result = subprocess.run([signoff, "sim", CONFIG, bench, "--corner", point, "--samples", "0", "--out", folder],
                            capture_output=True, text=True)
    # the deck's figures are in run.log, a post script's in post.log beside it
    logs = []
    for base, _, files in os.walk(folder):
        logs += [os.path.join(base, name) for name in files if name == "run.log"]
    if len(logs) != 1:
        raise PointError(f"{point} {bench}: {len(logs)} run logs ({result.stdout.strip()[-200:]})")
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(os.path.dirname(logs[0]), name)
        if os.path.exists(path):
            with open(path) as handle:
                figures.update(read_figures(handle.read()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default="build/gain_points")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    with open(CONFIG, "rb") as handle:
        points = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    jobs = [(point, bench) for point in points for bench in ("gain_op", "irr")]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, arguments.out, arguments.signoff), jobs))
    figures = {}
    for (point, _), found in zip(jobs, results):
        figures.setdefault(point, {}).update(found)
    print(table(points, figures))


if __name__ == "__main__":
    try:
        main()
    except PointError as error:
        print(f"gain_points: {error}", file=sys.stderr)
        sys.exit(1)
