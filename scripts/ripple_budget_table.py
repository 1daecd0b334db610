"""The ripple budget's classes as one reStructuredText table, from budget.tsv files of ripple_budget.py.

Each argument is LABEL=PATH. Every class sums the power of its blocks' rows, so a class row is
the rejection that those elements alone would leave, in quadrature, at one sigma.
"""
import argparse
import math
import sys

CLASSES = [
    ("coupling R, stages 2 to 4 and sum", lambda b, c: c == "coupling R" and b != "stage 1"),
    ("coupling C, stages 2 to 4 and sum", lambda b, c: c == "coupling C" and b != "stage 1"),
    ("stage 1 coupling R and C", lambda b, c: c.startswith("coupling") and b == "stage 1"),
    ("signal devices, stages", lambda b, c: c == "signal devices" and b.startswith("stage")),
    ("signal devices, sum", lambda b, c: c == "signal devices" and b == "sum"),
    ("diode loads", lambda b, c: c == "diode loads"),
    ("bleeders and their reference", lambda b, c: c == "bleeders"),
    ("C_H", lambda b, c: c == "C_H"),
    ("sum loads and switches", lambda b, c: c == "sum loads"),
    ("tails", lambda b, c: c == "tails"),
    ("vcm", lambda b, c: c == "vcm"),
    ("bias tree, test mux, load", lambda b, c: c in ("bias tree", "test mux", "load")),
]


def read(path):
    rows = []
    with open(path) as handle:
        lines = [line.rstrip("\n").split("\t") for line in handle if line.strip()]
    header = next(line for line in lines if line[0] == "block")
    for line in lines[lines.index(header) + 1:]:
        if line[0].startswith("#"):
            break
        if len(line) != len(header):
            raise ValueError(f"{path}: cannot read the row {line}")
        rows.append((line[0], line[1], float(line[2]), float(line[4])))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def power(db):
    return 10 ** (-db / 10)


def db(value):
    return -10 * math.log10(value) if value > 0 else float("inf")


def table(columns):
    budgets = [(label, read(path)) for label, path in columns]
    matched = set()
    lines = []
    for name, test in CLASSES:
        cells = []
        for _, rows in budgets:
            chosen = [row for row in rows if test(row[0], row[1])]
            matched.update((row[0], row[1]) for row in chosen)
            for index in (2, 3):
                value = db(sum(power(row[index]) for row in chosen))
                cells.append("--" if value > 150 else f"{value:.1f}")
        lines.append([name] + cells)
    left = {(row[0], row[1]) for _, rows in budgets for row in rows} - matched
    if left:
        raise ValueError(f"rows in no class: {sorted(left)}")
    total = ["all, in quadrature"]
    for _, rows in budgets:
        for index in (2, 3):
            total.append(f"{db(sum(power(row[index]) for row in rows)):.1f}")
    lines.append(total)
    header = ["class"] + [f"{label} {f}" for label, _ in budgets for f in ("1 MHz", "20 MHz")]
    widths = [max(len(row[i]) for row in lines + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)) for row in lines]
    out.append(rule)
    return "\n".join(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("columns", nargs="+", help="LABEL=PATH of a budget.tsv")
    args = parser.parse_args(arguments)
    try:
        columns = [tuple(item.split("=", 1)) for item in args.columns]
        if any(len(column) != 2 for column in columns):
            raise ValueError("each column is LABEL=PATH")
        print(table(columns))
    except (OSError, ValueError) as problem:
        print(f"ripple_budget_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
