#!/usr/bin/env python3
"""The transistors' 1 dB compression point against the model's, from one signoff sim of benches/linearity/linearity.toml."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from results_table import logged_values  # noqa: E402


def p1db(runs, bench, corner):
    """The one p1db_vpk that a bench printed at a corner, or the reason it can't be read."""
    folder = os.path.join(runs, bench, corner)
    if not os.path.isdir(folder):
        return None, f"no run of {bench} at {corner} in {runs}"
    values = logged_values(folder).get("p1db_vpk", [])
    if len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
        return None, f"{bench} at {corner} printed p1db_vpk {len(values)} times, {values}"
    return values[0], None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of the signoff sim run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pair", action="append", required=True, help="MODEL_BENCH=TRANSISTOR_BENCH")
    parser.add_argument("--within", type=float, required=True, help="largest difference, in dB")
    arguments = parser.parse_args(argv)

    failures = []
    print(f"input 1 dB compression point at {arguments.corner}, peak differential at the I input")
    print(f"{'benches':34} {'model':>20} {'transistors':>20} {'difference':>11}")
    for pair in arguments.pair:
        model_bench, _, transistor_bench = pair.partition("=")
        model, model_problem = p1db(arguments.runs, model_bench, arguments.corner)
        transistors, transistor_problem = p1db(arguments.runs, transistor_bench, arguments.corner)
        failures += [problem for problem in (model_problem, transistor_problem) if problem]

        def show(value):
            return f"{value:.4f} V {20 * math.log10(value / math.sqrt(2)):.2f} dBV" if value else "none"

        difference = 20 * math.log10(transistors / model) if model and transistors else None
        text = f"{difference:+.2f} dB" if difference is not None else "none"
        print(f"{model_bench + ' / ' + transistor_bench:34} {show(model):>20} {show(transistors):>20} {text:>11}")
        if difference is not None and abs(difference) > arguments.within:
            failures.append(f"{transistor_bench} differs from {model_bench} by {difference:+.2f} dB, more than "
                            f"{arguments.within:g} dB")
    print("dBV of the tone's RMS value")
    for failure in failures:
        print(f"compression: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
