#!/usr/bin/env python3
"""Datasheet plots from the run folders of `signoff run signoff/pawphase.toml`."""

import argparse
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SAMPLES = 30

# each mode's AC bench, band and the frequency of its gain row
MODES = {"wide": ("irr", (6e6, 26e6), 16e6), "narrow": ("irr_narrow", (3e6, 13e6), 8e6)}

# A bench that takes narrow as a parameter names its tt runs by mode. The wide runs are
# plain tt where no row sets narrow. signoff writes the value as it was given, so a row's
# narrow = 1 names tt_narrow_1 and --at narrow=0,1 names tt_narrow_0.0 and tt_narrow_1.0.
RUNS = {"wide": ("tt", "tt_narrow_0", "tt_narrow_0.0"), "narrow": ("tt_narrow_1", "tt_narrow_1.0")}
# what the whole-circuit benches simulate, for the plot titles
NETLIST = "four stages extracted, other blocks schematic"


class PlotError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file with vector names, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip() and not line.lstrip().startswith(names[0])]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise PlotError(f"{path}: {len(names)} columns named, rows do not match")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not a number in the data")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figure(path, name):
    """One 'name = value' line of a bench's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    match = re.search(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no {name}")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise PlotError(f"{path}: {name} is not a number")
    return value


def mode_runs(bench_dir, mode, suffix=""):
    return [bench_dir / (name + suffix) for name in RUNS[mode] if (bench_dir / (name + suffix)).is_dir()]


def mode_run(bench_dir, mode, suffix=""):
    """The one run folder of a mode at tt, under either of its names."""
    found = mode_runs(bench_dir, mode, suffix)
    if not found:
        raise PlotError(f"{bench_dir}: no {mode}-mode run {' or '.join(name + suffix for name in RUNS[mode])}")
    if len(found) > 1:
        raise PlotError(f"{bench_dir}: two {mode}-mode runs, {found[0].name} and {found[1].name}")
    return found[0]


def samples(bench_dir, mode="wide"):
    folders = []
    missing = []
    for index in range(1, SAMPLES + 1):
        if mode_runs(bench_dir, mode, f"_sample_{index}"):
            folders.append(mode_run(bench_dir, mode, f"_sample_{index}"))
        else:
            missing.append(str(index))
    if missing:
        raise PlotError(f"{bench_dir}: {mode}-mode samples missing: {', '.join(missing)}")
    if len({folder.name.rsplit("_sample_", 1)[0] for folder in folders}) > 1:
        raise PlotError(f"{bench_dir}: {mode}-mode samples under two names")
    return folders


def db(value):
    return 20 * np.log10(value)


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def sample_curves(axis, bench_dir, data, rejected, figures, mode="wide"):
    """Draw each mismatch sample's rejection curve and collect its logged figures."""
    values = {name: [] for name in figures}
    for folder in samples(bench_dir, mode):
        table = read_table(folder / data)
        axis.plot(table["frequency"] / 1e6, db(table["gain_des"] / table[rejected]), color="tab:blue", alpha=0.35, linewidth=0.8)
        for name in figures:
            values[name].append(read_figure(folder / "post.log", name))
    return values


def plot_irr(spec, out, mode="wide"):
    bench, _, at = MODES[mode]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        table = read_table(spec / bench / corner / "irr.dat")
        mhz = table["frequency"] / 1e6
        top.plot(mhz, db(table["gain_des"] / table["gain_img"]), color=COLOURS[corner], label=corner)
        bottom.plot(mhz, db(table["gain_des"]), color=COLOURS[corner], label=corner)
    top.axhline(36, color="k", linestyle="--", linewidth=1, label="limit 36 dB")
    bottom.axhspan(3, 9, color="0.9", label=f"gain window at {at / 1e6:g} MHz")
    style(top, "", "image rejection (dB)")
    style(bottom, "frequency (MHz)", "desired gain (dB)")
    top.legend(fontsize=8)
    top.set_title(f"Image rejection and gain, {mode} mode\n{NETLIST}", fontsize=10)
    save(figure, out / f"{bench}_corners.png")


