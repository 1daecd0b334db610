"""Fits of the pawphase_model parameters to the stage, sum and chain benches."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, compression_point, level_gains, level_windows, load_table, tone  # noqa: E402,F401


class FitError(MeasureError):
    pass


def check_finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: non-finite values")


def radians(hertz):
    return 2.0 * math.pi * hertz


# stage response

def stage_shape(frequency, pole_hz, floor):
    """H_L and H_H of one stage for A = 1: H_H = (s + wz)/(s + wp) and H_L = 1 - H_H."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    pole = radians(pole_hz)
    high = (s + floor * pole) / (s + pole)
    return 1.0 - high, high


def stage_gate(frequency, coupling_hz):
    """Input coupling, from a stage pin to its gates."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s / (s + radians(coupling_hz))


def stage_output(frequency, load_zero_hz, load_pole_hz, parasitic_hz):
    """The output node's doublet and parasitic pole."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1.0 + s / radians(load_zero_hz)) / (1.0 + s / radians(load_pole_hz)) / (1.0 + s / radians(parasitic_hz))


def stage_response(frequency, stage):
    """Low-pass and high-pass responses of a fitted stage, without the inverting sign."""
    low, high = stage_shape(frequency, stage["pole_hz"], stage["floor"])
    common = stage["a"] * stage_gate(frequency, stage["coupling_hz"]) * stage_output(
        frequency, stage["load_zero_hz"], stage["load_pole_hz"], stage["parasitic_hz"])
    return common * low, common * high


def input_fit(stage, drive):
    """The fit of one input of a stage, "i" or "q". A stage without a fit of its own for Q is symmetric."""
    return stage.get("q", stage) if drive == "q" else stage


def chain_response(frequency, stages, sum_gain, sequence):
    """Small-signal output of the model over the I input's phasor, for one input sequence.

    sequence 1 drives Q leading I by 90 degrees (the desired sequence) and -1 the image. Each
    input of a stage drives its own low-pass and high-pass currents, as fitted from that input.
    """
    path_i = 1.0 + 0j
    path_q = 1j * sequence
    for stage in stages:
        low_i, high_i = stage_response(frequency, input_fit(stage, "i"))
        low_q, high_q = stage_response(frequency, input_fit(stage, "q"))
        path_i, path_q = (-low_i * path_i + high_q * path_q, -low_q * path_q - high_i * path_i)
    return sum_gain * (path_i + path_q)


# least squares on complex residuals

def levenberg_marquardt(residual, start, iterations=200):
    """Minimise |residual(p)|^2 for a complex residual, from `start`, with a numeric Jacobian."""
    parameters = np.array(start, dtype=float)
    current = residual(parameters)
    cost = float(np.sum(np.abs(current) ** 2))
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(parameters)), dtype=complex)
        for index in range(len(parameters)):
            step = 1e-7 * max(abs(parameters[index]), 1.0)
            moved = parameters.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - current) / step
        real_jacobian = np.vstack([jacobian.real, jacobian.imag])
        real_residual = np.concatenate([current.real, current.imag])
        normal = real_jacobian.T @ real_jacobian
        gradient = real_jacobian.T @ real_residual
        improved = False
        while damping < 1e10:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = parameters + change
            trial_residual = residual(trial)
            trial_cost = float(np.sum(np.abs(trial_residual) ** 2))
            if np.isfinite(trial_cost) and trial_cost <= cost:
                parameters, current, cost = trial, trial_residual, trial_cost
                damping = max(damping / 10.0, 1e-12)
                improved = True
                break
            damping *= 10.0
        if not improved or np.all(np.abs(change) <= 1e-10 * np.maximum(np.abs(parameters), 1e-12)):
            break
    return parameters


def relative_residual(model, data):
    return float(np.linalg.norm(model - data) / np.linalg.norm(data))


# stage fit

