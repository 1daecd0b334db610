#!/usr/bin/env python3
"""Prints the figures of a `signoff sim` run as one table (the output of make sim)."""

import argparse
import os
import re
import sys

# "stage tt vdd=1.14: name=value, name=value and 78 more"
SUMMARY = re.compile(r"^(\w+) (\w+(?: \w+=[^\s:]+)*)(?: mismatch)?: (.*)$")
ITEM = re.compile(r"^(\w+)=(\S+)$")
MORE = re.compile(r" and (\d+) more$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)(?:\s|$)", re.IGNORECASE)
ROW = re.compile(r"^row \w+, ")


def printed_figures(folder):
    """Every "name = value" line of one run's deck log and post log, in order."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = PRINTED.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def read_summary(path, runs):
    """Figures and failures of each bench and place, from signoff's output."""
    figures = {}
    failures = []
    rows = []
    with open(path, errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle]
    for line in lines:
        if ROW.match(line):
            rows.append(line)
            continue
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        bench, where, text = match.groups()
        more = MORE.search(text)
        items = [item.strip() for item in MORE.sub("", text).split(", ")]
        parsed = [ITEM.match(item) for item in items]
        if not all(parsed):
            failures.append(f"{bench} {where}: {text}")
            continue
        values = {item.group(1): item.group(2) for item in parsed}
        if more:
            # signoff shortens a long line, so the rest is read from the run's own logs
            folder = os.path.join(runs, bench, re.sub(r"[ =]", "_", where))
            full = printed_figures(folder)
            if not set(values) <= set(full) or len(full) < len(values) + int(more.group(1)):
                failures.append(f"{bench} {where}: {more.group(1)} figures not found in {folder}")
            else:
                values = full
        figures.setdefault(bench, []).append((where, values))
    return figures, failures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("benches", nargs="+", help="the benches that must give figures")
    parser.add_argument("--runs", required=True, help="signoff's spec folder of the same run")
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.log):
        print(f"no such file: {arguments.log}", file=sys.stderr)
        return 1
    figures, failures, rows = read_summary(arguments.log, arguments.runs)

    table = [(bench, where, name, value) for bench in arguments.benches
             for where, values in figures.get(bench, []) for name, value in values.items()]
    width = max((len(row[2]) for row in table), default=10)
    where_width = max((len(row[1]) for row in table), default=10)
    print(f"{'bench':8} {'where':{where_width}} {'figure':{width}} value")
    for bench, where, name, value in table:
        print(f"{bench:8} {where:{where_width}} {name:{width}} {value}")
    if rows:
        print()
        print("\n".join(rows))

    missing = [bench for bench in arguments.benches if bench not in figures]
    for problem in failures:
        print(f"failed: {problem}", file=sys.stderr)
    for bench in missing:
        print(f"no figures from bench {bench}: see {arguments.log}", file=sys.stderr)
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main())
