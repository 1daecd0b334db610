import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_table_by_name(tmp_path):
    table = plots.read_table(write(tmp_path / "irr.dat", " frequency gain_des gain_img\n 6e6 2.0 0.02\n 26e6 1.5 0.03\n"))
    assert list(table) == ["frequency", "gain_des", "gain_img"]
    assert table["gain_img"][1] == pytest.approx(0.03)
    assert plots.db(table["gain_des"][0] / table["gain_img"][0]) == pytest.approx(40.0)


@pytest.mark.parametrize("text", [
    " frequency gain_des\n 6e6 2.0\n 7e6\n",
    " frequency gain_des\n 6e6 two\n 7e6 2.0\n",
    " frequency gain_des\n 6e6 nan\n 7e6 2.0\n",
    " frequency gain_des\n 6e6 2.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_table(write(tmp_path / "bad.dat", text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_table(tmp_path / "none.dat")
    with pytest.raises(plots.PlotError):
        plots.read_figure(write(tmp_path / "post.log", "irr_min_db = 40\n"), "irr16_db")
    with pytest.raises(plots.PlotError):
        plots.summary(tmp_path)


def test_figure_by_exact_name(tmp_path):
    log = write(tmp_path / "post.log", "rej_20mhz_db = 37.5\nac_rej_20mhz_db = 39.0\n")
    assert plots.read_figure(log, "rej_20mhz_db") == pytest.approx(37.5)


@pytest.mark.parametrize("order", [("4.5", "6.8"), ("6.8", "4.5")])
def test_summary_takes_both_ends(tmp_path, order):
    low, high = order
    write(tmp_path / "values.csv",
          "row,where,value,unit,netlist\n"
          f"gain,slow_cold,{low},dB,schematic\n"
          "gain,tt,6.4,dB,schematic\n"
          f"gain,fast_hot,{high},dB,schematic\n")
    line = plots.summary(tmp_path).split()
    assert line[:4] == ["gain", "4.5", "6.4", "6.8"]


def test_summary_typical_of_a_narrow_row(tmp_path):
    write(tmp_path / "values.csv",
          "row,where,value,unit,netlist\n"
          "idd_narrow,tt narrow=1.0,0.74,mA,schematic\n"
          "ripple_1mhz_narrow,tt narrow=1.0 sample 1,52.0,dB,schematic\n"
          "ripple_1mhz_narrow,tt narrow=1.0 sample 2,48.0,dB,schematic\n")
    lines = [line.split() for line in plots.summary(tmp_path).splitlines()]
    assert lines[0][:4] == ["idd_narrow", "0.74", "0.74", "0.74"]
    assert lines[1][:5] == ["ripple_1mhz_narrow", "48", "50", "median", "52"]


def test_summary_refuses_a_bad_value(tmp_path):
    write(tmp_path / "values.csv", "row,where,value,unit,netlist\ngain,tt,none,dB,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.summary(tmp_path)


def irr_sweep(folder, gains):
    folder.mkdir(parents=True)
    lines = [" frequency gain_des gain_img"]
    for frequency, gain in gains:
        lines.append(f" {frequency:g} {gain:g} 0.01")
    write(folder / "irr.dat", "\n".join(lines) + "\n")


def flat_sweeps(spec, bench, start, stop, gain=2.0):
    for corner in plots.CORNERS:
        irr_sweep(spec / bench / corner, [(start, gain), ((start + stop) / 2, gain), (stop, gain)])


@pytest.mark.parametrize("falling", [True, False])
def test_inband_ripple_both_orders(tmp_path, falling):
    spec = tmp_path / "spec"
    points = [(5e6, 9.0), (6e6, 2.0), (16e6, 1.5), (26e6, 1.0), (30e6, 0.1)]
    if not falling:
        points = [(5e6, 0.1), (6e6, 1.0), (16e6, 1.5), (26e6, 2.0), (30e6, 9.0)]
    for corner in plots.CORNERS:
        irr_sweep(spec / "irr" / corner, points)
    flat_sweeps(spec, "irr_narrow", 3e6, 13e6)
    table = plots.inband(spec)
    row = [line for line in table.splitlines() if line.startswith("wide ")][0].split()
    # 20*log10(2) - 20*log10(1) = 6.02 dB; the 5 and 30 MHz points lie outside the band
    assert row[:5] == ["wide", "6", "to", "26", "tt"]
    assert float(row[9]) == pytest.approx(6.02, abs=0.01)
    assert float(row[6]) == (6.0 if falling else 26.0)


@pytest.mark.parametrize("falling", [True, False])
def test_inband_ripple_narrow_band(tmp_path, falling):
    spec = tmp_path / "spec"
    flat_sweeps(spec, "irr", 6e6, 26e6)
    points = [(2e6, 9.0), (3e6, 2.0), (8e6, 1.5), (13e6, 1.0), (15e6, 0.1)]
    if not falling:
        points = [(2e6, 0.1), (3e6, 1.0), (8e6, 1.5), (13e6, 2.0), (15e6, 9.0)]
    for corner in plots.CORNERS:
        irr_sweep(spec / "irr_narrow" / corner, points)
    lines = plots.inband(spec).splitlines()
    narrow = [line.split() for line in lines if line.startswith("narrow ")]
    assert [row[4] for row in narrow] == list(plots.CORNERS)
    assert all(row[1:4] == ["3", "to", "13"] for row in narrow)
    # the 2 and 15 MHz points lie outside the narrow band
    assert float(narrow[0][9]) == pytest.approx(6.02, abs=0.01)
    assert float(narrow[0][6]) == (3.0 if falling else 13.0)
    wide = [line.split() for line in lines if line.startswith("wide ")]
    assert [float(row[9]) for row in wide] == [0.0, 0.0, 0.0]


def test_inband_short_sweep_fails(tmp_path):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        irr_sweep(spec / "irr" / corner, [(6e6, 2.0), (16e6, 1.5), (20e6, 1.2)])
    flat_sweeps(spec, "irr_narrow", 3e6, 13e6)
    with pytest.raises(plots.PlotError):
        plots.inband(spec)


def test_inband_narrow_sweep_short_or_missing_fails(tmp_path):
    spec = tmp_path / "spec"
    flat_sweeps(spec, "irr", 6e6, 26e6)
    with pytest.raises(plots.PlotError, match="irr_narrow"):
        plots.inband(spec)
    flat_sweeps(spec, "irr_narrow", 3e6, 12e6)
    with pytest.raises(plots.PlotError, match="does not cover 3e"):
        plots.inband(spec)


# runs named by mode

def idd_run(spec, name, value):
    folder = spec / "idd" / name
    folder.mkdir(parents=True)
    write(folder / "post.log", f"idd_ma = {value}\n")


# the names signoff gives the tt runs of each mode: a row's narrow = 1, or --at narrow=0,1
MODE_NAMES = [("tt", "tt_narrow_1"), ("tt", "tt_narrow_1.0"), ("tt_narrow_0", "tt_narrow_1"),
              ("tt_narrow_0.0", "tt_narrow_1.0")]


@pytest.mark.parametrize("wide_name, narrow_name", MODE_NAMES)
def test_supply_current_of_both_modes(tmp_path, wide_name, narrow_name):
    spec = tmp_path / "spec"
    idd_run(spec, wide_name, 1.9)
    idd_run(spec, narrow_name, 0.83)
    lines = plots.supply_current(spec).splitlines()
    assert lines[0].startswith(".. Written by scripts/datasheet_plots.py from the idd runs")
    assert [line.split() for line in lines if line.startswith(("wide", "narrow"))] == [
        ["wide", wide_name, "1.900"], ["narrow", narrow_name, "0.830"]]


def test_supply_current_without_the_narrow_run_fails(tmp_path):
    spec = tmp_path / "spec"
    idd_run(spec, "tt", 1.9)
    with pytest.raises(plots.PlotError, match="no narrow-mode run tt_narrow_1 or tt_narrow_1.0"):
        plots.supply_current(spec)


def test_both_names_of_the_wide_run_fail(tmp_path):
    spec = tmp_path / "spec"
    idd_run(spec, "tt", 1.9)
    idd_run(spec, "tt_narrow_0.0", 1.9)
    idd_run(spec, "tt_narrow_1.0", 0.83)
    with pytest.raises(plots.PlotError, match="two wide-mode runs"):
        plots.supply_current(spec)


def sample_folders(bench_dir, names):
    for name in names:
        (bench_dir / name).mkdir(parents=True)


@pytest.mark.parametrize("wide_name, narrow_name", MODE_NAMES)
def test_samples_of_each_mode(tmp_path, wide_name, narrow_name):
    bench = tmp_path / "ripple"
    sample_folders(bench, [f"{wide_name}_sample_{index}" for index in range(1, plots.SAMPLES + 1)])
    sample_folders(bench, [f"{narrow_name}_sample_{index}" for index in range(1, plots.SAMPLES + 1)])
    wide = plots.samples(bench, "wide")
    narrow = plots.samples(bench, "narrow")
    assert [folder.name for folder in wide[:2]] == [f"{wide_name}_sample_1", f"{wide_name}_sample_2"]
    assert narrow[-1].name == f"{narrow_name}_sample_{plots.SAMPLES}"
    assert len(wide) == len(narrow) == plots.SAMPLES


def test_missing_narrow_samples_fail(tmp_path):
    bench = tmp_path / "ripple"
    sample_folders(bench, [f"tt_sample_{index}" for index in range(1, plots.SAMPLES + 1)])
    sample_folders(bench, [f"tt_narrow_1.0_sample_{index}" for index in range(1, plots.SAMPLES)])
    with pytest.raises(plots.PlotError, match=f"narrow-mode samples missing: {plots.SAMPLES}$"):
        plots.samples(bench, "narrow")


def test_wide_samples_under_two_names_fail(tmp_path):
    bench = tmp_path / "ripple"
    sample_folders(bench, [f"tt_sample_{index}" for index in range(1, 11)])
    sample_folders(bench, [f"tt_narrow_0.0_sample_{index}" for index in range(11, plots.SAMPLES + 1)])
    with pytest.raises(plots.PlotError, match="under two names"):
        plots.samples(bench, "wide")


@pytest.mark.parametrize("wide_name", ["tt", "tt_narrow_0", "tt_narrow_0.0"])
def test_transient_checks_under_any_wide_name(tmp_path, wide_name):
    bench = tmp_path / "ripple_tran"
    sample_folders(bench, [f"{wide_name}_sample_1", f"{wide_name}_sample_2", "tt_narrow_1.0_sample_1"])
    assert [folder.name for folder in plots.transient_checks(bench)] == [f"{wide_name}_sample_1",
                                                                      f"{wide_name}_sample_2"]


def test_no_transient_check_fails(tmp_path):
    bench = tmp_path / "ripple_tran"
    sample_folders(bench, ["tt_narrow_1.0_sample_1"])
    with pytest.raises(plots.PlotError, match="no sample runs"):
        plots.transient_checks(bench)


def test_narrow_irr_plot_needs_its_bench(tmp_path):
    spec = tmp_path / "spec"
    flat_sweeps(spec, "irr", 6e6, 26e6)
    plots.plot_irr(spec, tmp_path, "wide")
    assert (tmp_path / "irr_corners.png").is_file()
    with pytest.raises(plots.PlotError, match="irr_narrow"):
        plots.plot_irr(spec, tmp_path, "narrow")
    flat_sweeps(spec, "irr_narrow", 3e6, 13e6)
    plots.plot_irr(spec, tmp_path, "narrow")
    assert (tmp_path / "irr_narrow_corners.png").is_file()


def mode_runs(spec, toggles=2):
    """A mode bench's run at each corner: one tail probe and the mode pin, narrow, wide, narrow."""
    for corner in plots.CORNERS:
        rows = []
        for time in np.arange(0, 62e-6, 0.5e-6):
            pin = min(time / 2e-6, 1.0) * 1.2
            if toggles >= 1 and time >= 22e-6:
                pin = 0.0
            if toggles >= 2 and time >= 42e-6:
                pin = 1.2
            rows.append(f" {time:g} {1.1e-5 if pin else 3e-5:g} {pin:g}")
        folder = spec / "mode" / corner
        folder.mkdir(parents=True)
        write(folder / "mode.dat", " time @n.xt1.xsp_i.nsg13_lv_nmos[ids] narrow\n" + "\n".join(rows) + "\n")


def test_mode_switch_plot_fails_without_its_bench(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.plot_mode_switch(tmp_path / "spec", tmp_path)


def test_mode_switch_plot_needs_both_toggles(tmp_path):
    mode_runs(tmp_path / "spec", toggles=1)
    with pytest.raises(plots.PlotError, match="1 toggles"):
        plots.plot_mode_switch(tmp_path / "spec", tmp_path)


def test_mode_switch_plot(tmp_path):
    mode_runs(tmp_path / "spec")
    plots.plot_mode_switch(tmp_path / "spec", tmp_path)
    assert (tmp_path / "mode_switch.png").is_file()


def whole_run(run):
    """A run folder with every bench that the plots read, each mode's tt runs named as a row names them."""
    spec = run / "spec"
    flat_sweeps(spec, "irr", 6e6, 26e6)
    flat_sweeps(spec, "irr_narrow", 3e6, 13e6)
    ripple = " frequency gain_des gain_sup\n 1e6 2.0 0.01\n 20e6 2.0 0.02\n"
    for index in range(1, plots.SAMPLES + 1):
        irr_sweep(spec / "irr" / f"tt_sample_{index}", [(6e6, 2.0), (16e6, 2.0), (26e6, 2.0)])
        write(spec / "irr" / f"tt_sample_{index}" / "post.log", "irr16_db = 46.0\n")
        for name in ("tt", "tt_narrow_1"):
            folder = spec / "ripple" / f"{name}_sample_{index}"
            folder.mkdir(parents=True)
            write(folder / "ripple_ac.dat", ripple)
            write(folder / "post.log", "rej_1mhz_db = 46.0\nrej_20mhz_db = 40.0\n")
    for index in (1, 2):
        for name in ("tt", "tt_narrow_1"):
            folder = spec / "ripple_tran" / f"{name}_sample_{index}"
            folder.mkdir(parents=True)
            write(folder / "post.log", "tran_rej_1mhz_db = 46.5\ntran_rej_20mhz_db = 40.3\n")
    for corner in plots.CORNERS:
        (spec / "startup" / corner).mkdir(parents=True)
        write(spec / "startup" / corner / "startup.dat", " time i_tail\n 0 0\n 2e-6 1e-5\n 2e-5 3e-5\n")
    idd_run(spec, "tt", 1.98)
    idd_run(spec, "tt_narrow_1", 0.74)
    return spec


def test_whole_run_draws_both_modes_then_fails_on_the_mode_bench(tmp_path, capsys):
    spec = whole_run(tmp_path / "run")
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "run"), "--out", str(out)]) == 1
    assert "mode" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == [
        "inband_gain.rst", "irr_corners.png", "irr_mismatch.png", "irr_narrow_corners.png", "ripple.png",
        "ripple_narrow.png", "startup.png", "supply_current.rst"]
    mode_runs(spec)
    assert plots.main([str(tmp_path / "run"), "--out", str(out)]) == 0
    assert (out / "mode_switch.png").is_file()


def test_whole_run_without_the_narrow_ripple_fails(tmp_path, capsys):
    spec = whole_run(tmp_path / "run")
    for folder in (spec / "ripple").glob("tt_narrow_1_sample_*"):
        (folder / "post.log").unlink()
        (folder / "ripple_ac.dat").unlink()
        folder.rmdir()
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "plots")]) == 1
    assert "narrow-mode samples missing: 1, 2" in capsys.readouterr().err


def test_whole_run_without_the_narrow_transient_check_fails(tmp_path, capsys):
    spec = whole_run(tmp_path / "run")
    mode_runs(spec)
    for index in (1, 2):
        for path in (spec / "ripple_tran" / f"tt_narrow_1_sample_{index}").iterdir():
            path.unlink()
        (spec / "ripple_tran" / f"tt_narrow_1_sample_{index}").rmdir()
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "plots")]) == 1
    assert "no sample runs" in capsys.readouterr().err
