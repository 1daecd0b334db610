#!/usr/bin/env python3
"""Prints the figures of `signoff sim` runs as one table (the output of make sim)."""

import re
import sys

LINE = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")


def main(paths):
    rows = []
    failed = []
    for path in paths:
        found = False
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if not match:
                    continue
                bench, corner, figures = match.groups()
                for item in figures.split(", "):
                    name, _, value = item.partition("=")
                    rows.append((bench, corner, name, value))
                    found = True
        if not found:
            failed.append(path)
    width = max((len(row[2]) for row in rows), default=10)
    print(f"{'bench':8} {'corner':10} {'figure':{width}} value")
    for bench, corner, name, value in rows:
        print(f"{bench:8} {corner:10} {name:{width}} {value}")
    for path in failed:
        print(f"no figures in {path}: see that file", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
