import pathlib
import sys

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


@pytest.mark.parametrize("falling", [True, False])
def test_inband_ripple_both_orders(tmp_path, falling):
    spec = tmp_path / "spec"
    points = [(5e6, 9.0), (6e6, 2.0), (16e6, 1.5), (26e6, 1.0), (30e6, 0.1)]
    if not falling:
        points = [(5e6, 0.1), (6e6, 1.0), (16e6, 1.5), (26e6, 2.0), (30e6, 9.0)]
    for corner in plots.CORNERS:
        irr_sweep(spec / "irr" / corner, points)
    table = plots.inband(spec)
    row = [line for line in table.splitlines() if line.startswith("tt ")][0].split()
    # 20*log10(2) - 20*log10(1) = 6.02 dB; the 5 and 30 MHz points lie outside the band
    assert float(row[5]) == pytest.approx(6.02, abs=0.01)
    assert float(row[2]) == (6.0 if falling else 26.0)


def test_inband_short_sweep_fails(tmp_path):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        irr_sweep(spec / "irr" / corner, [(6e6, 2.0), (16e6, 1.5), (20e6, 1.2)])
    with pytest.raises(plots.PlotError):
        plots.inband(spec)
