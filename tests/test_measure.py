"""Known-answer tests of scripts/measure.py on the tables in tests/cases."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, *argv):
    code = measure.main(list(argv))
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# tone correlation

def test_tone_amplitude_and_phase():
    time = np.arange(0, 1000) * 1e-9
    signal = 0.01 * np.cos(2 * math.pi * 6e6 * time - 0.5) + 0.3 * np.cos(2 * math.pi * 11e6 * time)
    value = measure.tone(time, signal, 6e6, 0.0, 1e-6)
    assert abs(value) == pytest.approx(0.01, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.5, abs=1e-6)


def test_tone_refuses_part_periods():
    time = np.arange(0, 1000) * 1e-9
    with pytest.raises(measure.MeasureError, match="whole number of periods"):
        measure.tone(time, np.cos(2 * math.pi * 6.5e6 * time), 6.5e6, 0.0, 1e-6 - 1e-7)


def test_tone_refuses_uneven_samples():
    time = np.sort(np.concatenate([np.arange(0, 1000) * 1e-9, [0.5e-9]]))
    with pytest.raises(measure.MeasureError, match="evenly spaced"):
        measure.tone(time, np.cos(2 * math.pi * 6e6 * time), 6e6, 0.0, 1e-6)


# image rejection from AC

def test_irr_flat(capsys):
    code, figures = run(capsys, "irr", case("irr_flat.ac"))
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(33.9794, abs=1e-3)
    assert figures["irr16_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["gain16_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("name", ["irr_worst_low.ac", "irr_worst_high.ac"])
def test_irr_worst_in_either_place(capsys, name):
    code, figures = run(capsys, "irr", case(name))
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(30.0, abs=1e-3)


def test_irr_swapped_sequence_reads_negative(capsys):
    code, figures = run(capsys, "irr", case("irr_swapped.ac"))
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["irr16_db"] == pytest.approx(-40.0, abs=1e-3)


@pytest.mark.parametrize("name", ["irr_missing_column.ac", "irr_no_16mhz.ac", "irr_short_band.ac",
                                  "irr_garbled.ac", "no_such_table.ac"])
def test_irr_bad_input_fails(capsys, name):
    code, figures = run(capsys, "irr", case(name))
    assert code == 1
    assert figures == {}


# image rejection of tone pairs in a transient

@pytest.mark.parametrize("name, worst_tone", [("func_worst_11.tran", "irr_11mhz_db"),
                                              ("func_worst_26.tran", "irr_26mhz_db")])
def test_func_worst_tone_pair(capsys, name, worst_tone):
    code, figures = run(capsys, "func", case(name), "--tones", "6e6,11e6,17e6,26e6", "--window", "10e-6:11e-6")
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(38.0, abs=0.01)
    assert figures[worst_tone] == pytest.approx(38.0, abs=0.01)
    assert figures["irr_17mhz_db"] == pytest.approx(50.0, abs=0.01)
    assert figures["gain_6mhz_db"] == pytest.approx(6.0206, abs=0.01)


def test_func_swapped_sequence_reads_negative(capsys):
    code, figures = run(capsys, "func", case("func_swapped.tran"), "--tones", "6e6,11e6,17e6,26e6",
                        "--window", "10e-6:11e-6")
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(-50.0, abs=0.01)


def test_func_window_past_the_run_fails(capsys):
    code, _ = run(capsys, "func", case("func_worst_11.tran"), "--tones", "6e6,11e6,17e6,26e6",
                  "--window", "10e-6:12e-6")
    assert code == 1


def test_func_missing_column_fails(capsys):
    code, _ = run(capsys, "func", case("irr_flat.ac"), "--tones", "6e6", "--window", "10e-6:11e-6")
    assert code == 1


# supply ripple

def test_ripple_ac(capsys):
    code, figures = run(capsys, "ripple", case("ripple.ac"), "--frequencies", "1e6,20e6")
    assert code == 0
    assert figures["rej_1mhz_db"] == pytest.approx(66.0, abs=0.01)
    assert figures["rej_20mhz_db"] == pytest.approx(56.0, abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(-70.0, abs=0.01)
    assert figures["psrr_20mhz_db"] == pytest.approx(-50.0, abs=0.01)


def test_ripple_ac_missing_point_fails(capsys):
    code, figures = run(capsys, "ripple", case("ripple_no_20mhz.ac"), "--frequencies", "1e6,20e6")
    assert code == 1
    assert figures == {}


def test_ripple_ac_missing_column_fails(capsys):
    code, figures = run(capsys, "ripple", case("irr_flat.ac"), "--frequencies", "6e6")
    assert code == 1
    assert figures == {}


def ripple_tran(capsys, sweep, transient, frequencies=("1e6", "20e6")):
    tran = [argument for frequency in frequencies for argument in ("--tran", f"{frequency}={case(transient)}")]
    return run(capsys, "ripple_tran", case(sweep), *tran, "--amplitude", "0.05", "--window", "3e-6:5e-6")


def test_ripple_tran_agrees(capsys):
    code, figures = ripple_tran(capsys, "ripple.ac", "ripple.tran")
    assert code == 0
    assert figures["tran_rej_1mhz_db"] == pytest.approx(66.0, abs=0.01)
    assert figures["tran_rej_20mhz_db"] == pytest.approx(56.0, abs=0.01)
    assert figures["ac_rej_1mhz_db"] == pytest.approx(66.0, abs=0.01)
    assert figures["ac_rej_20mhz_db"] == pytest.approx(56.0, abs=0.01)
    assert figures["agree_1mhz_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["agree_20mhz_db"] == pytest.approx(0.0, abs=0.01)


def test_ripple_tran_apart(capsys):
    code, figures = ripple_tran(capsys, "ripple.ac", "ripple_apart.tran")
    assert code == 0
    assert figures["tran_rej_1mhz_db"] == pytest.approx(65.5, abs=0.01)
    assert figures["tran_rej_20mhz_db"] == pytest.approx(57.0, abs=0.01)
    assert figures["agree_1mhz_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["agree_20mhz_db"] == pytest.approx(1.0, abs=0.01)


def test_ripple_tran_wrong_amplitude_fails(capsys):
    code, _ = ripple_tran(capsys, "ripple.ac", "ripple_25mv.tran", ["1e6"])
    assert code == 1


def test_ripple_tran_missing_frequency_fails(capsys):
    code, _ = ripple_tran(capsys, "ripple.ac", "ripple.tran", ["25e6"])
    assert code == 1


def test_ripple_tran_missing_ac_point_fails(capsys):
    code, figures = ripple_tran(capsys, "ripple_no_20mhz.ac", "ripple.tran")
    assert code == 1
    assert figures == {}


# start-up

@pytest.mark.parametrize("name", ["startup_fast_slow.tran", "startup_slow_fast.tran"])
def test_startup_slowest_tail(capsys, name):
    code, figures = run(capsys, "startup", case(name), "--ramp-end", "2e-6", "--probes", "2")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(2 * math.log(50), abs=0.03)
    assert figures["tail_min_ua"] == pytest.approx(30.0, abs=0.01)


def test_startup_stuck_tail_reads_near_zero(capsys):
    code, figures = run(capsys, "startup", case("startup_stuck.tran"), "--ramp-end", "2e-6", "--probes", "2")
    assert code == 0
    assert figures["tail_min_ua"] == pytest.approx(0.001, abs=1e-4)


def test_startup_missing_probe_fails(capsys):
    code, _ = run(capsys, "startup", case("startup_fast_slow.tran"), "--ramp-end", "2e-6", "--probes", "3")
    assert code == 1


def test_startup_short_run_fails(capsys):
    code, _ = run(capsys, "startup", case("startup_short.tran"), "--ramp-end", "2e-6", "--probes", "2")
    assert code == 1


def test_startup_missing_file_fails(capsys):
    code, _ = run(capsys, "startup", case("no_such_run.tran"), "--ramp-end", "2e-6", "--probes", "2")
    assert code == 1


# window means and errors

def test_error_against_reference(capsys):
    code, figures = run(capsys, "error", case("testpin.tran"), "--check", "error_pct:pin_ua:tail_ua:10e-6:30e-6")
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.0, abs=0.01)


def test_error_swapped_reference_differs(capsys):
    code, figures = run(capsys, "error", case("testpin.tran"), "--check", "error_pct:tail_ua:pin_ua:10e-6:30e-6")
    assert code == 0
    assert figures["error_pct"] == pytest.approx(2.0408, abs=0.001)


def test_error_empty_window_fails(capsys):
    code, _ = run(capsys, "error", case("testpin.tran"), "--check", "error_pct:pin_ua:tail_ua:40e-6:41e-6")
    assert code == 1


def test_mean_scaled(capsys):
    code, figures = run(capsys, "mean", case("testpin.tran"), "--window", "10e-6:30e-6", "--scale", "1e-3",
                        "--figure", "tail_ma=tail_ua")
    assert code == 0
    assert figures["tail_ma"] == pytest.approx(0.03, rel=1e-6)
