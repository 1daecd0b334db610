#!/usr/bin/env python3
"""pawphase model bench: fit pawphase_model at one corner in one mode, run it in Icarus, compare it with the chain."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_fit as fit  # noqa: E402

TEMPLATES = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "rtl", "pawphase_model.sv")

# design poles, the two tones of each stage's cubic fit, the stage's cell and the cell that loads it
STAGES = [
    ("s1", 5.0e6, (4.5e6, 5.5e6), "pps_stage_5m", "pps_stage_8m5"),
    ("s2", 8.5e6, (8.0e6, 9.0e6), "pps_stage_8m5", "pps_stage_16m"),
    ("s3", 16.0e6, (15.5e6, 16.5e6), "pps_stage_16m", "pps_stage_30m"),
    ("s4", 30.0e6, (29.5e6, 30.5e6), "pps_stage_30m", "pps_stage_30m"),
]
# In narrow mode the 4.25 MHz stage's tones sit 0.25 MHz either side of its pole, so that they
# and their products stay on the 0.5 MHz grid.
NARROW_STAGES = [
    ("s1", 2.5e6, (2.0e6, 3.0e6), "pps_stage_5m", "pps_stage_8m5"),
    ("s2", 4.25e6, (4.0e6, 4.5e6), "pps_stage_8m5", "pps_stage_16m"),
    ("s3", 8.0e6, (7.5e6, 8.5e6), "pps_stage_16m", "pps_stage_30m"),
    ("s4", 15.0e6, (14.5e6, 15.5e6), "pps_stage_30m", "pps_stage_30m"),
]
SUM_TONES = (15.5e6, 16.5e6)
BENCH_TONE_V = 0.04
LOW_LEVEL = 1 / math.sqrt(2)

# two-tone transients
# Every tone and product sits on a 0.5 MHz grid, so the window is 2 us. The stages start their
# tones in the phase of their own fitted coupling corner and the sum in that of its typical one.
TONE_WINDOW_S = 2e-6
STAGE_SETTLE_S = 0.5e-6
SUM_SETTLE_S = 1e-6
STEPS_PER_PERIOD = 32

# model runs
# The model's slowest pole is a stage's coupling corner, near 220 kHz at tt and 140 kHz at
# slow_cold, and 3 us settle what the tones' start leaves there to under 0.1 % of a tone.
IRR_HZ = 26e6
IRR_SETTLE = 3e-6
IRR_WINDOW = 2e-6
IIP3_VPK = 0.01
IIP3_SETTLE = 3e-6
IIP3_WINDOW = 10e-6

# one-tone compression sweep
# One desired-sequence tone steps up in level within one run. Each level's gain is read against
# the small-signal gain, and the 1 dB point is interpolated between the two levels either side
# of 1 dB down. A sweep that never falls 1 dB, or has already fallen 1 dB at its first level,
# fails the bench. The small-signal gain comes from 1 mV, 1e-4 dB compressed, after the same
# 3 us to settle. The levels rise in 2 dB steps from 18 to 2 dB under the model's IIP3 at the
# same corner and mode, so that they bracket the 1 dB point (7.4 to 7.9 dB under the IIP3 at the
# three corners in both modes) and stop short of where the model's cubics turn over, about 5 dB
# above the IIP3. A level's start leaves the coupling corners a step of about 1 % of the level,
# which reads under 0.001 dB on the tone, so each level needs only the stages' poles to settle:
# 0.25 us, then 0.5 us read.
COMPRESSION_REFERENCE_VPK = 1e-3
COMPRESSION_SPAN_DB = (-18, -2)
COMPRESSION_STEP_DB = 2
COMPRESSION_HOLD = 0.75e-6
COMPRESSION_WINDOW = 0.5e-6

# limits of a physical fit
RESIDUAL_MAX = 0.02
SHAPE_RESIDUAL_MAX = 0.01
CUBIC_RESIDUAL_MAX = 0.35
SUM_CUBIC_RESIDUAL_MAX = 0.2
K3_MAX = 100.0
SLOPE_TOLERANCE_DB = 1.0


@dataclass(frozen=True)
class Mode:
    narrow: int
    stages: list
    sweep_start: str
    stage_settle_s: float
    sum_tones: tuple
    sum_settle_s: float
    irr_hz: float
    chain_sweep: tuple
    test_ib_ua: tuple
    iip3_tones: tuple
    compression_hz: float
    prefix: str


WIDE = Mode(narrow=0, stages=STAGES, sweep_start="1e6", stage_settle_s=STAGE_SETTLE_S, sum_tones=SUM_TONES,
            sum_settle_s=SUM_SETTLE_S, irr_hz=IRR_HZ, chain_sweep=("25e6", "27e6"), test_ib_ua=(10, 60),
            iip3_tones=(15.9e6, 16.1e6), compression_hz=16e6, prefix="")

# narrow mode
# What the tones' start leaves decays with the coupling corners, which the mode does not move,
# but the products fall at half the frequency and read more of it. The 2.5 MHz stage's lower
# product at 1 MHz reads the most, so stages and sum settle for 2 us. In runs of that stage and
# the sum with 3 us to settle (extracted stages), k3 after 2 us is within 0.5 % of k3 after 3 us
# at slow_cold and fast_hot, and after 1 us up to 1.2 % off. The model's slowest pole is still
# a coupling corner, so it keeps its 3 us, and 2 us hold 26 periods at 13 MHz. The sweeps start
# at 0.5 MHz to reach a quarter of the 2.5 MHz pole, and the unit current falls to about 11 uA
# at tt. The two tones of the IIP3 sit 0.1 MHz either side of 8 MHz, so that they and their
# products (7.7 and 8.3 MHz) stay in band and on the wide mode's 10 us window.
NARROW = Mode(narrow=1, stages=NARROW_STAGES, sweep_start="0.5e6", stage_settle_s=2e-6, sum_tones=(7.5e6, 8.5e6),
              sum_settle_s=2e-6, irr_hz=13e6, chain_sweep=("12e6", "14e6"), test_ib_ua=(4, 25),
              iip3_tones=(7.9e6, 8.1e6), compression_hz=8e6, prefix="NARROW_")


class BenchError(Exception):
    pass


def require(name, value, low, high, what=""):
    if not (np.isfinite(value) and low <= value <= high):
        raise BenchError(f"{name} = {value:.6g} is outside {low:g} to {high:g}{what}")


# decks

def write_deck(work, template, deck, replacements):
    with open(os.path.join(TEMPLATES, template)) as handle:
        text = handle.read()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: placeholders left: {', '.join(sorted(set(left)))}")
    path = os.path.join(work, deck)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(work, deck, outputs):
    log = os.path.splitext(deck)[0] + ".log"
    with open(os.path.join(work, log), "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(work, log)) as handle:
        text = handle.read()
    problem = re.search(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$", text)
    if code != 0 or problem:
        detail = problem.group(0).strip() if problem else f"exit code {code}"
        raise BenchError(f"{deck}: simulation failed: {detail} (see {log})")
    for name in outputs:
        if not os.path.isfile(os.path.join(work, name)):
            raise BenchError(f"{deck}: {name} was not written (see {log})")


def tone_step(tones):
    """The transient's step: a whole number of steps in the window, at least 32 a period of the upper tone."""
    return TONE_WINDOW_S / math.ceil(TONE_WINDOW_S * max(tones) * STEPS_PER_PERIOD)


