"""Tests of the run.log reading and judging in scripts/crossings.py, on the logs in tests/cases/crossings."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")

# limits of these cases, so that a change to the script's own table leaves them standing
HELD = [
    ("stage", "flat_max_db", None, 0.5, False),
    ("stage", "tail_margin_min_v", 0.04, None, False),
    ("stage", "device_margin_min_v", 0.06, None, False),
    ("stage", "q16_irr_best_db", 30, None, False),
    ("pps_testmux_tb", "error_pct", None, 3, True),
    ("pps_testmux_tb", "cm_error_pct", None, 2, True),
    ("pps_testmux_tb", "vg_error_pct", None, 2, True),
    ("pps_bias_tb", "settle_us", None, 10, False),
    ("pps_bias_tb", "leg_min_ua", 10, None, False),
    ("pps_sum_tb", "pair_vds_minus_vdsat_min", 0.06, None, False),
]

SPREADS = [
    ("stage", "s1_gain_1mhz_db", 0.3),
    ("pps_sum_tb", "path_i_16m", 0.4),
]

WINDOWS = [
    ("irr", "gain16_db", "budget", 3.75, 8.25),
    ("irr", "gain16_db", "specification", 3, 9),
    ("irr", "irr_min_db", "grid floor", 42, None),
    ("irr", "irr_min_db", "specification", 36, None),
    ("irr_narrow", "gain8_db", "budget", 3.75, 8.25),
    ("irr_narrow", "gain8_db", "specification", 3, 9),
    ("irr_narrow", "irr_min_db", "grid floor", 42, None),
    ("irr_narrow", "irr_min_db", "specification", 36, None),
]


def judge(bench, run, voided=None):
    return crossings.judge(bench, run, voided, held=HELD)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return crossings.parse_log(handle.read())


def judge_grid(values, points):
    return crossings.judge_grid(values, points, spreads=SPREADS, windows=WINDOWS)


# run.log reading and held figures

def test_figures_from_meas_and_echo():
    figures, garbled, errors, failed = read("bias_inside.log")
    assert figures["mean_1"] == [3.012e-05]
    assert figures["tl_1"] == [7.1e-06]
    assert figures["settle_us"] == [9.99]
    assert "TEMP" not in figures and "Note" not in figures
    assert (garbled, errors, failed) == ([], [], [])


def test_just_inside_passes():
    assert judge("pps_bias_tb", read("bias_inside.log")) == []


def test_just_outside_fails():
    failures = judge("pps_bias_tb", read("bias_outside.log"))
    assert len(failures) == 2
    assert failures[0].startswith("settle_us = 10.01")
    assert failures[1].startswith("leg_min_ua = 9.99")


@pytest.mark.parametrize("case", ["testmux_inside_first.log", "testmux_outside_first.log"])
def test_every_printed_value_is_judged(case):
    failures = judge("pps_testmux_tb", read(case))
    assert failures == ["error_pct = -3.01, limit magnitude ≤ 3"]


def test_magnitude_limit_takes_both_signs():
    assert crossings.past_limit(-2.01, None, 2, True)
    assert crossings.past_limit(2.01, None, 2, True)
    assert not crossings.past_limit(-1.99, None, 2, True)
    assert not crossings.past_limit(-5, None, 2, False)


def test_missing_figure_fails():
    failures = judge("pps_sum_tb", read("sum_missing.log"))
    assert failures == ["pair_vds_minus_vdsat_min missing (held to ≥ 0.06)"]


def test_garbled_line_fails():
    figures, garbled, _, _ = read("sum_garbled.log")
    assert "pair_vds_minus_vdsat_min" not in figures
    assert [name for name, _ in garbled] == ["pair_vds_minus_vdsat_min", "pair_vds_min"]
    failures = judge("pps_sum_tb", read("sum_garbled.log"))
    assert len(failures) == 2
    assert all("garbled" in text for text in failures)


def test_ngspice_error_voids_the_run():
    failures = judge("stage", read("stage_voided.log"))
    assert failures == ["run voided by an ngspice error: "
                        "Error: no such device or model name n.xs3.xmt_i.nsg13_lv_nmos"]


def test_failed_measure_fails():
    failures = judge("stage", read("stage_measure_failed.log"))
    assert len(failures) == 1
    assert failures[0].startswith("measure did not fire: meas ac q16_irr_best_db")


def test_no_run_fails():
    assert judge("stage", None) == ["did not run, no run.log was left"]


def test_other_benches_figures_are_not_held():
    assert judge("pps_sum_tb", read("bias_outside.log")) == [
        "pair_vds_minus_vdsat_min missing (held to ≥ 0.06)"]


# signoff's output

def signoff_output(name, bench, point):
    with open(os.path.join(CASES, name)) as handle:
        return crossings.parse_signoff(handle.read(), bench, point)


def test_signoff_reason_voids_the_run():
    netlists, voided = signoff_output("signoff_voided.txt", "stage", "slow_cold")
    assert netlists == "Schematic of pps_bias, pps_stage, pps_stage_16m"
    assert voided.startswith('ngspice: Too few parameters for subcircuit type "pps_bias"')
    assert voided.endswith("and 3 more")
    failures = judge("stage", read("stage_voided.log"), voided)
    assert failures == [f"run voided: {voided}"]


def test_figures_line_is_no_reason():
    netlists, voided = signoff_output("signoff_ran.txt", "pps_sum_tb", "ff_wcs_hot")
    assert netlists == "Schematic of pps_bias, pps_sum, pps_load"
    assert voided is None


def test_signoff_reason_with_the_supply_given():
    netlists, voided = signoff_output("signoff_voided_at.txt", "stage", "ss_bcs_85c_1v14")
    assert netlists.startswith("Schematic of pps_bias, pps_stage_5m")
    assert voided == ("ngspice: Error: no such device or model name n.xs1.xmt_i.nsg13_lv_nmos, "
                      "Error: no such device or model name n.xs1.xmt_i.nsg13_lv_nmos and 4 more")


def test_figures_line_with_the_supply_given_is_no_reason():
    netlists, voided = signoff_output("signoff_ran_at.txt", "irr", "ss_bcs_85c_1v14")
    assert netlists.endswith("and 2 more")
    assert voided is None


def test_narrow_bench_line_is_no_reason():
    netlists, voided = signoff_output("signoff_ran_narrow.txt", "irr_narrow", "ss_bcs_85c_1v14")
    assert netlists == "Schematic of pps_load, pps_bias, pps_sum, pps_testmux"
    assert voided is None


def test_line_with_the_mode_given_is_no_reason():
    netlists, voided = signoff_output("signoff_ran_wide_mode.txt", "stage", "ss_bcs_85c_1v14")
    assert netlists == "Schematic of pps_bias, pps_testmux"
    assert voided is None


def run_folder(out, bench, point, name, text):
    folder = os.path.join(out, f"{bench}_{point}", "spec", bench, name)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def test_run_in_wide_mode_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    run_folder(str(tmp_path), "stage", "ss_bcs_85c_1v14", "ss_bcs_85c_1v14_narrow_0.0_vdd_1.14",
               "flat_max_db = 0.218628\n")
    run, problem = crossings.read_run("stage", "ss_bcs_85c_1v14")
    assert problem is None
    assert run[0] == {"flat_max_db": [0.218628]}


def test_runs_of_both_modes_at_one_point_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    for name in ("ss_bcs_85c_1v14_vdd_1.14", "ss_bcs_85c_1v14_narrow_1_vdd_1.14"):
        run_folder(str(tmp_path), "stage", "ss_bcs_85c_1v14", name, "flat_max_db = 0.2\n")
    assert crossings.read_run("stage", "ss_bcs_85c_1v14") == (None, "signoff left 2 runs for one point")


def test_figure_missing_at_one_point_fails():
    runs = {"ss_bcs_n20c_1v14": read("bias_inside.log"), "ss_bcs_85c_1v14": read("bias_outside.log"),
            "ff_wcs_85c_1v14": None}
    missing = crossings.missing_here("pps_bias_tb", runs, held=HELD)
    assert missing["ss_bcs_n20c_1v14"] == []
    assert missing["ss_bcs_85c_1v14"] == ["mean_1 missing (printed at other points)",
                                          "tl_1 missing (printed at other points)"]
    assert "ff_wcs_85c_1v14" not in missing


def test_grid_figures_are_not_listed_twice_as_missing():
    runs = {"tt_typ_27c_1v2": read("grid_sum.log"), "tt_typ_27c_1v14": read("grid_sum_q_missing.log")}
    missing = crossings.missing_here("pps_sum_tb", runs, held=HELD)
    assert missing["tt_typ_27c_1v14"] == ["path_i_30m missing (printed at other points)"]


# the grid

def test_grid_points():
    assert len(crossings.POINTS) == 81
    assert crossings.POINTS["ss_bcs_85c_1v14"] == {"process": "ss", "passives": "bcs", "temp": 85, "vdd": 1.14}
    assert crossings.POINTS["tt_typ_n20c_1v26"] == {"process": "tt", "passives": None, "temp": -20, "vdd": 1.26}
    assert len(crossings.HEADROOM_POINTS) == 31
    for name in ("ss_wcs_n20c_1v26", "ss_bcs_n20c_1v26", "ff_bcs_85c_1v26", "ff_wcs_85c_1v26", "fs_wcs_27c_1v14"):
        assert name in crossings.HEADROOM_POINTS
    for name in ("tt_typ_27c_1v2", "ss_bcs_85c_1v26", "ff_bcs_n20c_1v26", "sf_wcs_n20c_1v26"):
        assert name not in crossings.HEADROOM_POINTS


def test_configuration_holds_the_grid():
    corners = crossings.corner_settings(crossings.CONFIG)
    assert crossings.grid_mismatches(corners) == []


def test_configuration_set_otherwise_is_found():
    corners = crossings.corner_settings(crossings.CONFIG)
    corners["sf_wcs_85c_1v2"] = dict(corners["sf_wcs_85c_1v2"], hbt="bcs")
    corners["tt_typ_27c_1v26"] = dict(corners["tt_typ_27c_1v26"], vdd=1.2)
    del corners["fs_bcs_n20c_1v14"]
    problems = crossings.grid_mismatches(corners)
    assert len(problems) == 3
    assert problems[0].startswith("tt_typ_27c_1v26 is set otherwise")
    assert problems[1].startswith("sf_wcs_85c_1v2 is set otherwise")
    assert problems[2] == "fs_bcs_n20c_1v14 is not a corner"


def test_command_gives_the_points_own_supply():
    line = crossings.command("signoff", "stage", "fs_bcs_27c_1v2")
    assert line[:6] == ["signoff", "sim", "crossings/crossings.toml", "stage", "--corner", "fs_bcs_27c_1v2"]
    assert line[line.index("--at") + 1] == "vdd=1.2"
    assert line[line.index("--samples") + 1] == "0"
    assert line[line.index("-j") + 1] == "1"


def test_command_holds_wide_benches_to_wide_mode():
    stage = crossings.command("signoff", "stage", "fs_bcs_27c_1v2")
    assert [stage[index + 1] for index, word in enumerate(stage) if word == "--at"] == ["vdd=1.2", "narrow=0"]
    narrow = crossings.command("signoff", "irr_narrow", "fs_bcs_27c_1v2")
    assert [narrow[index + 1] for index, word in enumerate(narrow) if word == "--at"] == ["vdd=1.2"]
    assert crossings.MODE_IN_DECK <= {bench for bench, _, _ in crossings.BENCHES}


def test_value_printed_by_meas_and_echo_reads_once():
    assert crossings.read_value(read("grid_stage.log"), "s1_gain_1mhz_db") == (-1.795493, None)


@pytest.mark.parametrize("case, name, reason", [
    ("grid_stage_differs.log", "s2_gain_1mhz_db", "differs"),
    ("grid_irr_garbled.log", "gain16_db", "garbled"),
    ("grid_sum_q_missing.log", "path_q_16m", "missing"),
    ("stage_voided.log", "s3_gain_1mhz_db", "void"),
])
def test_value_not_read(case, name, reason):
    assert crossings.read_value(read(case), name) == (None, reason)


def test_value_of_no_run_or_voided_run():
    assert crossings.read_value(None, "gain16_db") == (None, "no run")
    assert crossings.read_value(read("grid_irr_low.log"), "gain16_db", "ngspice: Error") == (None, "void")


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    values = dict(list({"ss_bcs_85c_1v14": 2.19, "tt_typ_27c_1v2": 6.0, "sf_wcs_n20c_1v26": 8.99}.items())[::order])
    low, high = crossings.extremes(values)
    assert low == ("ss_bcs_85c_1v14", 2.19)
    assert high == ("sf_wcs_n20c_1v26", 8.99)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    values = dict(list({"a": -1.5, "b": -1.9, "c": -1.1, "d": -1.5}.items())[::order])
    mean, outside, furthest = crossings.spread(values, 0.3)
    assert mean == pytest.approx(-1.5)
    assert sorted(point for point, _, _ in outside) == ["b", "c"]
    # b and c lie 0.4 dB either side, so the first in order is the furthest
    assert furthest[0] == ("b" if order == 1 else "c")
    assert abs(furthest[2]) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_larger_deviation_in_both_orders(order):
    values = dict(list({"low": -1.8, "mid": -1.5, "high": -1.3}.items())[::order])
    mean, outside, furthest = crossings.spread(values, 0.3)
    assert mean == pytest.approx(-1.5333333)
    assert furthest[0] == "low"
    assert outside == []


def test_spread_of_nothing_is_none():
    assert crossings.spread({}, 0.3) is None


def grid_values(irr, stage, sums, narrow=None):
    """values by (bench, figure) from {point: case} of each bench."""
    values = {}
    for bench, cases, names in [("irr", irr, ["gain16_db", "irr_min_db"]),
                                ("irr_narrow", narrow or {}, ["gain8_db", "irr_min_db"]),
                                ("stage", stage, ["s1_gain_1mhz_db"]),
                                ("pps_sum_tb", sums, ["path_i_16m"])]:
        for name in names:
            by_point = {}
            for point, case in cases.items():
                value, reason = crossings.read_value(read(case) if case else None, name)
                by_point[point] = reason if value is None else value
            values[(bench, name)] = by_point
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_gain_and_rejection_windows(order):
    points = ["p1", "p2"][::order]
    values = grid_values({"p1": "grid_irr_low.log", "p2": "grid_irr_high.log"},
                         {"p1": "grid_stage.log", "p2": "grid_stage.log"},
                         {"p1": "grid_sum.log", "p2": "grid_sum.log"})
    failures, spreads = judge_grid(values, points)
    assert sorted(failures) == sorted([
        ("p1", "irr", "gain16_db = 3.74 dB, outside the budget's 3.75 to 8.25 dB"),
        ("p2", "irr", "gain16_db = 8.26 dB, outside the budget's 3.75 to 8.25 dB"),
        ("p1", "irr", "irr_min_db = 41.95 dB, outside the grid floor's ≥ 42 dB"),
    ])
    assert spreads[("stage", "s1_gain_1mhz_db")][0] == pytest.approx(-1.795493)


@pytest.mark.parametrize("order", [1, -1])
def test_narrow_gain_and_rejection_windows(order):
    points = ["p1", "p2"][::order]
    values = grid_values({"p1": "grid_irr_high.log", "p2": "grid_irr_high.log"},
                         {"p1": "grid_stage.log", "p2": "grid_stage.log"},
                         {"p1": "grid_sum.log", "p2": "grid_sum.log"},
                         {"p1": "grid_irr_narrow_low.log", "p2": "grid_irr_narrow_high.log"})
    failures, _ = judge_grid(values, points)
    narrow = [item for item in failures if item[1] == "irr_narrow"]
    assert sorted(narrow) == sorted([
        ("p1", "irr_narrow", "gain8_db = 3.72 dB, outside the budget's 3.75 to 8.25 dB"),
        ("p2", "irr_narrow", "gain8_db = 8.3 dB, outside the budget's 3.75 to 8.25 dB"),
        ("p1", "irr_narrow", "irr_min_db = 41.98 dB, outside the grid floor's ≥ 42 dB"),
    ])


def test_narrow_mode_is_judged_as_the_wide():
    points_of = {bench: points for bench, _, points in crossings.BENCHES}
    assert points_of["irr_narrow"] == list(crossings.POINTS)
    wide = [(whose, low, high) for bench, name, whose, low, high in crossings.WINDOWS
            if bench == "irr" and name == "gain16_db"]
    narrow = [(whose, low, high) for bench, name, whose, low, high in crossings.WINDOWS
              if bench == "irr_narrow" and name == "gain8_db"]
    assert narrow == wide == [("budget", 3.75, 8.25), ("specification", 3, 9)]
    wide = [limits for bench, name, *limits in crossings.WINDOWS if (bench, name) == ("irr", "irr_min_db")]
    narrow = [limits for bench, name, *limits in crossings.WINDOWS if (bench, name) == ("irr_narrow", "irr_min_db")]
    assert narrow == wide
    assert ("irr_narrow", "gain8_db") in [(bench, name) for bench, name, _ in crossings.GRID_FIGURES]
    assert ("irr_narrow", "irr_min_db") in [(bench, name) for bench, name, _ in crossings.GRID_FIGURES]


def test_specification_window_named_with_the_budget():
    text = crossings.window_failures("gain16_db", 2.19, [("budget", 3.75, 8.25), ("specification", 3, 9)])
    assert text == "gain16_db = 2.19 dB, outside the budget's 3.75 to 8.25 dB and the specification's 3 to 9 dB"
    assert crossings.window_failures("irr_min_db", 35.9, [("grid floor", 42, None), ("specification", 36, None)]) \
        == "irr_min_db = 35.9 dB, outside the grid floor's ≥ 42 dB and the specification's ≥ 36 dB"
    assert crossings.window_failures("gain16_db", 3.76, [("budget", 3.75, 8.25)]) is None


def test_spread_past_its_budget_fails():
    values = {("stage", "s1_gain_1mhz_db"): {"p1": -1.3, "p2": -1.9, "p3": -1.5},
              ("pps_sum_tb", "path_i_16m"): {"p1": 0.11, "p2": 1.26, "p3": 0.8},
              ("irr", "gain16_db"): {}, ("irr", "irr_min_db"): {},
              ("irr_narrow", "gain8_db"): {}, ("irr_narrow", "irr_min_db"): {}}
    failures, _ = judge_grid(values, ["p1", "p2", "p3"])
    assert ("p2", "stage", "s1_gain_1mhz_db = -1.9 dB, 0.333 dB below its grid mean of -1.567 dB "
                           "(budget ±0.3 dB)") in failures
    assert ("p1", "pps_sum_tb", "path_i_16m = 0.11 dB, 0.613 dB below its grid mean of 0.7233 dB "
                                "(budget ±0.4 dB)") in failures
    assert ("p2", "pps_sum_tb", "path_i_16m = 1.26 dB, 0.537 dB above its grid mean of 0.7233 dB "
                                "(budget ±0.4 dB)") in failures
    assert len(failures) == 3


def test_missing_differing_and_unrun_figures_fail():
    values = grid_values({"p1": "grid_irr_high.log", "p2": None},
                         {"p1": "grid_stage.log", "p2": "grid_stage_differs.log"},
                         {"p1": "grid_sum_q_missing.log", "p2": "grid_sum.log"})
    values[("stage", "s1_gain_1mhz_db")]["p2"] = crossings.read_value(read("grid_stage_differs.log"),
                                                                      "s2_gain_1mhz_db")[1]
    values[("pps_sum_tb", "path_i_16m")]["p1"] = "missing"
    failures, spreads = judge_grid(values, ["p1", "p2"])
    assert ("p2", "stage", "s1_gain_1mhz_db printed with values that differ") in failures
    assert ("p1", "pps_sum_tb", "path_i_16m missing") in failures
    # p2's irr did not run; that run's own failure is listed by judge, once
    assert not any(point == "p2" and bench == "irr" for point, bench, _ in failures)
    assert judge("irr", None) == ["did not run, no run.log was left"]


def test_figure_read_nowhere_fails_its_spread():
    values = {("stage", "s1_gain_1mhz_db"): {"p1": "void", "p2": "no run"},
              ("pps_sum_tb", "path_i_16m"): {"p1": 0.5, "p2": 0.6},
              ("irr", "gain16_db"): {"p1": 6.0, "p2": 6.1}, ("irr", "irr_min_db"): {"p1": 43.0, "p2": 42.5},
              ("irr_narrow", "gain8_db"): {"p1": 5.8, "p2": 5.9},
              ("irr_narrow", "irr_min_db"): {"p1": 44.0, "p2": 43.5}}
    failures, spreads = judge_grid(values, ["p1", "p2"])
    assert failures == [(None, "stage", "s1_gain_1mhz_db read at no point, so its spread is not judged")]
    assert spreads[("stage", "s1_gain_1mhz_db")] is None


@pytest.mark.parametrize("order", [1, -1])
def test_held_worst_in_both_orders(order):
    runs = {("stage", "p1"): read("grid_stage.log"), ("stage", "p2"): read("stage_measure_failed.log")}
    points = ["p1", "p2"][::order]
    worst, count = crossings.held_worst(runs, {}, "stage", points, "tail_margin_min_v", 0.04, None, False)
    assert worst == ("p2", 0.05) and count == 2
    worst, _ = crossings.held_worst(runs, {}, "stage", points, "flat_max_db", None, 0.5, False)
    assert worst == ("p1", 0.328519)


def test_held_worst_of_magnitude_in_both_orders():
    runs = {("pps_testmux_tb", "p1"): read("testmux_inside_first.log"),
            ("pps_testmux_tb", "p2"): read("bias_inside.log")}
    for points in (["p1", "p2"], ["p2", "p1"]):
        worst, count = crossings.held_worst(runs, {}, "pps_testmux_tb", points, "cm_error_pct", None, 2, True)
        assert worst == ("p1", -1.99) and count == 1


# the record

def test_record_lists_every_failure():
    points_of = {bench: points for bench, _, points in crossings.BENCHES}
    runs = {(bench, point): None for bench, points in points_of.items() for point in points}
    voided = {key: None for key in runs}
    runs[("irr", "ss_bcs_85c_1v14")] = read("grid_irr_low.log")
    runs[("irr_narrow", "ss_bcs_85c_1v14")] = read("grid_irr_narrow_low.log")
    runs[("pps_bias_tb", "ss_bcs_85c_1v14")] = read("bias_outside.log")
    runs[("stage", "tt_typ_27c_1v2")] = read("stage_voided.log")
    failures = [(point, bench, text) for (bench, point), run in runs.items() for text in judge(bench, run)]
    values = crossings.grid_values(runs, voided)
    grid_failures, spreads = crossings.judge_grid(values, list(crossings.POINTS))
    failures += grid_failures
    text = crossings.record(runs, voided, failures, spreads, values, {}, wall={"seconds": 492.3, "jobs": 4, "runs": 305, "commit": "50fca2b",
                                                                            "changed": ["cells/pps_sum.sp"], "moved": True},
                             held=HELD)
    lines = text.splitlines()
    assert lines[0].startswith(".. This file is generated by scripts/crossings.py")
    assert "This record comes from 305 runs, 4 at a time, in 8 min 12 s of wall time." in text
    assert "They were made at commit 50fca2b with uncommitted changes to cells/pps_sum.sp." in text
    assert "The sources changed while the runs were made, so the points may not all see one design." in text
    assert "- ss_bcs_85c_1v14, pps_bias_tb: settle_us = 10.01, limit ≤ 10" in lines
    assert "- ss_bcs_85c_1v14, irr: gain16_db = 3.74 dB, outside the budget's 3.75 to 8.25 dB" in lines
    assert "- ss_bcs_85c_1v14, irr: irr_min_db = 41.95 dB, outside the grid floor's ≥ 42 dB" in lines
    assert "- ss_bcs_85c_1v14, irr_narrow: gain8_db = 3.72 dB, outside the budget's 3.75 to 8.25 dB" in lines
    assert "- tt_typ_27c_1v2, irr_narrow: did not run, no run.log was left" in lines
    assert ("- tt_typ_27c_1v2, stage: run voided by an ngspice error: "
            "Error: no such device or model name n.xs3.xmt_i.nsg13_lv_nmos") in lines
    assert "- the grid, stage: s1_gain_1mhz_db read at no point, so its spread is not judged" in lines
    header = next(line for line in lines if line.startswith("Point ") and "IRR N" in line)
    assert header.split()[:7] == ["Point", "Gain", "IRR", "Gain", "N", "IRR", "N"]
    assert "ss_bcs_85c_1v14 3.74 41.95 3.72 41.98 no run" in [" ".join(line.split()[:7]) for line in lines]
    assert "tt_typ_27c_1v2 no run no run no run no run void" in [" ".join(line.split()[:10]) for line in lines]
    assert text.count("\n- ") == len(failures)


def test_record_of_a_clean_grid_says_so():
    values = {(bench, name): {point: 0.0 for point in crossings.POINTS} for bench, name, _ in crossings.GRID_FIGURES}
    text = crossings.record({}, {}, [], {}, values, {}, held=[])
    assert "No run failed, and every figure is within its limit." in text
    assert "The wall time of the runs behind this record was not kept." in text


def test_signoff_time_out_voids_the_run():
    netlists, voided = signoff_output("signoff_timeout.txt", "stage", "tt_typ_85c_1v14")
    assert netlists == "Schematic of pps_bias, pps_testmux"
    assert voided == "ngspice had not finished after 30 minutes (patience = 3 triples every time-out)"
    assert judge("stage", read("grid_stage.log"), voided) == [f"run voided: {voided}"]


def test_signoff_without_a_line_for_the_run_voids_it():
    netlists, voided = signoff_output("signoff_unfinished.txt", "stage", "fs_bcs_27c_1v26")
    assert netlists is None
    assert voided == "signoff printed no line for the run, so it did not finish"
    assert judge("stage", read("grid_stage.log"), voided) == [f"run voided: {voided}"]
