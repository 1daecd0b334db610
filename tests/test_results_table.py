"""Known-answer tests of scripts/results_table.py on captured signoff sim output in tests/cases/results_table."""

import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import results_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "results_table")
IRR_RUNS = os.path.join(CASES, "irr_runs")
IRR_AT_RUNS = os.path.join(CASES, "irr_at_runs")
STAGE_RUNS = os.path.join(CASES, "stage_runs")


def capture(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(capsys, tmp_path, text, benches, runs):
    """(exit code, {(bench, where, figure): {column: text}}, rows, errors) of one run of the script."""
    log = tmp_path / "sim.log"
    log.write_text(text)
    code = results_table.main([str(log), *benches, "--runs", runs])
    output, errors = capsys.readouterr()
    header, *lines = output.split("\n\n")[0].splitlines()
    names = header.split()
    starts = [header.index(name) for name in names]
    table = {}
    for line in lines:
        cells = dict(zip(names, (line[start:end].strip() for start, end in zip(starts, starts[1:] + [None]))))
        table[cells["bench"], cells["where"], cells["figure"]] = cells
    return code, table, output.split("\n\n")[1:], errors


# real captures

def test_plain_and_mismatch_lines(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("irr.log"), ["irr"], IRR_RUNS)
    assert code == 0, errors
    assert len(table) == 6
    assert table["irr", "tt", "irr_min_db"]["value"] == "42.612"
    assert table["irr", "tt", "gain16_db"]["value"] == "6.457"
    assert table["irr", "tt", "irr16_db"]["range"] == ""


def test_mismatch_worst_sample_from_row_line(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("irr.log"), ["irr"], IRR_RUNS)
    judged = table["irr", "tt mismatch", "irr16_db"]
    assert (judged["value"], judged["sample"], judged["row"]) == ("39.3733", "27", "irr_mismatch")
    assert judged["range"] == "39.373..72.9 (sigma 6.88)"
    alone = table["irr", "tt mismatch", "irr_min_db"]
    assert (alone["value"], alone["sample"], alone["range"]) == ("", "", "35.396..45.739 (sigma 2.54)")


def test_row_lines_follow_the_table(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("irr.log"), ["irr"], IRR_RUNS)
    assert rows[0].splitlines() == [line for line in capture("irr.log").splitlines() if line.startswith("row ")]


def test_shortened_lines_read_from_run_logs(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("stage.log"), ["stage"], STAGE_RUNS)
    assert code == 0, errors
    for where in ("tt", "tt vdd=1.14", "tt vdd=1.2", "tt vdd=1.26"):
        assert sum(key[1] == where for key in table) == 107
    assert table["stage", "tt", "flat_max_db"]["value"] == "0.30714"
    assert table["stage", "tt vdd=1.14", "tail_margin_min_v"]["value"] == "0.083383"
    assert table["stage", "tt vdd=1.26", "q16_irr_best_mhz"]["value"] == "15.849"
    # the deck prints this figure twice, with different precision
    assert table["stage", "tt vdd=1.26", "q16_irr_best_db"]["value"] == "34.372..34.372"


def test_lines_at_a_set_supply(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("irr_at.log"), ["irr"], IRR_AT_RUNS)
    assert code == 0, errors
    assert table["irr", "tt vdd=1.14", "gain16_db"]["value"] == "6.2197"
    judged = table["irr", "tt vdd=1.14 mismatch", "irr16_db"]
    assert (judged["value"], judged["sample"], judged["range"]) == ("49.2068", "2", "49.207..52.154 (sigma 2.08)")


def test_transient_bench(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("idd.log"), ["idd"], str(tmp_path))
    assert code == 0, errors
    assert table["idd", "tt", "idd_ma"]["value"] == "1.9742"


# edited captures

def test_shortened_mismatch_line(capsys, tmp_path):
    text = capture("irr.log").replace(", irr16_db=39.373..72.9(sigma 6.88), gain16_db=6.057..6.8097(sigma 0.232)", " and 2 more")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 0, errors
    assert table["irr", "tt mismatch", "gain16_db"]["range"] == "6.057..6.8097 (sigma 0.232)"
    assert table["irr", "tt mismatch", "irr16_db"]["sample"] == "27"


def test_shortened_mismatch_line_at_a_set_supply(capsys, tmp_path):
    text = capture("irr_at.log").replace(", irr16_db=49.207..52.154(sigma 2.08), gain16_db=6.2238..6.28(sigma 0.0397)", " and 2 more")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_AT_RUNS)
    assert code == 0, errors
    assert table["irr", "tt vdd=1.14 mismatch", "gain16_db"]["range"] == "6.2238..6.28 (sigma 0.0397)"


def test_worst_sample_of_a_row_with_a_max(capsys, tmp_path):
    text = capture("irr.log").replace("row gain,", "row gain_high, met: 6.80971 dB (at most 9) at tt sample 4; "
                                      "30 values from 6.057 to 6.8097\nrow gain,")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    judged = table["irr", "tt mismatch", "gain16_db"]
    assert (judged["value"], judged["sample"], judged["row"]) == ("6.80971", "4", "gain_high")


def test_missing_figure_fails(capsys, tmp_path):
    text = capture("irr.log").replace("gain16_db=6.057..6.8097(sigma 0.232)", "gain16_db=none")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "irr tt mismatch: no value of gain16_db" in errors