def run_decks(work, jobs):
    # two ngspice runs at once, in the order given
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_deck, work, os.path.basename(deck), outputs) for deck, outputs in jobs]
        for run in runs:
            run.result()


def common_replacements(mode=WIDE):
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
        "NARROW": str(mode.narrow),
        "SWEEP_START": mode.sweep_start,
        "CHAIN_START": mode.chain_sweep[0],
        "CHAIN_STOP": mode.chain_sweep[1],
    }


def stage_decks(work, stage, coupling_hz=None, mode=WIDE):
    """The AC deck of one stage, or with its fitted coupling corner its two tone decks."""
    name, _, tones, cell, load = stage
    step = tone_step(tones)
    values = dict(common_replacements(mode), NAME=name, CELL=cell, LOAD=load, FIRST=f"{tones[0]:g}",
                  SECOND=f"{tones[1]:g}", STEP=f"{step:.6e}",
                  STOP=f"{mode.stage_settle_s + TONE_WINDOW_S + 2 * step:.6e}")
    if coupling_hz is None:
        return [(write_deck(work, "stage.sp", f"{name}_ac.sp", dict(values, COUPLING="0", LEVEL="0", RUN_AC="1",
                                                                         RUN_TONES="0", TAG="none")),
                 [f"{name}_ac_i.dat", f"{name}_ac_q.dat"])]
    return [(write_deck(work, "stage.sp", f"{name}_{tag}.sp", dict(values, COUPLING=f"{coupling_hz:.6e}",
                                                                    LEVEL=f"{level:.8f}", RUN_AC="0",
                                                                    RUN_TONES="1", TAG=tag)),
             [f"{name}_tones_{tag}.dat"])
            for tag, level in (("high", 1.0), ("low", LOW_LEVEL))]


