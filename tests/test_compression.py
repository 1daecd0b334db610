"""Known-answer tests of the compression point and the intercept (scripts/measure.py, scripts/model_fit.py)."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import compression_check  # noqa: E402
import measure  # noqa: E402
import model_fit as fit  # noqa: E402

CUBIC = os.path.join(ROOT, "tests", "cases", "compression", "cubic.tran")
# one tone through y = a1*x + a3*x^3 has the gain a1*(1 + 3/4*(a3/a1)*A^2)
ONE_DB = 4 / 3 * (1 - 10 ** (-1 / 20))


def run(capsys, *argv):
    code = measure.main(list(argv))
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def cubic_gain(amplitude, a1, a3):
    return a1 * (1 + 0.75 * a3 / a1 * np.asarray(amplitude) ** 2)


# compression point

@pytest.mark.parametrize("a1, a3", [(1.0, -5.0), (1.8, -9.0), (0.7, -20.0)])
@pytest.mark.parametrize("offset_db", [0.0, 0.5, 1.3])
def test_pure_cubic_compresses_1db_at_its_known_amplitude(a1, a3, offset_db):
    known = math.sqrt(ONE_DB * abs(a1 / a3))
    assert known == pytest.approx(math.sqrt(0.145 * abs(a1 / a3)), rel=1e-4)
    # 2 dB steps, placed anywhere about the point
    amplitudes = known * 10 ** ((np.arange(-8, 3) * 2 - offset_db) / 20)
    result = measure.compression_point(amplitudes, cubic_gain(amplitudes, a1, a3), a1)
    assert 20 * math.log10(result["p1db_vpk"] / known) == pytest.approx(0.0, abs=0.01)
    assert result["compression_db"] == pytest.approx(20 * np.log10(cubic_gain(amplitudes, a1, a3) / a1))


def test_expansion_below_the_point_interpolates_in_db():
    # +0.1 dB then -1.9 dB: linear in dB, the point is 1.1/2 of the way from 0.1 V to 0.2 V in dB
    gains = 10 ** (np.array([0.1, -1.9]) / 20)
    result = measure.compression_point([0.1, 0.2], gains, 1.0)
    expected = 10 ** ((-20 + 0.55 * 20 * math.log10(2)) / 20)
    assert result["p1db_vpk"] == pytest.approx(expected, rel=1e-12)


def test_compression_that_never_reaches_1db_fails():
    amplitudes = np.array([0.01, 0.02, 0.04])
    with pytest.raises(measure.MeasureError, match="never falls 1 dB"):
        measure.compression_point(amplitudes, cubic_gain(amplitudes, 1.0, -5.0), 1.0)


def test_compression_past_the_point_at_the_first_level_fails():
    amplitudes = np.array([0.3, 0.4])
    with pytest.raises(measure.MeasureError, match="past the 1 dB point"):
        measure.compression_point(amplitudes, cubic_gain(amplitudes, 1.0, -5.0), 1.0)


def test_compression_refuses_bad_sweeps():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.compression_point([0.2, 0.1, 0.3], [1.0, 0.95, 0.8], 1.0)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.compression_point([0.1, 0.2], [1.0, np.nan], 1.0)
    with pytest.raises(measure.MeasureError, match="is zero"):
        measure.compression_point([0.1, 0.2], [1.0, 0.5], 0.0)
    with pytest.raises(measure.MeasureError, match="at least two levels"):
        measure.compression_point([0.1], [0.5], 1.0)


def test_level_windows_end_each_hold():
    windows = np.array(measure.level_windows(1.5e-6, 1e-6, 0.5e-6, 3))
    assert windows == pytest.approx(np.array([(2e-6, 2.5e-6), (3e-6, 3.5e-6), (4e-6, 4.5e-6)]), rel=1e-12)
    with pytest.raises(measure.MeasureError, match="does not fit"):
        measure.level_windows(1.5e-6, 1e-6, 1.5e-6, 3)


# the compression sub-command on a stepped transient

LEVELS = ["--tone", "8e6", "--reference", "1e-6:1.5e-6", "--window", "0.5e-6"]


def test_compression_of_a_stepped_cubic(capsys):
    code, figures, _ = run(capsys, "compression", CUBIC, *LEVELS, "--levels", "1.5e-6:1e-6:8")
    assert code == 0
    assert 20 * math.log10(figures["p1db_vpk"] / math.sqrt(ONE_DB * 1.8 / 9.0)) == pytest.approx(0.0, abs=0.01)
    # the reference at 5 mV is compressed by 0.0008 dB
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.8), abs=0.001)
    # figures are printed to six digits
    assert figures["level1_vpk"] == pytest.approx(0.06, rel=1e-5)
    assert figures["level8_vpk"] == pytest.approx(0.06 * 10 ** (14 / 20), rel=1e-5)
    assert figures["level8_compression_db"] == pytest.approx(20 * math.log10(cubic_gain(figures["level8_vpk"], 1.8,
                                                                                         -9.0) / 1.8), abs=0.001)


@pytest.mark.parametrize("levels, message", [
    ("1.5e-6:1e-6:4", "never falls 1 dB"),
    ("6.5e-6:1e-6:3", "past the 1 dB point"),
    ("1.5e-6:1e-6:9", "holds only 0 samples"),
])
def test_compression_sub_command_fails(capsys, levels, message):
    code, figures, error = run(capsys, "compression", CUBIC, *LEVELS, "--levels", levels)
    assert code == 1 and figures == {}
    assert message in error


# intercept

def test_pure_cubic_intercept_at_its_known_amplitude():
    a1, a3 = 1.8, -9.0
    time = np.arange(0.0, 10e-6 - 1e-13, 0.5e-9)
    vin = 0.002 * (np.cos(2 * math.pi * 15.9e6 * time) + np.cos(2 * math.pi * 16.1e6 * time))
    record = {"time": time, "vin_i": vin, "vin_q": 0 * time, "vout": a1 * vin + a3 * vin ** 3}
    result = fit.model_intercept(record, (15.9e6, 16.1e6), (0.0, 10e-6))
    assert result["iip3_vpk"] == pytest.approx(math.sqrt(4 / 3 * abs(a1 / a3)), rel=1e-4)


# the transistors against the model

def runs_folder(tmp_path, model, transistors):
    for bench, log, value in (("model", "command.log", model), ("compression", "post.log", transistors)):
        if value is not None:
            folder = tmp_path / bench / "slow_cold"
            folder.mkdir(parents=True)
            (folder / log).write_text(f"iip3_vpk = 0.23\np1db_vpk = {value}\n")
    return str(tmp_path)


@pytest.mark.parametrize("transistors, code", [(0.11, 0), (0.0892, 0), (0.113, 1), (0.2, 1)])
def test_check_holds_the_transistors_to_the_model(tmp_path, capsys, transistors, code):
    runs = runs_folder(tmp_path, 0.1, transistors)
    assert compression_check.main([runs, "--corner", "slow_cold", "--pair", "model=compression", "--within", "1"]) == code
    output = capsys.readouterr().out
    assert f"{20 * math.log10(transistors / 0.1):+.2f} dB" in output and "0.1000 V -23.01 dBV" in output


def test_check_fails_without_a_figure(tmp_path, capsys):
    runs = runs_folder(tmp_path, 0.1, None)
    assert compression_check.main([runs, "--corner", "slow_cold", "--pair", "model=compression", "--within", "1"]) == 1
    assert "no run of compression at slow_cold" in capsys.readouterr().err
