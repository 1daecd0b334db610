"""Known-answer tests of the mode sub-command of scripts/measure.py on the tables in tests/cases/mode."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "mode")
TONES = ["--desired", "1e6,3e6,5e6,7e6", "--image", "2e6,6e6", "--irr-min", "36"]


def run(capsys, name, *options, probes="2", hold="8e-6"):
    code = measure.main(["mode", os.path.join(CASES, name), "--ramp-end", "2e-6", "--probes", probes,
                         "--hold", hold, *(options or TONES)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures


def test_startup_segment(capsys):
    code, figures = run(capsys, "mode_wide_slow.tran")
    assert code == 0
    assert figures["startup_settle_us"] == pytest.approx(2.4, abs=0.06)
    assert figures["startup_tail_min_ua"] == pytest.approx(11.0, rel=1e-4)


def test_rejection_settles_last_after_the_toggle_to_wide(capsys):
    code, figures = run(capsys, "mode_wide_slow.tran")
    assert code == 0
    # the tails settle 1.8 us after the toggle, the rejection 3 us after it
    assert figures["settle_wide_us"] == pytest.approx(3.0, abs=1e-6)
    # the rejection returns 0.5 us after the toggle back, the dipped tail 1.463 us after it
    assert figures["settle_narrow_us"] == pytest.approx(1.463, abs=0.06)
    assert figures["settle_us"] == pytest.approx(3.0, abs=1e-6)
    assert figures["toggle_irr_min_db"] == pytest.approx(0.0, abs=1e-3)


def test_smallest_tail_after_the_first_toggle(capsys):
    code, figures = run(capsys, "mode_wide_slow.tran")
    assert code == 0
    assert figures["tail_min_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["narrow_return_pct"] == pytest.approx(0.5, rel=1e-4)


def test_settled_rejection_of_each_segment(capsys):
    code, figures = run(capsys, "mode_wide_slow.tran")
    assert code == 0
    expected = {"startup_irr2_db": 45, "startup_irr6_db": 40, "wide_irr2_db": 50, "wide_irr6_db": 47,
                "narrow_irr2_db": 44, "narrow_irr6_db": 41}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_rejection_that_never_returns_reads_the_whole_segment(capsys):
    code, figures = run(capsys, "mode_never.tran")
    assert code == 0
    assert figures["settle_narrow_us"] == pytest.approx(8.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(8.0, abs=1e-6)
    assert figures["narrow_irr6_db"] == pytest.approx(0.0, abs=1e-3)


def test_pin_that_stays_wide_fails(capsys):
    code, figures = run(capsys, "mode_stuck_wide.tran")
    assert code == 1
    assert figures == {}


def test_missing_probe_fails(capsys):
    code, _ = run(capsys, "mode_wide_slow.tran", probes="3")
    assert code == 1


def test_short_segment_fails(capsys):
    code, _ = run(capsys, "mode_wide_slow.tran", hold="9e-6")
    assert code == 1


def test_image_tone_outside_the_desired_tones_fails(capsys):
    code, _ = run(capsys, "mode_wide_slow.tran", "--desired", "1e6,3e6,5e6,7e6", "--image", "2e6,8e6",
                  "--irr-min", "36")
    assert code == 1


def test_missing_file_fails(capsys):
    code, _ = run(capsys, "no_such_run.tran")
    assert code == 1