def simulate_sweeps(work, mode=WIDE):
    run_decks(work, [job for stage in mode.stages for job in stage_decks(work, stage, mode=mode)])


def simulate_rest(work, stages, mode=WIDE):
    """The stages' two tones from their fitted coupling corners, the sum and the chain."""
    step = tone_step(mode.sum_tones)
    # the fastest stage takes the most steps, so it goes first
    jobs = [job for stage, fitted in reversed(list(zip(mode.stages, stages)))
            for job in stage_decks(work, stage, fitted["coupling_hz"], mode)]
    jobs += [
        (write_deck(work, "sum.sp", "sum.sp", dict(common_replacements(mode), FIRST=f"{mode.sum_tones[0]:g}",
                                                   SECOND=f"{mode.sum_tones[1]:g}", STEP=f"{step:.6e}",
                                                   STOP=f"{mode.sum_settle_s + TONE_WINDOW_S + 2 * step:.6e}",
                                                   LOW_LEVEL=f"{LOW_LEVEL:.8f}")),
         ["sum_ac_i.dat", "sum_ac_q.dat", "sum_tones_high.dat", "sum_tones_low.dat"]),
        (write_deck(work, "chain.sp", "chain.sp", common_replacements(mode)),
         ["chain_op.dat", "chain_desired.dat", "chain_image.dat"]),
    ]
    run_decks(work, jobs)


def tone_record(path, columns, tones, settle):
    """A two-tone record on an even grid over its window, from the simulator's own points."""
    table = fit.load_table(path, ["time"] + columns)
    window = (settle, settle + TONE_WINDOW_S)
    count = round(TONE_WINDOW_S / tone_step(tones))
    time, values = fit.resample(table["time"], [table[name] for name in columns], window, count)
    return dict(zip(columns, values), time=time), window


# fits

