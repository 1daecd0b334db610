"""Known-answer tests of the model fit (scripts/model_fit.py) and of pawphase_model in Icarus."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
MODEL = os.path.join(ROOT, "rtl", "pawphase_model.sv")
SWEEP = np.logspace(6, 8, 101)

STAGE_16 = dict(a=0.85, pole_hz=16e6, floor=0.0, coupling_hz=0.2e6, load_zero_hz=17.6e6, load_pole_hz=14.4e6,
                parasitic_hz=300e6)
STAGE_5 = dict(a=0.81, pole_hz=5e6, floor=0.04, coupling_hz=0.3e6, load_zero_hz=5.6e6, load_pole_hz=4.3e6,
               parasitic_hz=250e6)


def sweeps(stage, ratio=1.0):
    """I-driven and Q-driven responses of a stage as the stage bench reads them."""
    low, high = fit.stage_response(SWEEP, stage)
    return -low, -high, -ratio * low, ratio * high


# stage fit

@pytest.mark.parametrize("stage", [STAGE_16, STAGE_5])
def test_stage_fit_recovers_known_stage(stage):
    i_to_i, i_to_q, _, _ = sweeps(stage)
    result = fit.fit_stage(SWEEP, -i_to_i, -i_to_q, stage["pole_hz"] * 0.9)
    assert result["pole_hz"] == pytest.approx(stage["pole_hz"], rel=1e-6)
    assert result["floor"] == pytest.approx(stage["floor"], abs=1e-6)
    assert result["a"] == pytest.approx(stage["a"], rel=1e-4)
    assert result["coupling_hz"] == pytest.approx(stage["coupling_hz"], rel=1e-3)
    assert result["load_zero_hz"] == pytest.approx(stage["load_zero_hz"], rel=1e-3)
    assert result["load_pole_hz"] == pytest.approx(stage["load_pole_hz"], rel=1e-3)
    assert result["parasitic_hz"] == pytest.approx(stage["parasitic_hz"], rel=1e-2)
    assert result["residual"] < 1e-4


def test_stage_null_sits_at_pole_less_floor():
    # one stage fed the image sequence (Q lagging I) gives -H_L - jH_H on its I output
    frequency = np.linspace(4e6, 6e6, 20001)
    low, high = fit.stage_shape(frequency, 5e6, 0.04)
    null = frequency[np.argmin(np.abs(-low - 1j * high))]
    assert null == pytest.approx(5e6 * 0.96, rel=1e-3)


def test_stage_fit_sees_a_swapped_high_pass():
    i_to_i, i_to_q, _, _ = sweeps(STAGE_16)
    try:
        result = fit.fit_stage(SWEEP, -i_to_i, i_to_q, 16e6)
    except fit.FitError:
        return
    assert result["residual"] > model_bench.RESIDUAL_MAX or not 0 <= result["floor"] <= 0.3


def test_stage_fit_scales_with_gain():
    i_to_i, i_to_q, _, _ = sweeps(STAGE_16)
    result = fit.fit_stage(SWEEP, -2 * i_to_i, -2 * i_to_q, 16e6)
    assert result["a"] == pytest.approx(2 * STAGE_16["a"], rel=1e-4)


def test_stage_fit_refuses_bad_input():
    i_to_i, i_to_q, _, _ = sweeps(STAGE_16)
    garbled = -i_to_q.copy()
    garbled[40] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_stage(SWEEP, -i_to_i, garbled, 16e6)
    with pytest.raises(fit.FitError, match="at least 20 points"):
        fit.fit_stage(SWEEP[:10], -i_to_i[:10], -i_to_q[:10], 16e6)
    with pytest.raises(fit.FitError, match="does not span"):
        fit.fit_stage(SWEEP[:40], -i_to_i[:40], -i_to_q[:40], 16e6)


STAGE_16_Q = dict(STAGE_16, a=0.848, pole_hz=15.5e6, floor=0.012, coupling_hz=0.21e6, load_zero_hz=17.9e6,
                  parasitic_hz=310e6)


def test_stage_fit_takes_each_input_from_its_own_sweep():
    i_to_i, i_to_q, _, _ = sweeps(STAGE_16)
    _, _, q_to_q, q_to_i = sweeps(STAGE_16_Q)
    result = fit.fit_stage_inputs(SWEEP, i_to_i, i_to_q, q_to_q, q_to_i, 16e6)
    for side, stage in ((fit.input_fit(result, "i"), STAGE_16), (fit.input_fit(result, "q"), STAGE_16_Q)):
        assert side["pole_hz"] == pytest.approx(stage["pole_hz"], rel=1e-6)
        assert side["floor"] == pytest.approx(stage["floor"], abs=1e-6)
        assert side["a"] == pytest.approx(stage["a"], rel=1e-4)
        assert side["coupling_hz"] == pytest.approx(stage["coupling_hz"], rel=1e-3)
        assert side["load_zero_hz"] == pytest.approx(stage["load_zero_hz"], rel=1e-3)
        assert side["residual"] < 1e-4


def test_chain_response_of_a_symmetric_stage_is_unchanged_by_its_own_q_fit():
    stage = dict(STAGE_16, name="s3")
    alone = fit.chain_response(26e6, [stage], 1.0, -1)
    assert fit.chain_response(26e6, [dict(stage, q=dict(STAGE_16))], 1.0, -1) == pytest.approx(alone, rel=1e-12)
    assert abs(fit.chain_response(26e6, [dict(stage, q=STAGE_16_Q)], 1.0, -1) - alone) > 1e-3 * abs(alone)


# Q path against I

def test_quadrature_without_error():
    result = fit.fit_quadrature(*sweeps(STAGE_16))
    assert abs(result["gain_err"]) < 1e-12
    assert abs(result["phase_err_deg"]) < 1e-10


@pytest.mark.parametrize("gain_err, phase_deg", [(0.03, -2.0), (-0.05, 4.0)])
def test_quadrature_with_error(gain_err, phase_deg):
    ratio = (1 + gain_err) * np.exp(1j * math.radians(phase_deg))
    result = fit.fit_quadrature(*sweeps(STAGE_16, ratio))
    assert result["gain_err"] == pytest.approx(gain_err, abs=1e-9)
    assert result["phase_err_deg"] == pytest.approx(phase_deg, abs=1e-7)
    assert result["quadrature_residual"] < 1e-9


def test_quadrature_sees_a_swapped_q_path():
    i_to_i, i_to_q, q_to_q, q_to_i = sweeps(STAGE_16)
    result = fit.fit_quadrature(i_to_i, i_to_q, q_to_q, -q_to_i)
    assert result["quadrature_residual"] > model_bench.RESIDUAL_MAX


def test_quadrature_refuses_nan():
    i_to_i, i_to_q, q_to_q, q_to_i = sweeps(STAGE_16)
    q_to_i[3] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_quadrature(i_to_i, i_to_q, q_to_q, q_to_i)


# cubic terms from two tones

TONES = (15.5e6, 16.5e6)
WINDOW = (2e-6, 4e-6)


def two_tone(k3, amplitude=0.04, gate=0.9, gain=-0.85, stop=4e-6):
    time = np.arange(0.0, stop - 1e-13, 0.5e-9)
    drive = amplitude * (np.sin(2 * math.pi * TONES[0] * time) + np.sin(2 * math.pi * TONES[1] * time))
    inner = gate * drive
    return time, drive, gain * (inner - k3 * inner ** 3)


@pytest.mark.parametrize("k3", [6.0, 12.0, -3.0])
def test_cubic_fit_known_coefficient(k3):
    time, drive, output = two_tone(k3)
    result = fit.cubic_fit(time, drive, [(output, lambda at: -0.85), (0 * output, lambda at: 0j)], TONES, WINDOW,
                           gate=lambda at: 0.9, expected_amplitude=0.04)
    assert result["k3"] == pytest.approx(k3, rel=1e-6)
    assert result["cubic_residual"] < 1e-6
    assert result["amplitude"] == pytest.approx(0.04, rel=1e-9)


def test_cubic_fit_needs_the_gate():
    # leaving out a gate of 0.9 reads k3 low by 0.81
    time, drive, output = two_tone(6.0)
    result = fit.cubic_fit(time, drive, [(output, lambda at: -0.85 * 0.9)], TONES, WINDOW)
    assert result["k3"] == pytest.approx(6.0 * 0.81, rel=1e-6)


def test_cubic_fit_refuses_bad_records(tmp_path):
    time, drive, output = two_tone(6.0)
    garbled = output.copy()
    garbled[5000] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.cubic_fit(time, drive, [(garbled, lambda at: -0.85)], TONES, WINDOW)
    short_time, short_drive, short_output = two_tone(6.0, stop=3.5e-6)
    with pytest.raises(fit.MeasureError):
        fit.cubic_fit(short_time, short_drive, [(short_output, lambda at: -0.85)], TONES, WINDOW)
    with pytest.raises(fit.FitError, match="the bench sets"):
        fit.cubic_fit(time, drive, [(output, lambda at: -0.85)], TONES, WINDOW, expected_amplitude=0.08)
    with pytest.raises(fit.MeasureError, match="no such file"):
        fit.load_table(str(tmp_path / "s1_tones_high.dat"), ["time"])


def uneven_two_tone(k3, step, start=0.0, stop=2.6e-6, seed=3):
    # steps between 0.6 and 1 of the given one, as the simulator takes them after a start
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.6, 1.0, int(2 * (stop - start) / step)))])
    time = start + time[time <= stop - start]
    drive = 0.04 * (np.sin(2 * math.pi * TONES[0] * time) + np.sin(2 * math.pi * TONES[1] * time))
    return time, drive, -0.85 * (0.9 * drive - k3 * (0.9 * drive) ** 3)


def test_resample_reads_tones_from_uneven_steps():
    time, drive, output = uneven_two_tone(6.0, 2e-9)
    window = (0.5e-6, 2.5e-6)
    grid, (even_drive, even_output) = fit.resample(time, [drive, output], window, 1000)
    assert grid[0] == pytest.approx(0.5e-6, rel=1e-12)
    assert np.diff(grid) == pytest.approx(np.full(999, 2e-9), rel=1e-9)
    for frequency in TONES:
        assert abs(fit.tone(grid, even_drive, frequency, *window)) == pytest.approx(0.04, rel=1e-4)
    result = fit.cubic_fit(grid, even_drive, [(even_output, lambda at: -0.85)], TONES, window,
                           gate=lambda at: 0.9, expected_amplitude=0.04)
    assert result["k3"] == pytest.approx(6.0, rel=1e-3)


def test_resample_beats_linear_interpolation():
    # ngspice's linearize reads a tone low by (2 pi f h)^2/8 halfway between its points
    time = np.arange(0.0, 2.6e-6, 2e-9) + 1e-9
    drive = 0.04 * np.sin(2 * math.pi * 16.5e6 * time)
    window = (0.5e-6, 2.5e-6)
    grid, (even,) = fit.resample(time, [drive], window, 1000)
    linear = np.interp(grid, time, drive)
    assert abs(fit.tone(grid, even, 16.5e6, *window)) == pytest.approx(0.04, rel=1e-4)
    assert abs(fit.tone(grid, linear, 16.5e6, *window)) < 0.04 * (1 - 0.004)


def test_resample_refuses_bad_records():
    time, drive, _ = uneven_two_tone(6.0, 2e-9)
    with pytest.raises(fit.FitError, match="does not reach"):
        fit.resample(time, [drive], (0.5e-6, 2.7e-6), 1100)
    with pytest.raises(fit.FitError, match="does not reach"):
        fit.resample(time, [drive], (0.0, 2e-6), 1000)
    with pytest.raises(fit.FitError, match="do not rise"):
        fit.resample(time[::-1], [drive], (0.5e-6, 2.5e-6), 1000)
    garbled = drive.copy()
    garbled[50] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.resample(time, [garbled], (0.5e-6, 2.5e-6), 1000)


@pytest.mark.parametrize("mode", [model_bench.WIDE, model_bench.NARROW])
def test_tone_step_fills_the_window(mode):
    for name, _, tones, _, _ in mode.stages:
        step = model_bench.tone_step(tones)
        count = model_bench.TONE_WINDOW_S / step
        assert count == pytest.approx(round(count), abs=1e-9)
        assert 1 / (max(tones) * step) >= model_bench.STEPS_PER_PERIOD


@pytest.mark.parametrize("mode", [model_bench.WIDE, model_bench.NARROW])
def test_tones_straddle_the_poles_on_the_grid(mode):
    # whole periods of every tone and product in the 2 us window
    for name, pole, tones, _, _ in mode.stages:
        assert tones[0] < pole < tones[1]
        for frequency in (*tones, 2 * tones[0] - tones[1], 2 * tones[1] - tones[0]):
            assert frequency * model_bench.TONE_WINDOW_S == pytest.approx(round(frequency * model_bench.TONE_WINDOW_S))
    assert mode.irr_hz * model_bench.IRR_WINDOW == pytest.approx(round(mode.irr_hz * model_bench.IRR_WINDOW))


def test_narrow_stages_sit_at_half_the_wide_poles():
    for wide, narrow in zip(model_bench.STAGES, model_bench.NARROW_STAGES):
        assert narrow[0] == wide[0] and narrow[3:] == wide[3:]
        assert narrow[1] == pytest.approx(wide[1] / 2)
    assert model_bench.NARROW.irr_hz == pytest.approx(model_bench.WIDE.irr_hz / 2)
    assert model_bench.NARROW.stage_settle_s >= 2 * model_bench.WIDE.stage_settle_s


def test_stage_decks_carry_their_cells_and_coupling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    stage = model_bench.STAGES[0]
    (ac_deck, ac_outputs), = model_bench.stage_decks(str(tmp_path), stage)
    text = open(ac_deck).read()
    assert "xstage ip_i in_i ip_q in_q op_i on_i op_q on_q iref vcm vdd 0 pps_stage_5m" in text
    assert "pps_stage_8m5" in text and "Vlevel level 0 dc 0\n" in text
    assert ac_outputs == ["s1_ac_i.dat", "s1_ac_q.dat"]
    tone_decks = model_bench.stage_decks(str(tmp_path), stage, 215.5e3)
    assert [outputs for _, outputs in tone_decks] == [["s1_tones_high.dat"], ["s1_tones_low.dat"]]
    for deck, _ in tone_decks:
        text = open(deck).read()
        assert "coupling=2.155000e+05" in text
        step = model_bench.tone_step(stage[2])
        stop = model_bench.STAGE_SETTLE_S + model_bench.TONE_WINDOW_S + 2 * step
        assert f"tran {step:.6e} {stop:.6e} 0 {step:.6e}" in text
        assert ".param narrow=0\n" in text and "ac dec 50 1e6 100e6" in text


def test_narrow_decks_set_the_mode_pin(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    mode = model_bench.NARROW
    stage = mode.stages[1]
    (ac_deck, _), = model_bench.stage_decks(str(tmp_path), stage, mode=mode)
    text = open(ac_deck).read()
    assert ".param narrow=1\n" in text and text.count("ac dec 50 0.5e6 100e6") == 2
    assert "vcm pc narrow pps_bias" in text and "vcm_load pc_load narrow pps_bias" in text
    for deck, _ in model_bench.stage_decks(str(tmp_path), stage, 215.5e3, mode):
        text = open(deck).read()
        assert ".param first=4e+06 second=4.5e+06 coupling=2.155000e+05" in text
        step = model_bench.tone_step(stage[2])
        stop = mode.stage_settle_s + model_bench.TONE_WINDOW_S + 2 * step
        assert f"tran {step:.6e} {stop:.6e} 0 {step:.6e}" in text
    chain = model_bench.write_deck(str(tmp_path), "chain.sp", "chain.sp", model_bench.common_replacements(mode))
    text = open(chain).read()
    assert ".param narrow=1\n" in text and text.count("ac lin 3 12e6 14e6") == 2


def test_cubic_slope():
    high = {"amplitude": 0.04, "products": np.array([1e-4, 2e-4])}
    low = {"amplitude": 0.04 / math.sqrt(2), "products": high["products"] * 10 ** (-9 / 20)}
    step, error = fit.cubic_slope_db(high, low)
    assert step == pytest.approx(3.0103, abs=1e-4)
    assert error == pytest.approx(0.0103 * 3, abs=1e-3)
    low["products"] = high["products"] * np.array([10 ** (-9 / 20), 10 ** (-6 / 20)])
    assert fit.cubic_slope_db(high, low)[1] == pytest.approx(3.0309, abs=1e-3)


# image rejection of model records

def record(gain, phase=0.3, frequency=26e6, stop=1e-6, amplitude=0.01):
    time = np.arange(0.0, stop - 1e-13, 0.5e-9)
    vin_i = amplitude * np.cos(2 * math.pi * frequency * time)
    vout = gain * amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return {"time": time, "vin_i": vin_i, "vin_q": 0 * time, "vout": vout}


def test_model_irr_known_answer():
    result = fit.model_irr(record(2.0), record(0.02, phase=-1.0), 26e6, (0.0, 1e-6))
    assert result["irr_db"] == pytest.approx(40.0, abs=1e-6)
    assert result["gain_desired"] == pytest.approx(2.0, rel=1e-9)


def test_model_irr_swapped_sequence_fails():
    with pytest.raises(fit.FitError, match="swapped"):
        fit.model_irr(record(0.02), record(2.0), 26e6, (0.0, 1e-6))


def test_model_irr_refuses_bad_records(tmp_path):
    garbled = record(2.0)
    garbled["vout"][100] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.model_irr(garbled, record(0.02), 26e6, (0.0, 1e-6))
    with pytest.raises(fit.MeasureError):
        fit.model_irr(record(2.0, stop=0.5e-6), record(0.02), 26e6, (0.0, 1e-6))
    with pytest.raises(fit.MeasureError, match="no such file"):
        fit.read_record(str(tmp_path / "model_desired.dat"))
    with pytest.raises(fit.MeasureError, match="not numeric"):
        fit.read_record(os.path.join(CASES, "record_garbled.dat"))


# intercept of model records

def two_tone_record(products, amplitude=0.01, gain=2.0):
    time = np.arange(0.0, 10e-6 - 1e-13, 0.5e-9)
    vin_i = amplitude * (np.cos(2 * math.pi * 15.9e6 * time) + np.cos(2 * math.pi * 16.1e6 * time))
    vout = gain * vin_i + products[0] * np.cos(2 * math.pi * 15.7e6 * time) + \
        products[1] * np.cos(2 * math.pi * 16.3e6 * time)
    return {"time": time, "vin_i": vin_i, "vin_q": 0 * time, "vout": vout}


@pytest.mark.parametrize("products", [(1e-5, 4e-5), (4e-5, 1e-5)])
def test_model_intercept_takes_the_larger_product(products):
    result = fit.model_intercept(two_tone_record(products), (15.9e6, 16.1e6), (0.0, 10e-6))
    assert result["iip3_vpk"] == pytest.approx(0.01 * math.sqrt(0.02 / 4e-5), rel=1e-6)


def test_model_intercept_refuses_a_floor():
    with pytest.raises(fit.FitError, match="numerical floor"):
        fit.model_intercept(two_tone_record((1e-5, 0.0)), (15.9e6, 16.1e6), (0.0, 10e-6))


# pawphase_model in Icarus

def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not installed"


def compile_bench(tmp_path, bench, *options):
    icarus()
    binary = str(tmp_path / (bench + ".vvp"))
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", binary, MODEL, os.path.join(CASES, bench + ".sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


@pytest.mark.parametrize("floor", [0.0, 0.04])
def test_stage_model_matches_analytic_response(tmp_path, floor):
    binary = compile_bench(tmp_path, "tb_stage", f"-DFLOOR={floor}")
    stage = dict(STAGE_16, floor=floor)
    for frequency in (16e6, 26e6):
        path = str(tmp_path / f"stage_{frequency:g}.dat")
        result = subprocess.run(["vvp", "-n", binary, f"+frequency={frequency:g}", f"+out={path}"],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        table = fit.load_table(path, ["time", "vin_i", "out_i", "out_q"])
        window = (10e-6, 11e-6)
        drive = fit.tone(table["time"], table["vin_i"], frequency, *window)
        low, high = fit.stage_response(np.array([frequency]), stage)
        for name, expected in (("out_i", -low[0]), ("out_q", -high[0])):
            measured = fit.tone(table["time"], table[name], frequency, *window) / drive
            assert 20 * math.log10(abs(measured / expected)) == pytest.approx(0.0, abs=0.1)
            assert math.degrees(abs(np.angle(measured / expected))) < 1.0


def test_model_passes_desired_and_rejects_image(tmp_path):
    stages = []
    for name, pole in (("s1", 5.14e6), ("s2", 8.8e6), ("s3", 16.4e6), ("s4", 30.9e6)):
        stages.append(dict(name=name, a=0.86, pole_hz=pole, floor=0.034, coupling_hz=0.22e6,
                           load_zero_hz=1.09 * pole, load_pole_hz=pole, parasitic_hz=300e6, gain_err=0.0,
                           phase_err_deg=0.0, k3=0.0))
    icarus()
    model_bench.write_parameters(str(tmp_path / "pawphase_model_params.svh"),
                                 model_bench.model_parameters(stages, {"gain": 1.1, "k3": 0.0},
                                                              {"ib": 30e-6, "cm": 1.0, "vg": 0.66}), "test")
    binary = model_bench.compile_model(str(tmp_path))
    window = (model_bench.IRR_SETTLE, model_bench.IRR_SETTLE + model_bench.IRR_WINDOW)
    records = {sequence: model_bench.run_model(str(tmp_path), binary, f"sequence_{sequence}", (26e6,), 0.01,
                                               sequence, model_bench.IRR_SETTLE, model_bench.IRR_WINDOW)
               for sequence in (1, -1)}
    result = fit.model_irr(records[1], records[-1], 26e6, window)
    desired = fit.chain_response(26e6, stages, 1.1, 1)
    image = fit.chain_response(26e6, stages, 1.1, -1)
    assert abs(desired) > 10 * abs(image)
    assert result["irr_db"] == pytest.approx(20 * math.log10(abs(desired) / abs(image)), abs=0.1)
    assert 20 * math.log10(result["gain_desired"]) == pytest.approx(20 * math.log10(abs(desired)), abs=0.1)


def test_model_follows_a_q_input_of_its_own(tmp_path):
    # the Q inputs' poles 3% low and their floors 0.2 points high, as the drawn stages read
    stages = []
    for name, pole in (("s1", 5.14e6), ("s2", 8.8e6), ("s3", 16.4e6), ("s4", 30.9e6)):
        stage = dict(name=name, a=0.86, pole_hz=pole, floor=0.034, coupling_hz=0.22e6, load_zero_hz=1.09 * pole,
                     load_pole_hz=pole, parasitic_hz=300e6, k3=0.0)
        stage["q"] = dict(stage, a=0.858, pole_hz=0.97 * pole, floor=0.036, coupling_hz=0.23e6,
                          load_zero_hz=1.1 * pole, parasitic_hz=310e6)
        stages.append(stage)
    icarus()
    model_bench.write_parameters(str(tmp_path / "pawphase_model_params.svh"),
                                 model_bench.model_parameters(stages, {"gain": 1.1, "k3": 0.0},
                                                              {"ib": 30e-6, "cm": 1.0, "vg": 0.66}), "test")
    binary = model_bench.compile_model(str(tmp_path))
    window = (model_bench.IRR_SETTLE, model_bench.IRR_SETTLE + model_bench.IRR_WINDOW)
    records = {sequence: model_bench.run_model(str(tmp_path), binary, f"sequence_{sequence}", (26e6,), 0.01,
                                               sequence, model_bench.IRR_SETTLE, model_bench.IRR_WINDOW)
               for sequence in (1, -1)}
    result = fit.model_irr(records[1], records[-1], 26e6, window)
    desired = fit.chain_response(26e6, stages, 1.1, 1)
    image = fit.chain_response(26e6, stages, 1.1, -1)
    symmetric = [{key: value for key, value in stage.items() if key != "q"} for stage in stages]
    apart = 20 * math.log10(abs(desired) / abs(image)) - 20 * math.log10(
        abs(fit.chain_response(26e6, symmetric, 1.1, 1)) / abs(fit.chain_response(26e6, symmetric, 1.1, -1)))
    assert abs(apart) > 0.5
    assert result["irr_db"] == pytest.approx(20 * math.log10(abs(desired) / abs(image)), abs=0.1)


def test_model_test_pin(tmp_path):
    binary = compile_bench(tmp_path, "tb_test_pin")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert result.returncode == 0
    readings = dict(line.split() for line in result.stdout.splitlines() if len(line.split()) == 2)
    expected = {"0000": 0.0, "0100": 31e-6, "0010": 0.95, "0001": 0.62, "1000": 0.0, "1100": 12e-6, "1010": 0.97,
                "1001": 0.58}
    expected.update({f"{mode}{code}": -1.0 for mode in "01" for code in ("110", "101", "011", "111")})
    assert {code: float(value) for code, value in readings.items()} == pytest.approx(expected, abs=1e-12)


def model_stages(poles, pole_scale=1.0, a=0.86):
    stages = []
    for name, pole in zip(("s1", "s2", "s3", "s4"), poles):
        stages.append(dict(name=name, a=a, pole_hz=pole_scale * pole, floor=0.034, coupling_hz=0.22e6,
                           load_zero_hz=1.09 * pole_scale * pole, load_pole_hz=pole_scale * pole, parasitic_hz=300e6,
                           k3=0.0))
    return stages


def test_model_takes_each_mode_from_its_own_parameters(tmp_path):
    # the narrow set's poles at half, its gain and sum apart from the wide set's
    poles = (5.14e6, 8.8e6, 16.4e6, 30.9e6)
    wide = model_stages(poles)
    narrow = model_stages(poles, 0.5, a=0.8)
    test = {"ib": 30e-6, "cm": 1.0, "vg": 0.66}
    values = model_bench.model_parameters(wide, {"gain": 1.1, "k3": 0.0}, test)
    values.update(model_bench.model_parameters(narrow, {"gain": 1.3, "k3": 0.0}, dict(test, ib=11e-6),
                                               model_bench.NARROW))
    assert values["NARROW_S1_POLE_HZ"] == pytest.approx(2.57e6) and values["NARROW_TEST_IB_A"] == 11e-6
    icarus()
    model_bench.write_parameters(str(tmp_path / "pawphase_model_params.svh"), values, "test")
    binary = model_bench.compile_model(str(tmp_path))
    window = (model_bench.IRR_SETTLE, model_bench.IRR_SETTLE + model_bench.IRR_WINDOW)
    expected = []
    for mode, stages, gain in ((0, wide, 1.1), (1, narrow, 1.3)):
        records = {sequence: model_bench.run_model(str(tmp_path), binary, f"mode_{mode}_{sequence}", (13e6,), 0.01,
                                                   sequence, model_bench.IRR_SETTLE, model_bench.IRR_WINDOW, mode)
                   for sequence in (1, -1)}
        result = fit.model_irr(records[1], records[-1], 13e6, window)
        desired = fit.chain_response(13e6, stages, gain, 1)
        image = fit.chain_response(13e6, stages, gain, -1)
        expected.append(20 * math.log10(abs(desired) / abs(image)))
        assert result["irr_db"] == pytest.approx(expected[-1], abs=0.1)
        assert 20 * math.log10(result["gain_desired"]) == pytest.approx(20 * math.log10(abs(desired)), abs=0.1)
    # 48.6 dB wide against 44.5 dB narrow
    assert abs(expected[0] - expected[1]) > 2


# compression and intercept of the model, with a cubic in the sum alone

def sum_cubic_parameters(tmp_path, k3, gain, mode):
    """Linear stages and a sum whose paths each compress as y = x - k3*x^3."""
    poles = (5.14e6, 8.8e6, 16.4e6, 30.9e6)
    stages = model_stages(poles, 0.5 if mode.narrow else 1.0)
    values = model_bench.model_parameters(stages, {"gain": gain, "k3": k3}, {"ib": 30e-6, "cm": 1.0, "vg": 0.66},
                                          mode)
    model_bench.write_parameters(str(tmp_path / "pawphase_model_params.svh"), values, "test", mode)


def sum_input_amplitude(amplitude_at_sum, small_signal_gain, gain):
    # Q leads I by 90 degrees at the sum in the desired sequence, so the output is sqrt(2) times a path
    return amplitude_at_sum * gain * math.sqrt(2) / small_signal_gain


def test_model_compression_of_a_cubic_in_the_sum(tmp_path):
    icarus()
    sum_cubic_parameters(tmp_path, 6.0, 1.2, model_bench.WIDE)
    binary = model_bench.compile_model(str(tmp_path))
    # a rough intercept is enough to place the sweep
    result = model_bench.run_compression(str(tmp_path), binary, 0.4)
    known = sum_input_amplitude(math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) / 6.0), result["small_signal_gain"], 1.2)
    assert 20 * math.log10(result["p1db_vpk"] / known) == pytest.approx(0.0, abs=0.02)
    assert len(result["amplitudes"]) == 9
    assert 20 * math.log10(result["amplitudes"][-1] / result["amplitudes"][0]) == pytest.approx(16.0, abs=0.01)


def test_narrow_model_gives_intercept_and_compression(tmp_path):
    icarus()
    sum_cubic_parameters(tmp_path, 8.0, 1.3, model_bench.NARROW)
    log = []
    result = model_bench.run_models(str(tmp_path), log, model_bench.NARROW)
    # the sweep's first window holds the small-signal gain at 8 MHz
    record = fit.read_record(str(tmp_path / "model_compression.dat"))
    window = (model_bench.IIP3_SETTLE, model_bench.IIP3_SETTLE + model_bench.COMPRESSION_WINDOW)
    small_signal = fit.model_gain(record, 8e6, window)
    one_db = sum_input_amplitude(math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) / 8.0), small_signal, 1.3)
    intercept = sum_input_amplitude(math.sqrt(4 / 3 / 8.0), small_signal, 1.3)
    assert 20 * math.log10(result["p1db_vpk"] / one_db) == pytest.approx(0.0, abs=0.02)
    # the tones sit 0.1 MHz either side of 8 MHz, where the chain's gain differs by a few hundredths of a dB
    assert 20 * math.log10(result["iip3_vpk"] / intercept) == pytest.approx(0.0, abs=0.1)
    assert "at 7.9 and 8.1 MHz" in log[-1] and "1 dB compression" in log[-1]


@pytest.mark.parametrize("mode", [model_bench.WIDE, model_bench.NARROW])
def test_intercept_tones_and_products_in_band_on_the_window(mode):
    band = (6e6, 26e6) if mode is model_bench.WIDE else (3e6, 13e6)
    first, second = mode.iip3_tones
    assert first < mode.compression_hz < second
    for frequency in (first, second, 2 * first - second, 2 * second - first):
        assert band[0] < frequency < band[1]
        assert frequency * model_bench.IIP3_WINDOW == pytest.approx(round(frequency * model_bench.IIP3_WINDOW))
    for length in (model_bench.COMPRESSION_WINDOW, model_bench.COMPRESSION_HOLD):
        assert mode.compression_hz * length == pytest.approx(round(mode.compression_hz * length))


def test_compression_levels_span_the_point_under_the_intercept():
    start, ratio, count = model_bench.compression_levels(0.3)
    assert start == pytest.approx(0.3 * 10 ** (-18 / 20))
    assert 20 * math.log10(start * ratio ** (count - 1) / 0.3) == pytest.approx(-2.0)
    # a pure cubic's 1 dB point, 9.6 dB under its intercept, falls inside
    assert start < 0.3 * math.sqrt(0.145 * 3 / 4) < start * ratio ** (count - 1)