def plot_mismatch(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    values = sample_curves(axis, spec / "irr", "irr.dat", "gain_img", ["irr16_db"])["irr16_db"]
    axis.plot(np.full(len(values), 16.0), values, "k.", markersize=4, label=f"16 MHz, {len(values)} samples, lowest {min(values):.1f} dB")
    axis.axhline(30, color="k", linestyle="--", linewidth=1, label="limit 30 dB at 16 MHz")
    style(axis, "frequency (MHz)", "image rejection (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Image rejection over the mismatch samples, tt\n{NETLIST}", fontsize=9)
    save(figure, out / "irr_mismatch.png")


def transient_checks(bench_dir, mode="wide"):
    """The sample runs of the ripple_tran bench in one mode, in order."""
    checks = [mode_run(bench_dir, mode, f"_sample_{index}") for index in range(1, SAMPLES + 1)
              if mode_runs(bench_dir, mode, f"_sample_{index}")]
    if not checks:
        raise PlotError(f"{bench_dir}: no sample runs")
    return checks


def plot_ripple(spec, out, mode="wide"):
    """Ripple rejection of the mismatch samples in one mode, with the transient check of that mode."""
    figure, axis = plt.subplots(figsize=(6, 3.5))
    ratio = sample_curves(axis, spec / "ripple", "ripple_ac.dat", "gain_sup", ["rej_1mhz_db", "rej_20mhz_db"], mode)
    for mhz, name in ((1.0, "rej_1mhz_db"), (20.0, "rej_20mhz_db")):
        axis.plot(np.full(len(ratio[name]), mhz), ratio[name], "k.", markersize=4)
    axis.plot([], [], "k.", label="AC ratio at 1 and 20 MHz, the rows' figures")
    checks = transient_checks(spec / "ripple_tran", mode)
    for folder in checks:
        for mhz in (1, 20):
            axis.plot(mhz, read_figure(folder / "post.log", f"tran_rej_{mhz}mhz_db"), "rx", markersize=6)
    axis.plot([], [], "rx", label=f"transient, 50 mV on vdd, samples 1 to {len(checks)}")
    axis.plot([1, 1], [40, 40], "kv", label="limits 40 and 30 dB")
    axis.plot([20, 20], [30, 30], "kv")
    axis.set_xscale("log")
    axis.set_xticks([1, 2, 5, 10, 20], ["1", "2", "5", "10", "20"])
    style(axis, "ripple frequency (MHz)", "ripple rejection (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Supply ripple rejection over the mismatch samples, tt, {mode} mode\n{NETLIST}", fontsize=9)
    save(figure, out / ("ripple.png" if mode == "wide" else f"ripple_{mode}.png"))


def plot_startup(spec, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = read_table(spec / "startup" / corner / "startup.dat")
        time_us = table["time"] * 1e6
        tails = [name for name in table if name != "time" and ".xbias." not in name]
        if not tails:
            raise PlotError(f"startup {corner}: no tail probes")
        for name in tails:
            axis.plot(time_us, np.abs(table[name]) * 1e6, linewidth=0.7)
        axis.axvline(2, color="k", linestyle=":", linewidth=1)
        axis.axvline(12, color="k", linestyle="--", linewidth=1)
        axis.set_xlim(0, 20)
        axis.set_title(f"{corner}, {len(tails)} tails", fontsize=9)
        style(axis, "time (us)", "tail current (uA)" if axis is axes[0] else "")
    figure.suptitle(f"Tail currents after a 2 us supply ramp (ramp end dotted, settling limit dashed)\n{NETLIST}", fontsize=9)
    save(figure, out / "startup.png")


def summary(spec):
    """Lowest, typical and highest figure of each row, as the datasheet's table takes them."""
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise PlotError(f"{path}: unreadable line {line!r}")
        name, where, value, unit, netlist = fields
        try:
            number = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name} at {where} is {value!r}") from None
        entry = rows.setdefault(name, {"unit": unit, "values": [], "typical": None})
        entry["values"].append(number)
        # a narrow-mode row runs at "tt narrow=1.0", and that run is its typical entry
        if [word for word in where.split() if not word.startswith("narrow=")] == ["tt"]:
            entry["typical"] = number
    lines = []
    for name, entry in rows.items():
        values = entry["values"]
        if entry["typical"] is None:
            typical = f"{float(np.median(values)):.4g} median"
        else:
            typical = f"{entry['typical']:.4g}"
        lines.append(f"{name:18s} {min(values):10.4g} {typical:>17s} {max(values):10.4g}  {entry['unit']}  ({len(values)} runs)")
    return "\n".join(lines)


def inband_rows(spec, mode):
    """In-band desired gain at each corner from one mode's sweep: lowest, highest and their difference."""
    bench, band, _ = MODES[mode]
    rows = []
    for corner in CORNERS:
        table = read_table(spec / bench / corner / "irr.dat")
        frequency = table["frequency"]
        inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
        if not np.any(inside) or frequency[inside].min() > band[0] * 1.001 or frequency[inside].max() < band[1] * 0.999:
            raise PlotError(f"{bench} {corner}: the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
        gain = db(table["gain_des"][inside])
        at = frequency[inside]
        rows.append((mode, f"{band[0] / 1e6:g} to {band[1] / 1e6:g}", corner, float(gain.max()),
                     float(at[np.argmax(gain)]), float(gain.min()), float(at[np.argmin(gain)]),
                     float(gain.max() - gain.min())))
    return rows


def rst_table(comment, header, cells):
    widths = [max(len(row[index]) for row in cells + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. {comment}", "", rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def inband(spec):
    """The in-band gain table of both modes."""
    rows = inband_rows(spec, "wide") + inband_rows(spec, "narrow")
    header = ["mode", "band (MHz)", "corner", "highest (dB)", "at (MHz)", "lowest (dB)", "at (MHz)", "ripple (dB)"]
    cells = [[mode, band, corner, f"{high:.2f}", f"{high_at / 1e6:.2f}", f"{low:.2f}", f"{low_at / 1e6:.2f}",
              f"{ripple:.2f}"] for mode, band, corner, high, high_at, low, low_at, ripple in rows]
    return rst_table("Written by scripts/datasheet_plots.py from the irr and irr_narrow runs of signoff/pawphase.toml.",
                     header, cells)


def supply_current(spec):
    """Supply current at tt in each mode, from the idd runs."""
    cells = []
    for mode in MODES:
        folder = mode_run(spec / "idd", mode)
        cells.append([mode, folder.name, f"{read_figure(folder / 'post.log', 'idd_ma'):.3f}"])
    return rst_table("Written by scripts/datasheet_plots.py from the idd runs of signoff/pawphase.toml.",
                     ["mode", "run", "supply current (mA)"], cells)


def plot_mode_switch(spec, out):
    """Tail currents through the narrow start-up and both toggles of the mode pin, from the mode bench."""
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = read_table(spec / "mode" / corner / "mode.dat")
        if "narrow" not in table:
            raise PlotError(f"mode {corner}: no mode pin in the data")
        time_us = table["time"] * 1e6
        tails = [name for name in table if name.startswith("@n.") and ".xbias." not in name]
        if not tails:
            raise PlotError(f"mode {corner}: no tail probes")
        for name in tails:
            axis.plot(time_us, np.abs(table[name]) * 1e6, linewidth=0.7)
        wide = table["narrow"] < 0.5 * table["narrow"].max()
        after_ramp = time_us > 2
        edges = time_us[after_ramp][np.flatnonzero(np.diff(wide[after_ramp].astype(int)) != 0)]
        if len(edges) != 2:
            raise PlotError(f"mode {corner}: {len(edges)} toggles of the mode pin, not 2")
        axis.axvspan(edges[0], edges[1], color="0.9", zorder=0)
        axis.axvline(2, color="k", linestyle=":", linewidth=1)
        axis.set_xlim(0, time_us[-1])
        axis.set_title(f"{corner}, {len(tails)} tails", fontsize=9)
        style(axis, "time (us)", "tail current (uA)" if axis is axes[0] else "")
    figure.suptitle("Tail currents, narrow from power-up, wide in the grey span, then narrow again "
                    f"(ramp end dotted)\n{NETLIST}", fontsize=9)
    save(figure, out / "mode_switch.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pawphase", help="signoff's folder of the run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--table", action="store_true", help="print each row's lowest, typical and highest figure")
    args = parser.parse_args(argv)
    spec = pathlib.Path(args.run) / "spec"
    if args.table:
        try:
            print(summary(spec))
        except PlotError as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            return 1
        return 0
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for mode in MODES:
            plot_irr(spec, out, mode)
            plot_ripple(spec, out, mode)
        plot_mismatch(spec, out)
        plot_startup(spec, out)
        (out / "inband_gain.rst").write_text(inband(spec))
        (out / "supply_current.rst").write_text(supply_current(spec))
        plot_mode_switch(spec, out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: eight plots, the in-band gain and supply current tables in {out} from {spec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