def complex_columns(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def fit_stages(work, log, mode=WIDE):
    """Each stage's poles, gains, floors, coupling corners, load doublets and Q path, from its AC sweeps."""
    stages = []
    for name, design_hz, _, _, _ in mode.stages:
        sweep_i = fit.load_table(os.path.join(work, f"{name}_ac_i.dat"),
                                 ["frequency"] + [f"{kind}_{part}" for kind in ("ii", "iq") for part in ("re", "im")])
        sweep_q = fit.load_table(os.path.join(work, f"{name}_ac_q.dat"),
                                 ["frequency"] + [f"{kind}_{part}" for kind in ("qq", "qi") for part in ("re", "im")])
        frequency = sweep_i["frequency"]
        if len(frequency) != len(sweep_q["frequency"]) or not np.allclose(frequency, sweep_q["frequency"], rtol=1e-9):
            raise BenchError(f"{name}: the I-driven and Q-driven sweeps have different frequencies")
        i_to_i = complex_columns(sweep_i, "ii")
        i_to_q = complex_columns(sweep_i, "iq")
        q_to_q = complex_columns(sweep_q, "qq")
        q_to_i = complex_columns(sweep_q, "qi")
        stage = fit.fit_stage_inputs(frequency, i_to_i, i_to_q, q_to_q, q_to_i, design_hz)
        stage.update(fit.fit_quadrature(i_to_i, i_to_q, q_to_q, q_to_i))

        for drive in ("i", "q"):
            side = fit.input_fit(stage, drive)
            label = f"{name}_{drive}"
            require(f"{label}_pole_mhz", side["pole_hz"] / 1e6, design_hz / 2e6, design_hz * 2 / 1e6,
                    f" MHz (design {design_hz / 1e6:g} MHz)")
            require(f"{label}_a", side["a"], 0.5, 1.2)
            require(f"{label}_floor", side["floor"], 0.0, 0.3, " of the pole")
            require(f"{label}_coupling_khz", side["coupling_hz"] / 1e3, 20, 1000, " kHz")
            require(f"{label}_load_doublet", side["load_zero_hz"] / side["load_pole_hz"], 0.5, 2.0,
                    " (zero over pole)")
            for corner in ("load_zero_hz", "load_pole_hz"):
                require(f"{label}_{corner}", side[corner] / side["pole_hz"], 0.25, 4.0, " of the stage's pole")
            require(f"{label}_parasitic_mhz", side["parasitic_hz"] / 1e6, 100, 10000, " MHz")
            require(f"{label}_shape_residual", side["shape_residual"], 0.0, SHAPE_RESIDUAL_MAX)
            require(f"{label}_residual", side["residual"], 0.0, RESIDUAL_MAX)
        require(f"{name}_gain_err_pct", 100 * stage["gain_err"], -10, 10, " %")
        require(f"{name}_phase_err_deg", stage["phase_err_deg"], -10, 10, " degrees")
        require(f"{name}_quadrature_residual", stage["quadrature_residual"], 0.0, RESIDUAL_MAX)
        stage["name"] = name
        stages.append(stage)
        for drive in ("i", "q"):
            side = fit.input_fit(stage, drive)
            log.append(f"{name} {drive.upper()} input: A {side['a']:.4f}, pole {side['pole_hz'] / 1e6:.4f} MHz, floor "
                       f"{100 * side['floor']:.3f} %, coupling {side['coupling_hz'] / 1e3:.1f} kHz, load doublet "
                       f"{side['load_zero_hz'] / 1e6:.3f}/{side['load_pole_hz'] / 1e6:.3f} MHz, parasitic pole "
                       f"{side['parasitic_hz'] / 1e6:.1f} MHz, residual {100 * side['residual']:.3f} % (shape "
                       f"{100 * side['shape_residual']:.3f} %)")
    return stages


def fit_stage_cubics(work, stages, log, mode=WIDE):
    """Each stage's cubic term from its two-tone records at two levels."""
    for (name, _, tones, _, _), stage in zip(mode.stages, stages):
        # cubic of the common-source pair, seen on the I outputs through the output node
        def gate(at, stage=stage):
            return complex(fit.stage_gate(at, stage["coupling_hz"]))

        def to_low_pass(at, stage=stage):
            return complex(-stage["a"] * fit.stage_output(at, stage["load_zero_hz"], stage["load_pole_hz"],
                                                          stage["parasitic_hz"]))

        cubic = {}
        for level, expected in (("high", BENCH_TONE_V), ("low", BENCH_TONE_V * LOW_LEVEL)):
            record, window = tone_record(os.path.join(work, f"{name}_tones_{level}.dat"), ["vin", "out_i", "out_q"],
                                         tones, mode.stage_settle_s)
            cubic[level] = fit.cubic_fit(record["time"], record["vin"],
                                         [(record["out_i"], to_low_pass), (record["out_q"], lambda at: 0j)],
                                         tones, window, gate=gate, expected_amplitude=expected)
            require(f"{name}_k3_{level}", cubic[level]["k3"], 1e-6, K3_MAX, " per V^2")
            require(f"{name}_cubic_residual_{level}", cubic[level]["cubic_residual"], 0.0, CUBIC_RESIDUAL_MAX)
        step_db, slope_error_db = fit.cubic_slope_db(cubic["high"], cubic["low"])
        require(f"{name}_tone_step_db", step_db, 2.9, 3.1, " dB")
        require(f"{name}_im3_slope_error_db", slope_error_db, 0.0, SLOPE_TOLERANCE_DB, " dB off the cubic 9 dB")
        stage["k3"] = cubic["low"]["k3"]
        stage["cubic_residual"] = cubic["low"]["cubic_residual"]
        stage["k3_high"] = cubic["high"]["k3"]
        log.append(f"{name}: Q path against I {100 * stage['gain_err']:+.4f} %, {stage['phase_err_deg']:+.4f} deg, "
                   f"residual {100 * stage['quadrature_residual']:.3f} %; k3 {stage['k3_high']:.4f} at "
                   f"{1e3 * cubic['high']['amplitude']:.2f} mV and {stage['k3']:.4f} at "
                   f"{1e3 * cubic['low']['amplitude']:.2f} mV a tone, residual {stage['cubic_residual']:.3f}, "
                   f"products {slope_error_db:.2f} dB off the cubic slope")


def fit_sum(work, log, mode=WIDE):
    path_i = fit.load_table(os.path.join(work, "sum_ac_i.dat"), ["frequency", "i_re", "i_im"])
    path_q = fit.load_table(os.path.join(work, "sum_ac_q.dat"), ["frequency", "q_re", "q_im"])
    frequency = path_i["frequency"]
    gain_i = complex_columns(path_i, "i")
    gain_q = complex_columns(path_q, "q")
    fit.check_finite("sum response", gain_i, gain_q)
    centre = sum(mode.sum_tones) / 2
    at_centre = fit.interpolate(frequency, gain_i, centre)
    for at in (centre, mode.irr_hz):
        ratio = fit.interpolate(path_q["frequency"], gain_q, at) / fit.interpolate(frequency, gain_i, at)
        require(f"sum_q_gain_err_pct_{at / 1e6:g}mhz", 100 * (abs(ratio) - 1), -10, 10, " %")
        require(f"sum_q_phase_err_deg_{at / 1e6:g}mhz", math.degrees(np.angle(ratio)), -10, 10, " degrees")
    gain = (abs(at_centre) + abs(fit.interpolate(path_q["frequency"], gain_q, centre))) / 2
    require("sum_gain", gain, 0.5, 2.0)

    def transfer(at):
        return fit.interpolate(frequency, gain_i, at)

    cubic = {}
    for level, expected in (("high", BENCH_TONE_V), ("low", BENCH_TONE_V * LOW_LEVEL)):
        record, window = tone_record(os.path.join(work, f"sum_tones_{level}.dat"), ["vin", "vout"],
                                     mode.sum_tones, mode.sum_settle_s)
        cubic[level] = fit.cubic_fit(record["time"], record["vin"], [(record["vout"], transfer)], mode.sum_tones,
                                     window, expected_amplitude=expected)
        require(f"sum_k3_{level}", cubic[level]["k3"], 1e-6, K3_MAX, " per V^2")
        require(f"sum_cubic_residual_{level}", cubic[level]["cubic_residual"], 0.0, SUM_CUBIC_RESIDUAL_MAX)
    step_db, slope_error_db = fit.cubic_slope_db(cubic["high"], cubic["low"])
    require("sum_tone_step_db", step_db, 2.9, 3.1, " dB")
    require("sum_im3_slope_error_db", slope_error_db, 0.0, SLOPE_TOLERANCE_DB, " dB off the cubic 9 dB")
    log.append(f"sum: gain {gain:.4f} at {centre / 1e6:g} MHz, k3 {cubic['high']['k3']:.4f} and "
               f"{cubic['low']['k3']:.4f}, residual {cubic['low']['cubic_residual']:.3f}, products {slope_error_db:.2f} dB off the cubic slope")
    return {"gain": gain, "k3": cubic["low"]["k3"]}


def read_chain(work, log, mode=WIDE):
    levels = fit.load_row(os.path.join(work, "chain_op.dat"), ["output_cm_v", "diode_gate_v", "tail_unit_a"])
    desired = fit.load_table(os.path.join(work, "chain_desired.dat"), ["frequency", "desired_re", "desired_im"])
    image = fit.load_table(os.path.join(work, "chain_image.dat"), ["frequency", "image_re", "image_im"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    test = {
        "ib": levels["tail_unit_a"],
        "cm": levels["output_cm_v"],
        "vg": levels["diode_gate_v"],
    }
    require("test_ib_ua", 1e6 * test["ib"], *mode.test_ib_ua, " uA")
    require("test_cm_v", test["cm"], 0.3, vdd, " V")
    require("test_vg_v", test["vg"], 0.2, vdd, " V")
    point = np.flatnonzero(np.isclose(desired["frequency"], mode.irr_hz, rtol=1e-9))
    if len(point) != 1 or not np.isclose(image["frequency"][point[0]], mode.irr_hz, rtol=1e-9):
        raise BenchError(f"the chain's sweeps have no point at {mode.irr_hz:g} Hz")
    gain_desired = abs(complex_columns(desired, "desired")[point[0]])
    gain_image = abs(complex_columns(image, "image")[point[0]])
    if not gain_image > 0:
        raise BenchError("the chain's image gain is zero")
    rejection = 20 * math.log10(gain_desired / gain_image)
    if rejection <= 0:
        raise BenchError(f"the chain passes the image ({rejection:.2f} dB); the drive's sequence is swapped")
    log.append(f"chain: image rejection {rejection:.3f} dB at {mode.irr_hz / 1e6:g} MHz, desired gain "
               f"{20 * math.log10(gain_desired):.3f} dB; test pin levels {1e6 * test['ib']:.3f} uA, {test['cm']:.4f} V, "
               f"{test['vg']:.4f} V")
    return {"irr_db": rejection, "gain_db": 20 * math.log10(gain_desired), "test": test}


# model

def model_parameters(stages, summing, test, mode=WIDE):
    """The model's parameters, those of narrow mode under names of their own."""
    values = {}
    for stage in stages:
        prefix = mode.prefix + stage["name"].upper()
        for drive, label in (("i", prefix), ("q", f"{prefix}_Q")):
            side = fit.input_fit(stage, drive)
            values.update({
                f"{label}_A": side["a"],
                f"{label}_POLE_HZ": side["pole_hz"],
                f"{label}_FLOOR": side["floor"],
                f"{label}_COUPLING_HZ": side["coupling_hz"],
                f"{label}_LOAD_ZERO_HZ": side["load_zero_hz"],
                f"{label}_LOAD_POLE_HZ": side["load_pole_hz"],
                f"{label}_PARASITIC_HZ": side["parasitic_hz"],
            })
        values[f"{prefix}_K3"] = stage["k3"]
    values.update({
        f"{mode.prefix}SUM_GAIN": summing["gain"],
        f"{mode.prefix}SUM_K3": summing["k3"],
        f"{mode.prefix}TEST_IB_A": test["ib"],
        f"{mode.prefix}TEST_CM_V": test["cm"],
        f"{mode.prefix}TEST_VG_V": test["vg"],
    })
    return values


def write_parameters(path, values, corner, mode=WIDE):
    lines = [f"// pawphase_model parameters fitted at corner {corner}{' in narrow mode' if mode.narrow else ''}",
             "`define PAWPHASE_MODEL_PARAMS \\"]
    items = [f"    .{name}({value:.9e})" for name, value in values.items()]
    lines += [item + ", \\" for item in items[:-1]] + [items[-1]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_model(work):
    binary = os.path.join(work, "tb_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-I", work, "-o", binary, MODEL,
                             os.path.join(TEMPLATES, "tb_model.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(work, binary, name, tones, amplitude, sequence, settle, window, narrow=0, sweep=None):
    """One model run. sweep, if given, is (start, ratio, hold, levels), the levels that follow the first window."""
    # The testbench runs in the work folder and gets its record's name relative to it,
    # so the path it reads does not grow with the depth of the clone or the run.
    record = f"model_{name}.dat"
    path = os.path.join(work, record)
    if os.path.exists(path):
        os.remove(path)
    arguments = ["vvp", "-n", os.path.relpath(binary, work), f"+first={tones[0]:.9e}", f"+amplitude={amplitude:.9e}",
                 f"+sequence={sequence:g}", f"+settle={settle:.9e}", f"+window={window:.9e}", f"+out={record}",
                 f"+narrow={narrow}"]
    if len(tones) > 1:
        arguments.append(f"+second={tones[1]:.9e}")
    if sweep is not None:
        start, ratio, hold, levels = sweep
        arguments += [f"+start={start:.12e}", f"+ratio={ratio:.12e}", f"+hold={hold:.9e}", f"+levels={levels:d}"]
    result = subprocess.run(arguments, cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(path):
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()}")
    return fit.read_record(path)


def compression_levels(iip3_vpk):
    """Start, ratio and count of the compression sweep's levels, placed under the IIP3."""
    low, high = COMPRESSION_SPAN_DB
    count = round((high - low) / COMPRESSION_STEP_DB) + 1
    return iip3_vpk * 10 ** (low / 20), 10 ** (COMPRESSION_STEP_DB / 20), count


def run_compression(work, binary, iip3_vpk, mode=WIDE):
    """The model's input 1 dB compression point: one desired-sequence tone, its level stepped up."""
    start, ratio, count = compression_levels(iip3_vpk)
    record = run_model(work, binary, "compression", (mode.compression_hz,), COMPRESSION_REFERENCE_VPK, 1, IIP3_SETTLE,
                       COMPRESSION_WINDOW, mode.narrow, (start, ratio, COMPRESSION_HOLD, count))
    fit.check_finite("model record", record["time"], record["vin_i"], record["vout"])
    reference = (IIP3_SETTLE, IIP3_SETTLE + COMPRESSION_WINDOW)
    windows = fit.level_windows(reference[1], COMPRESSION_HOLD, COMPRESSION_WINDOW, count)
    _, (small_signal,) = fit.level_gains(record["time"], record["vin_i"], record["vout"], mode.compression_hz,
                                         [reference])
    amplitudes, gains = fit.level_gains(record["time"], record["vin_i"], record["vout"], mode.compression_hz, windows)
    point = fit.compression_point(amplitudes, gains, small_signal)
    return dict(point, amplitudes=amplitudes, small_signal_gain=small_signal)


def run_models(work, log, mode=WIDE):
    binary = compile_model(work)
    tones = mode.iip3_tones
    runs = {
        "desired": ((mode.irr_hz,), 0.01, 1, IRR_SETTLE, IRR_WINDOW),
        "image": ((mode.irr_hz,), 0.01, -1, IRR_SETTLE, IRR_WINDOW),
        "two_tone_high": (tones, IIP3_VPK, 1, IIP3_SETTLE, IIP3_WINDOW),
        "two_tone_low": (tones, IIP3_VPK * LOW_LEVEL, 1, IIP3_SETTLE, IIP3_WINDOW),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_model, work, binary, name, *settings, mode.narrow)
                   for name, settings in runs.items()}
        records = {name: future.result() for name, future in futures.items()}
    irr = fit.model_irr(records["desired"], records["image"], mode.irr_hz, (IRR_SETTLE, IRR_SETTLE + IRR_WINDOW))
    model = {"irr_db": irr["irr_db"], "gain_db": 20 * math.log10(irr["gain_desired"])}

    window = (IIP3_SETTLE, IIP3_SETTLE + IIP3_WINDOW)
    levels = {name: fit.model_intercept(records[f"two_tone_{name}"], tones, window) for name in ("high", "low")}
    step_db, slope_error_db = fit.cubic_slope_db(levels["high"], levels["low"])
    require("model_tone_step_db", step_db, 2.9, 3.1, " dB")
    require("model_im3_slope_error_db", slope_error_db, 0.0, SLOPE_TOLERANCE_DB, " dB off the cubic 9 dB")
    iip3 = levels["low"]["iip3_vpk"]
    compression = run_compression(work, binary, iip3, mode)
    sweep = ", ".join(f"{1e3 * amplitude:.1f} mV {value:+.3f} dB"
                      for amplitude, value in zip(compression["amplitudes"], compression["compression_db"]))
    log.append(f"model: image rejection {irr['irr_db']:.3f} dB at {mode.irr_hz / 1e6:g} MHz, desired gain "
               f"{model['gain_db']:.3f} dB; IIP3 {iip3:.4f} V from "
               f"{1e3 * levels['low']['amplitude']:.2f} mV a tone at {tones[0] / 1e6:g} and {tones[1] / 1e6:g} MHz "
               f"({levels['high']['iip3_vpk']:.4f} V from {1e3 * levels['high']['amplitude']:.2f} mV), products "
               f"{slope_error_db:.2f} dB off the cubic slope; 1 dB compression {compression['p1db_vpk']:.4f} V at "
               f"{mode.compression_hz / 1e6:g} MHz (levels {sweep})")
    return dict(model, iip3_vpk=iip3, p1db_vpk=compression["p1db_vpk"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--narrow", action="store_true", help="fit and compare the narrow mode, at 13 MHz")
    mode = NARROW if parser.parse_args(arguments).narrow else WIDE
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model: {name} is not set; signoff runs this bench", file=sys.stderr)
            return 1
    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    at = f"{mode.irr_hz / 1e6:g}"
    log = [f"pawphase_model fit at corner {corner}{' in narrow mode' if mode.narrow else ''}"]
    try:
        simulate_sweeps(work, mode)
        stages = fit_stages(work, log, mode)
        simulate_rest(work, stages, mode)
        fit_stage_cubics(work, stages, log, mode)
        summing = fit_sum(work, log, mode)
        chain = read_chain(work, log, mode)
        write_parameters(os.path.join(work, "pawphase_model_params.svh"),
                         model_parameters(stages, summing, chain["test"], mode), corner, mode)
        model = run_models(work, log, mode)
    except (BenchError, fit.MeasureError, OSError, ValueError, np.linalg.LinAlgError) as problem:
        log.append(f"failed: {problem}")
        with open(os.path.join(work, "model_fit.log"), "w") as handle:
            handle.write("\n".join(log) + "\n")
        print(f"model: {problem}", file=sys.stderr)
        return 1

    error_db = abs(model["irr_db"] - chain["irr_db"])
    log.append(f"image rejection at {at} MHz: model {model['irr_db']:.3f} dB, transistors {chain['irr_db']:.3f} dB, "
               f"error {error_db:.3f} dB")
    with open(os.path.join(work, "model_fit.log"), "w") as handle:
        handle.write("\n".join(log) + "\n")

    figures = {f"irr{at}_error_db": error_db, "iip3_vpk": model["iip3_vpk"], "p1db_vpk": model["p1db_vpk"]}
    figures.update({
        f"model_irr{at}_db": model["irr_db"],
        f"chain_irr{at}_db": chain["irr_db"],
        f"model_gain{at}_db": model["gain_db"],
        f"chain_gain{at}_db": chain["gain_db"],
    })
    for stage in stages:
        name = stage["name"]
        figures.update({
            f"{name}_pole_mhz": stage["pole_hz"] / 1e6,
            f"{name}_a": stage["a"],
            f"{name}_floor_pct": 100 * stage["floor"],
            f"{name}_q_pole_mhz": stage["q"]["pole_hz"] / 1e6,
            f"{name}_q_a": stage["q"]["a"],
            f"{name}_q_floor_pct": 100 * stage["q"]["floor"],
            f"{name}_gain_err_pct": 100 * stage["gain_err"],
            f"{name}_phase_err_deg": stage["phase_err_deg"],
            f"{name}_k3": stage["k3"],
        })
    figures["sum_gain"] = summing["gain"]
    figures["sum_k3"] = summing["k3"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
