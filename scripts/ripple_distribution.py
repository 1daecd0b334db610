"""Distribution of the ripple rows over a mismatch run, from signoff's values.csv.

For each ripple row: the worst sample, the median, and how many samples fall under the Ripple
budget's goal and under the row's limit. It fails when a row has another number of samples
than asked for, or a value it cannot read.
"""
import argparse
import csv
import re
import statistics
import sys

# row: (goal of the Ripple budget, limit of the row), in dB
ROWS = {
    "ripple_1mhz": (46.0, 40.0),
    "ripple_20mhz": (40.0, 30.0),
    "ripple_1mhz_narrow": (46.0, 40.0),
    "ripple_20mhz_narrow": (40.0, 30.0),
}


def distribution(path, samples):
    values = {row: [] for row in ROWS}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in values:
                continue
            match = re.search(r"sample (\d+)", record["where"])
            if not match:
                raise ValueError(f"{path}: {record['row']} at '{record['where']}' names no sample")
            values[record["row"]].append((float(record["value"]), int(match.group(1))))
    result = {}
    for row, found in values.items():
        if len(found) != samples:
            raise ValueError(f"{path}: {row} has {len(found)} samples, {samples} expected")
        goal, limit = ROWS[row]
        numbers = [value for value, _ in found]
        worst, sample = min(found)
        result[row] = {"worst": worst, "sample": sample, "median": statistics.median(numbers),
                       "under_goal": sum(value < goal for value in numbers),
                       "under_limit": sum(value < limit for value in numbers), "goal": goal, "limit": limit}
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff sim run of the ripple bench")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(arguments)
    try:
        result = distribution(args.values, args.samples)
    except (OSError, ValueError, KeyError) as problem:
        print(f"ripple_distribution: {problem}", file=sys.stderr)
        return 1
    print(f"{'row':22} {'worst dB':>9} {'sample':>6} {'median dB':>9} {'under goal':>11} {'under limit':>11}")
    for row, figures in result.items():
        print(f"{row:22} {figures['worst']:9.2f} {figures['sample']:6d} {figures['median']:9.2f} "
              f"{figures['under_goal']:6d} <{figures['goal']:g} {figures['under_limit']:6d} <{figures['limit']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
