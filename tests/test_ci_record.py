"""Known-answer tests of the CI record writer, on a report captured from signoff run signoff/pps_stage_30m.toml."""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ci_record  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ci_record" / "pps_stage_30m.report.json"
TIMES = "ci: make test took 18 s wall (0.3 min) and 46 s of CPU (0.8 CPU-minutes, user and system, children included)\n"


def clone(tmp_path, with_report=True):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pps_stage_30m.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "signoff" / "pps_stage_30m.limits.toml", tmp_path / "signoff")
    if with_report:
        folder = tmp_path / "build" / "signoff" / "pps_stage_30m"
        folder.mkdir(parents=True)
        shutil.copy(CASE, folder / "report.json")
    git = ["git", "-C", str(tmp_path), "-c", "user.email=ci@localhost", "-c", "user.name=ci"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git[:3] + ["add", "signoff"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "case"], check=True)
    return tmp_path


def test_record_of_one_configuration(tmp_path):
    root = clone(tmp_path)
    log = tmp_path / "ci.log"
    log.write_text(TIMES + "SIGNOFF PASS pps_stage_30m: 5 passed\n")
    out = tmp_path / "record.md"
    assert ci_record.main([str(root), str(log), "--out", str(out)]) == 0
    text = out.read_text()
    assert "18 s wall (0.3 min) and 46 s of CPU" in text
    assert "| spec | pass | notch | 32.99545 dB (at least 30) at fast_hot; 6 values from 32.995 to 33.918 |" in text
    assert "| lvs | pass | pps_stage_30m | 121 devices and 12 ports match |" in text
    assert "pps_stage_30m.area_um2 = 46039.8" in text


def test_missing_report_fails(tmp_path):
    root = clone(tmp_path, with_report=False)
    log = tmp_path / "ci.log"
    log.write_text(TIMES + "SIGNOFF PASS pps_stage_30m: 5 passed\n")
    assert ci_record.main([str(root), str(log), "--out", str(tmp_path / "record.md")]) == 1


def test_log_without_times_fails(tmp_path):
    root = clone(tmp_path)
    log = tmp_path / "ci.log"
    log.write_text("SIGNOFF PASS pps_stage_30m: 5 passed\n")
    assert ci_record.main([str(root), str(log), "--out", str(tmp_path / "record.md")]) == 1


def test_missing_verdict_fails(tmp_path):
    root = clone(tmp_path)
    log = tmp_path / "ci.log"
    log.write_text(TIMES)
    assert ci_record.main([str(root), str(log), "--out", str(tmp_path / "record.md")]) == 1
