#!/usr/bin/env python3
"""Prints the figures of a `signoff sim` run as one table, and fails where a bench gave none."""

import argparse
import math
import os
import re
import statistics
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# "irr tt vdd=1.14 mismatch: name=value, name=low..high(sigma s) and 12 more"
BENCH_LINE = re.compile(r"(\w+) (\w+(?: \w+=[^\s:]+)*)( mismatch)?: (.*)")
ITEM = re.compile(rf"(\w+)=(none|{NUMBER}|({NUMBER})\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?)")
MORE = re.compile(r" and (\d+) more$")

# "row irr_mismatch, met: 39.3733 dB (at least 30) at tt sample 27; 30 values from 39.373 to 72.9"
ROW = re.compile(r"row ([\w.+-]+), ([a-z ]+): (.*)")
ROW_VALUE = re.compile(rf"({NUMBER}).*? \(((?:at least|at most|no limit)[^)]*)\) at (.+?)"
                       rf"(?:; \d+ values from ({NUMBER}) to ({NUMBER})(?:, \d+ outside)?)?")
SAMPLE = re.compile(r"(.+) sample (\d+)")
CLOSING = re.compile(r"Not a sign-off\. .*; runs in \S+")

PRINTED = re.compile(r"\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


def logged_values(folder):
    """{name: [values]} of every "name = value" line in one run's logs, nan where the value is no number."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                for match in map(PRINTED.fullmatch, handle.read().split("\n")):
                    if match and match[3].strip() != "bytes.":
                        number = re.fullmatch(NUMBER, match[2])
                        values.setdefault(match[1].lower(), []).append(float(match[2]) if number else math.nan)
    return values


def summary(numbers, runs):
    """One figure as signoff's summary line writes it."""
    if not numbers or not all(math.isfinite(number) for number in numbers):
        return "none"
    if len(set(numbers)) == 1:
        return f"{numbers[0]:.5g}"
    return f"{min(numbers):.5g}..{max(numbers):.5g}" + f"(sigma {statistics.stdev(numbers):.3g})" * (runs > 1)


def full_line(runs, bench, where, mismatch, shown, more):
    """Every figure of a shortened line, from its runs' own logs, or a reason why they can't be read."""
    base = os.path.join(runs, bench)
    name = re.sub(r"[^\w.+-]", "_", where)
    pattern = re.escape(name) + (r"_sample_\d+" if mismatch else "")
    folders = sorted(os.path.join(base, entry) for entry in (os.listdir(base) if os.path.isdir(base) else [])
                     if re.fullmatch(pattern, entry))
    logs = [logged_values(folder) for folder in folders]
    names = list(dict.fromkeys(key for values in logs for key in values))
    full = {key: summary([number for values in logs for number in values.get(key, [math.nan])], len(logs)) for key in names}
    if not logs or len(full) != len(shown) + more or any(full.get(key) != text for key, text in shown.items()):
        return f"{more} more figures not read from {os.path.join(base, pattern)}"
    return full


def read_log(path, benches, runs):
    """(groups, rows, failures) of what signoff sim printed. A group is (bench, where, mismatch, {figure: text})."""
    groups, rows, failures, closed = [], [], [], False
    with open(path, errors="replace") as handle:
        lines = handle.read().split("\n")
    for number, line in enumerate(lines, 1):
        bench_line, row = BENCH_LINE.fullmatch(line), ROW.fullmatch(line)
        if not line.strip():
            continue
        if CLOSING.fullmatch(line):
            closed = True
        elif row:
            rows.append((row[1], row[2], row[3], ROW_VALUE.fullmatch(row[3])))
            if row[2] == "not measured":
                failures.append(f"row {row[1]} not measured: {row[3]}")
            elif not rows[-1][3]:
                failures.append(f"line {number} of {path} not read: {line}")
        elif bench_line and bench_line[1] in benches:
            bench, where, mismatch, text = bench_line.groups()
            label = f"{bench} {where}{mismatch or ''}"
            more = MORE.search(text)
            items = [ITEM.fullmatch(item) for item in MORE.sub("", text).split(", ")]
            if not all(items):
                failures.append(f"{label}: {text}")
                continue
            figures = {item[1]: item[2] for item in items}
            if more:
                figures = full_line(runs, bench, where, bool(mismatch), figures, int(more[1]))
                if isinstance(figures, str):
                    failures.append(f"{label}: {figures}")
                    continue
            failures += [f"{label}: no value of {name}" for name, text in figures.items() if text == "none"]
            groups.append((bench, where, bool(mismatch), figures))
        else:
            failures.append(f"line {number} of {path} not read: {line}")
    if not closed:
        failures.append(f"signoff sim did not finish: {path} has no closing line")
    return groups, rows, failures


def ends(text):
    low, _, high = text.split("(")[0].partition("..")
    return float(low), float(high)


def worst_samples(groups, rows):
    """{(bench, where, figure): (value, sample, row)} of the mismatch figures that rows judge.

    A row's line gives its worst value and sample, and its figure is the one whose range ends there, on the
    side of the row's limit. The row's other places take the same end of their own range.
    """
    found, elsewhere = {}, {}
    for name, _, _, value in rows:
        sample = value and SAMPLE.fullmatch(value[3])
        if not sample:
            continue
        sides = [side for side, word in ((0, "at least"), (1, "at most")) if word in value[2]]
        worst = float(value[1])
        candidates = [(figure_text.split("(")[0] != f"{value[4]}..{value[5]}", bench, figure, side)
                      for bench, where, mismatch, figures in groups if mismatch and where == sample[1]
                      for figure, figure_text in figures.items() if ".." in figure_text
                      for side in sides if math.isclose(ends(figure_text)[side], worst, rel_tol=1e-4)]
        for _, bench, figure, side in sorted(candidates)[:1]:
            for group_bench, where, mismatch, figures in groups:
                if group_bench == bench and mismatch and ".." in figures.get(figure, ""):
                    if where == sample[1]:
                        found[bench, where, figure] = (value[1], sample[2], name)
                    else:
                        elsewhere.setdefault((bench, where, figure), (f"{ends(figures[figure])[side]:.5g}", "", name))
    # A place that a row of its own holds (the same figure in another mode, say) keeps that row.
    return {**elsewhere, **found}


def table(groups, rows, benches):
    worst = worst_samples(groups, rows)
    lines = [("bench", "where", "figure", "value", "sample", "range", "row")]
    for bench in benches:
        for _, where, mismatch, figures in (group for group in groups if group[0] == bench):
            for figure, text in figures.items():
                value, sample, row, spread = text, "", "", ""
                if mismatch and ".." in text:
                    value, sample, row = worst.get((bench, where, figure), ("", "", ""))
                    spread = text.replace("(", " (")
                lines.append((bench, f"{where} mismatch" if mismatch else where, figure, value, sample, spread, row))
    shown = [column for column in range(7) if column < 4 or any(line[column] for line in lines[1:])]
    widths = {column: max(len(line[column]) for line in lines) for column in shown}
    return "\n".join(" ".join(line[column].ljust(widths[column]) for column in shown).rstrip() for line in lines)


def pending_rows(path):
    """Names of the rows that signoff/pending lists as open (keys NAME:spec:ROW)."""
    with open(path) as handle:
        keys = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def judged(rows, failures, status, pending):
    """Failures once signoff's exit status is weighed: 1 stands only for misses that pending lists."""
    missed = [name for name, state, _, _ in rows if state.startswith("missed")]
    open_rows = [name for name in missed if name in pending]
    failures = failures + [f"row {name} missed and not in signoff/pending" for name in missed if name not in pending]
    if status == 1 and not (missed and len(open_rows) == len(missed)):
        failures.append("signoff sim exited with 1 and no missed row explains it")
    elif status not in (0, 1):
        failures.append(f"signoff sim exited with {status}")
    return open_rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("benches", nargs="+", help="the benches that must give figures")
    parser.add_argument("--runs", required=True, help="signoff's spec folder of the same run")
    parser.add_argument("--pending", help="signoff/pending: misses of the rows it lists are open items, not failures")
    parser.add_argument("--signoff-status", type=int, default=0, help="signoff sim's exit status")
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.log):
        print(f"no such file: {arguments.log}", file=sys.stderr)
        return 1
    groups, rows, failures = read_log(arguments.log, arguments.benches, arguments.runs)
    print(table(groups, rows, arguments.benches))
    if rows:
        print()
        print("\n".join(f"row {name}, {status}: {text}" for name, status, text, _ in rows))

    given = {group[0] for group in groups}
    failures += [f"no figures from bench {bench}" for bench in arguments.benches if bench not in given]
    open_rows, failures = judged(rows, failures, arguments.signoff_status,
                                 pending_rows(arguments.pending) if arguments.pending else set())
    for name in open_rows:
        print(f"open: row {name} is missed and stands in signoff/pending")
    for problem in failures:
        print(f"failed: {problem}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