def fit_stage(frequency, low, high, design_pole_hz):
    """Fit one stage to its low-pass (I in to I out) and high-pass (I in to Q out) responses.

    Both responses are taken with the stage's inverting sign removed. The shape (pole and floor)
    comes from the ratio of the two, which no factor common to both paths can move. The common
    factor then gives A, the coupling corner, the load's doublet and the output's parasitic pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    low = np.asarray(low, dtype=complex)
    high = np.asarray(high, dtype=complex)
    if not (len(frequency) == len(low) == len(high)) or len(frequency) < 20:
        raise FitError("stage fit needs at least 20 points of frequency, low-pass and high-pass")
    check_finite("stage response", frequency, low, high)
    if frequency.min() > design_pole_hz / 4 or frequency.max() < design_pole_hz * 3:
        raise FitError(f"sweep {frequency.min():g} to {frequency.max():g} Hz does not span the pole")
    s = 2j * math.pi * frequency

    # shape: high*(wp - wz) = low*(s + wz), linear in wp and wz
    matrix = np.column_stack([high, -(high + low)])
    target = low * s
    solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]
    pole = solution[0]
    if not pole > 0:
        raise FitError(f"fitted pole {pole / (2 * math.pi):g} Hz is not positive")
    pole_hz = pole / (2 * math.pi)
    floor = solution[1] / pole
    shape_low, shape_high = stage_shape(frequency, pole_hz, floor)
    common = (low * np.conj(shape_low) + high * np.conj(shape_high)) / (
        np.abs(shape_low) ** 2 + np.abs(shape_high) ** 2)
    shape_residual = relative_residual(np.concatenate([common * shape_low, common * shape_high]),
                                       np.concatenate([low, high]))

    # common factor, corners in log form so that they stay positive
    def common_model(parameters):
        gain, coupling, zero, pole, parasitic = parameters
        return gain * stage_gate(frequency, math.exp(coupling)) * \
            stage_output(frequency, math.exp(zero), math.exp(pole), math.exp(parasitic))

    start = [float(np.median(np.abs(common))), math.log(0.2e6), math.log(1.1 * pole_hz),
             math.log(0.9 * pole_hz), math.log(300e6)]
    fitted = levenberg_marquardt(lambda parameters: common_model(parameters) - common, start)
    stage = {
        "a": float(fitted[0]),
        "pole_hz": float(pole_hz),
        "floor": float(floor),
        "coupling_hz": math.exp(fitted[1]),
        "load_zero_hz": math.exp(fitted[2]),
        "load_pole_hz": math.exp(fitted[3]),
        "parasitic_hz": math.exp(fitted[4]),
        "shape_residual": shape_residual,
    }
    fitted_low, fitted_high = stage_response(frequency, stage)
    stage["residual"] = relative_residual(np.concatenate([fitted_low, fitted_high]), np.concatenate([low, high]))
    return stage


def fit_stage_inputs(frequency, i_to_i, i_to_q, q_to_q, q_to_i, design_pole_hz):
    """Fit each input of a stage from the sweep that drives it, with the bench's signs.

    The stage gives out_i = -H_L*in_i + H_H*in_q and out_q = -H_L*in_q - H_H*in_i, so the I input's
    fit takes -i_to_i and -i_to_q and the Q input's takes -q_to_q and q_to_i. The I input's fit is
    the stage itself and the Q input's goes under "q".
    """
    stage = fit_stage(frequency, -np.asarray(i_to_i), -np.asarray(i_to_q), design_pole_hz)
    stage["q"] = fit_stage(frequency, -np.asarray(q_to_q), np.asarray(q_to_i), design_pole_hz)
    return stage


def fit_quadrature(i_to_i, i_to_q, q_to_q, q_to_i):
    """Gain and phase of the Q path against the I path.

    The stage gives out_i = -H_L*in_i + H_H*in_q and out_q = -H_L*in_q - H_H*in_i, so with Q
    driven, q_to_q and -q_to_i are the I-driven i_to_i and i_to_q times the Q path's ratio.
    """
    reference = np.concatenate([np.asarray(i_to_i, dtype=complex), np.asarray(i_to_q, dtype=complex)])
    measured = np.concatenate([np.asarray(q_to_q, dtype=complex), -np.asarray(q_to_i, dtype=complex)])
    if len(reference) != len(measured) or len(reference) == 0:
        raise FitError("quadrature fit needs equal I-driven and Q-driven sweeps")
    check_finite("quadrature response", reference, measured)
    ratio = np.vdot(reference, measured) / np.vdot(reference, reference)
    return {
        "gain_err": float(abs(ratio) - 1.0),
        "phase_err_deg": float(np.degrees(np.angle(ratio))),
        "quadrature_residual": relative_residual(ratio * reference, measured),
    }


def interpolate(frequency, response, at):
    """Complex response at `at`, linear in log frequency between sweep points."""
    frequency = np.asarray(frequency, dtype=float)
    if at < frequency.min() or at > frequency.max():
        raise FitError(f"{at:g} Hz is outside the sweep")
    logs = np.log(frequency)
    return complex(np.interp(math.log(at), logs, np.real(response)) +
                   1j * np.interp(math.log(at), logs, np.imag(response)))


# cubic terms from two tones

def resample(time, columns, window, count):
    """Columns at `count` even steps over [start, stop), by cubic interpolation between the simulator's points.

    Halfway between points 1/32 of a period apart, a linear interpolation (ngspice's linearize)
    reads a tone 0.5 % low and the cubic 0.004 %.
    """
    time = np.asarray(time, dtype=float)
    start, stop = window
    check_finite("record", time, *columns)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise FitError("record times do not rise from point to point")
    grid = start + (stop - start) / count * np.arange(count)
    index = np.searchsorted(time, grid, side="right") - 1
    if index[0] < 1 or index[-1] > len(time) - 3:
        raise FitError(f"record {time[0]:g} to {time[-1]:g} s does not reach a point either side of "
                       f"{start:g} to {stop:g} s")
    points = index[:, None] + np.arange(-1, 3)
    nodes = time[points]
    weights = np.ones_like(nodes)
    for node in range(4):
        for other in range(4):
            if other != node:
                weights[:, node] *= (grid - nodes[:, other]) / (nodes[:, node] - nodes[:, other])
    return grid, [np.sum(weights * np.asarray(column, dtype=float)[points], axis=1) for column in columns]


def cubic_fit(time, drive, outputs, tones, window, gate=None, expected_amplitude=None):
    """Cubic coefficient k3 of y = T*(x - k3*x^3) from a two-tone record.

    `drive` is the input record and gate(f), if given, the linear response from it to the
    cubic's input x. `outputs` is a list of (record, transfer), where transfer(f) is the
    complex T from x to that output. The products at 2f1-f2 and 2f2-f1 on every output are
    fitted together by least squares. Returns k3, the relative residual, the drive's tone
    amplitude and the products.
    """
    first, second = tones
    start, stop = window
    check_finite("two-tone record", time, drive, *[record for record, _ in outputs])
    tone_first = tone(time, drive, first, start, stop)
    tone_second = tone(time, drive, second, start, stop)
    amplitude = (abs(tone_first) + abs(tone_second)) / 2
    if amplitude <= 0 or abs(abs(tone_first) - abs(tone_second)) > 0.05 * amplitude:
        raise FitError(f"tone amplitudes {abs(tone_first):g} and {abs(tone_second):g} V are not equal")
    if expected_amplitude is not None and abs(amplitude / expected_amplitude - 1.0) > 0.2:
        raise FitError(f"tone amplitude {amplitude:g} V, the bench sets {expected_amplitude:g} V")
    if gate is not None:
        tone_first = tone_first * gate(first)
        tone_second = tone_second * gate(second)
    model = []
    measured = []
    for product, cube in ((2 * first - second, 0.75 * tone_first ** 2 * np.conj(tone_second)),
                          (2 * second - first, 0.75 * tone_second ** 2 * np.conj(tone_first))):
        for record, transfer in outputs:
            model.append(-transfer(product) * cube)
            measured.append(tone(time, record, product, start, stop))
    model = np.array(model)
    measured = np.array(measured)
    if np.linalg.norm(measured) == 0:
        raise FitError("no third-order products in the record")
    k3 = float(np.real(np.vdot(model, measured)) / np.real(np.vdot(model, model)))
    return {
        "k3": k3,
        "cubic_residual": relative_residual(k3 * model, measured),
        "amplitude": amplitude,
        "products": measured,
    }


def cubic_slope_db(high, low):
    """How far the products moved between two levels, less three times the drive's step, in dB."""
    drive_step = 20 * math.log10(high["amplitude"] / low["amplitude"])
    moved = 20 * np.log10(np.abs(high["products"]) / np.abs(low["products"]))
    return drive_step, float(np.max(np.abs(moved - 3 * drive_step)))


# model records

def model_gain(record, frequency, window):
    """Gain from the I input to the output at one frequency, by correlation over whole periods."""
    start, stop = window
    drive = tone(record["time"], record["vin_i"], frequency, start, stop)
    if abs(drive) == 0:
        raise FitError(f"no drive at {frequency:g} Hz")
    return abs(tone(record["time"], record["vout"], frequency, start, stop)) / abs(drive)


def model_irr(desired, image, frequency, window):
    """Image rejection of the model, desired gain over image gain, in dB."""
    for record in (desired, image):
        check_finite("model record", record["time"], record["vin_i"], record["vout"])
    gain_desired = model_gain(desired, frequency, window)
    gain_image = model_gain(image, frequency, window)
    if gain_image == 0:
        raise FitError(f"no image output at {frequency:g} Hz")
    rejection = 20 * math.log10(gain_desired / gain_image)
    if rejection <= 0:
        raise FitError(f"image gain {gain_image:g} is not below desired gain {gain_desired:g}; "
                       "the sequence is swapped")
    return {"irr_db": rejection, "gain_desired": gain_desired, "gain_image": gain_image}


def model_intercept(record, tones, window):
    """Input third-order intercept, per tone in V peak, from one two-tone record of the model.

    Each product is held against the output of its nearer tone, and the lower intercept is kept.
    """
    first, second = tones
    start, stop = window
    check_finite("model record", record["time"], record["vin_i"], record["vout"])
    time = record["time"]
    drive_first = abs(tone(time, record["vin_i"], first, start, stop))
    drive_second = abs(tone(time, record["vin_i"], second, start, stop))
    amplitude = (drive_first + drive_second) / 2
    if amplitude <= 0 or abs(drive_first - drive_second) > 0.01 * amplitude:
        raise FitError(f"model tones {drive_first:g} and {drive_second:g} V are not equal")
    intercepts = []
    products = []
    for tone_hz, product_hz in ((first, 2 * first - second), (second, 2 * second - first)):
        fundamental = abs(tone(time, record["vout"], tone_hz, start, stop))
        product = abs(tone(time, record["vout"], product_hz, start, stop))
        if fundamental <= 0 or product <= 1e-9 * fundamental:
            raise FitError(f"product at {product_hz:g} Hz is at the numerical floor")
        intercepts.append(amplitude * math.sqrt(fundamental / product))
        products.append(product)
    return {"iip3_vpk": min(intercepts), "amplitude": amplitude, "products": np.array(products)}


def load_row(path, names):
    """Read a one-row wrdata table, such as the values of an operating point."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise FitError(f"{path}: not a header and one row")
    missing = [name for name in names if name not in lines[0]]
    if missing:
        raise FitError(f"{path}: missing columns {', '.join(missing)}")
    try:
        row = {name: float(lines[1][lines[0].index(name)]) for name in names}
    except ValueError:
        raise FitError(f"{path}: row is not numeric") from None
    check_finite(path, np.array(list(row.values())))
    return row


def read_record(path):
    return load_table(path, ["time", "vin_i", "vin_q", "vout"])