def test_missing_bench_fails(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("irr.log"), ["irr", "idd"], IRR_RUNS)
    assert code == 1
    assert "no figures from bench idd" in errors


def test_failed_runs_fail(capsys, tmp_path):
    line = capture("irr.log").splitlines()[1]
    text = capture("irr.log").replace(line, "irr tt mismatch: 2 of 30 runs failed: ngspice: Timestep too small; "
                                            "see build/h_sim/irr/spec/irr/tt_sample_3/run.log")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "irr tt mismatch: 2 of 30 runs failed" in errors


def test_shortened_line_without_its_logs_fails(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("stage.log"), ["stage"], str(tmp_path))
    assert code == 1
    assert "stage tt vdd=1.14: 77 more figures not read" in errors


def test_shortened_line_that_its_logs_do_not_complete_fails(capsys, tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(STAGE_RUNS, runs)
    log = runs / "stage" / "tt" / "run.log"
    log.write_text(log.read_text().replace("flat_max_db = 0.307143\n", ""))
    code, table, rows, errors = run(capsys, tmp_path, capture("stage.log"), ["stage"], str(runs))
    assert code == 1
    assert "stage tt: 77 more figures not read" in errors
    assert ("stage", "tt vdd=1.2", "flat_max_db") in table


def test_unread_line_fails(capsys, tmp_path):
    text = capture("irr.log") + "Traceback (most recent call last):\n"
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "not read: Traceback" in errors


def test_unread_row_line_fails(capsys, tmp_path):
    text = capture("irr.log").replace("6.45697 dB (at least 3, at most 9) at tt", "6.45697 dB at tt")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "not read: row gain, met on the schematic: 6.45697 dB at tt" in errors


def test_unfinished_run_fails(capsys, tmp_path):
    text = "".join(line for line in capture("irr.log").splitlines(True) if not line.startswith("Not a sign-off"))
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "did not finish" in errors


def test_row_not_measured_fails(capsys, tmp_path):
    text = capture("irr.log").replace("row gain, met on the schematic: 6.45697 dB (at least 3, at most 9) at tt",
                                      "row gain, not measured: 1 of 1 runs gave no value: at tt, the bench printed no gain16_db")
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "row gain not measured" in errors


def test_signoff_error_fails(capsys, tmp_path):
    text = "SIGNOFF ERROR: there is no bench ripple_tran; there are: func, irr, stage\n"
    code, table, rows, errors = run(capsys, tmp_path, text, ["irr"], IRR_RUNS)
    assert code == 1
    assert "not read: SIGNOFF ERROR" in errors
    assert "no figures from bench irr" in errors


def test_missing_log_fails(capsys, tmp_path):
    assert results_table.main([str(tmp_path / "sim.log"), "irr", "--runs", IRR_RUNS]) == 1


# the two modes of one bench, and rows that signoff/pending lists

def run_judged(capsys, tmp_path, text, status, pending_text):
    """(exit code, output, errors) with signoff's exit status and a pending list."""
    log = tmp_path / "sim.log"
    log.write_text(text)
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    code = results_table.main([str(log), "ripple", "--runs", str(tmp_path), "--pending", str(pending),
                               "--signoff-status", str(status)])
    output, errors = capsys.readouterr()
    return code, output, errors


PENDING = "pawphase:spec:ripple_20mhz_narrow  27.3 dB against 30 dB\nother_item  not built\n"


def test_each_mode_keeps_its_own_row(capsys, tmp_path):
    code, table, rows, errors = run(capsys, tmp_path, capture("ripple_modes.log"), ["ripple"], IRR_RUNS)
    wide = table["ripple", "tt mismatch", "rej_20mhz_db"]
    narrow = table["ripple", "tt narrow=1 mismatch", "rej_20mhz_db"]
    assert (wide["row"], wide["sample"]) == ("ripple_20mhz", "15")
    assert (narrow["row"], narrow["sample"], narrow["value"]) == ("ripple_20mhz_narrow", "15", "27.3395")
    assert table["ripple", "tt mismatch", "rej_1mhz_db"]["row"] == "ripple_1mhz"


def test_miss_that_pending_lists_passes(capsys, tmp_path):
    code, output, errors = run_judged(capsys, tmp_path, capture("ripple_modes.log"), 1, PENDING)
    assert code == 0, errors
    assert "open: row ripple_20mhz_narrow is missed and stands in signoff/pending" in output


def test_miss_that_pending_does_not_list_fails(capsys, tmp_path):
    code, output, errors = run_judged(capsys, tmp_path, capture("ripple_modes.log"), 1, "other_item  not built\n")
    assert code == 1
    assert "row ripple_20mhz_narrow missed and not in signoff/pending" in errors


def test_signoff_failure_without_a_miss_fails(capsys, tmp_path):
    text = capture("ripple_modes.log").replace("missed on the schematic", "met on the schematic")
    code, output, errors = run_judged(capsys, tmp_path, text, 1, PENDING)
    assert code == 1
    assert "no missed row explains it" in errors


def test_other_signoff_status_fails(capsys, tmp_path):
    code, output, errors = run_judged(capsys, tmp_path, capture("ripple_modes.log"), 2, PENDING)
    assert code == 1
    assert "signoff sim exited with 2" in errors
