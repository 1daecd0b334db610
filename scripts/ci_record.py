#!/usr/bin/env python3
"""Writes doc/ci_record.md from the build folder of one whole .ci/run: every configuration's
verdict, checks and items as signoff reported them, and the run's wall and CPU time."""

import argparse
import json
import pathlib
import re
import subprocess
import sys

TIMES = re.compile(r"^ci: make test took .*$", re.MULTILINE)
VERDICT = re.compile(r"^SIGNOFF \w+ .*$", re.MULTILINE)


class RecordError(Exception):
    pass


def configurations(root):
    names = sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not names:
        raise RecordError(f"{root}/signoff holds no configuration")
    return names


def report(root, name):
    path = root / "build" / "signoff" / name / "report.json"
    if not path.is_file():
        raise RecordError(f"{path}: missing, so {name} did not run to its end")
    return json.loads(path.read_text())


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def section(name, data):
    lines = [f"## {name}", "", f"Verdict: {data['verdict']}.", "", "| Check | Status | Item | Text |", "|---|---|---|---|"]
    for check, result in data["checks"].items():
        items = result.get("items") or [{"name": "", "status": "", "text": "; ".join(result.get("notes", []))}]
        for item in items:
            lines.append(f"| {check} | {item.get('status') or result['status']} | {cell(item.get('name', ''))} "
                         f"| {cell(item.get('text', ''))} |")
    figures = ", ".join(f"{figure} = {value:.6g}" for figure, value in data.get("figures", {}).items())
    return lines + ["", f"Figures: {figures or 'none'}."]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the clone that .ci/run ran in")
    parser.add_argument("log", help="what .ci/run printed")
    parser.add_argument("--out", default="doc/ci_record.md")
    arguments = parser.parse_args(argv)
    root = pathlib.Path(arguments.root)
    try:
        log = pathlib.Path(arguments.log).read_text(errors="replace")
        times = TIMES.findall(log)
        if len(times) != 1:
            raise RecordError(f"{arguments.log}: no single line of the run's times")
        verdicts = VERDICT.findall(log)
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        names = configurations(root)
        if len(verdicts) != len(names):
            raise RecordError(f"{arguments.log}: {len(verdicts)} verdicts for {len(names)} configurations")
        lines = [
            "# Record of one CI run",
            "",
            f"Written by scripts/ci_record.py from the build folder of one whole `.ci/run` in a clean clone of "
            f"commit {commit}. Each table is signoff's own report of that run (build/signoff/NAME/report.json).",
            "",
            f"{times[0].removeprefix('ci: ')}.",
            "",
            "Verdicts as printed:",
            "",
        ]
        lines += [f"- `{verdict}`" for verdict in verdicts]
        for name in names:
            lines += [""] + section(name, report(root, name))
    except (RecordError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"ci_record: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"ci_record: {arguments.out} from {root} at {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
