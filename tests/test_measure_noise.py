"""Known-answer tests of the noise and nyquist sub-commands of scripts/measure.py, and of the
netlist copy in scripts/noise_coupling.py, on the cases in tests/cases/noise."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402
import noise_coupling  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "noise")
GROUPS = ["--group", "stage1=xcore.xs1.*", "--group", "source=xdrv.*", "--group", "pins=rcm"]


def run(capsys, *argv):
    code = measure.main(list(argv))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures, captured.err


def noise(capsys, raw="noise_known.noise", gain="noise_gain.dat", groups=GROUPS, *options):
    return run(capsys, "noise", os.path.join(CASES, raw), os.path.join(CASES, gain), "--band", "6e6:26e6",
               "--at", "6e6,16e6,26e6", *groups, *options)


# input-referred noise and shares

def test_densities_leave_out_the_source(capsys):
    code, figures, _ = noise(capsys)
    assert code == 0
    # filter power 9e-16 * f / 16 MHz + 1e-16 V^2/Hz at the output, gain 2
    assert figures["in_6mhz_nv"] == pytest.approx(10.4583, rel=1e-5)
    assert figures["in_16mhz_nv"] == pytest.approx(15.8114, rel=1e-5)
    assert figures["in_26mhz_nv"] == pytest.approx(19.7642, rel=1e-5)


def test_band_integrals(capsys):
    code, figures, _ = noise(capsys)
    assert code == 0
    # 1e-15 / 4 V^2/Hz over 20 MHz for the filter, 4e-16 / 4 for the source
    assert figures["in_band_uv"] == pytest.approx(70.7107, rel=1e-5)
    assert figures["source_band_uv"] == pytest.approx(44.7214, rel=1e-5)


def test_shares_of_groups_and_parts(capsys):
    code, figures, _ = noise(capsys, "noise_known.noise", "noise_gain.dat", GROUPS,
                             "--part", "coupling=xcore.xs1.*.nr1")
    assert code == 0
    assert figures["share_stage1_pct"] == pytest.approx(100 * 10 / 14, rel=1e-5)
    assert figures["share_source_pct"] == pytest.approx(100 * 4 / 14, rel=1e-5)
    assert figures["share_pins_pct"] == 0
    assert figures["share_coupling_pct"] == pytest.approx(100 * 1 / 14, rel=1e-5)


def test_device_in_no_group_fails(capsys):
    code, figures, error = noise(capsys, "noise_known.noise", "noise_gain.dat", GROUPS[:4])
    assert code == 1 and not figures
    assert "in no group" in error


def test_device_in_two_groups_fails(capsys):
    code, figures, error = noise(capsys, "noise_known.noise", "noise_gain.dat", GROUPS + ["--group", "wide=xcore.*"])
    assert code == 1 and not figures
    assert "groups stage1 and wide" in error


def test_empty_part_fails(capsys):
    code, figures, error = noise(capsys, "noise_known.noise", "noise_gain.dat", GROUPS, "--part", "sum=xcore.xsum.*")
    assert code == 1 and not figures
    assert "part sum holds no device" in error


def test_negative_generator_fails(capsys):
    code, figures, error = noise(capsys, "noise_negative.noise")
    assert code == 1 and not figures
    assert "add up" in error


def test_complex_plot_fails(capsys):
    code, figures, error = noise(capsys, "noise_complex.noise")
    assert code == 1 and not figures
    assert "not real" in error


def test_short_plot_fails(capsys):
    code, figures, error = noise(capsys, "noise_short.noise")
    assert code == 1 and not figures
    assert "values" in error


def test_gain_on_other_frequencies_fails(capsys):
    code, figures, error = noise(capsys, "noise_known.noise", "noise_gain_shifted.dat")
    assert code == 1 and not figures
    assert "same frequencies" in error


def test_missing_point_fails(capsys):
    code, figures, error = run(capsys, "noise", os.path.join(CASES, "noise_known.noise"),
                               os.path.join(CASES, "noise_gain.dat"), "--band", "6e6:26e6", "--at", "8e6", *GROUPS)
    assert code == 1 and not figures
    assert "no point at 8e+06" in error


def test_band_past_the_sweep_fails(capsys):
    code, figures, error = run(capsys, "noise", os.path.join(CASES, "noise_known.noise"),
                               os.path.join(CASES, "noise_gain.dat"), "--band", "6e6:40e6", "--at", "16e6", *GROUPS)
    assert code == 1 and not figures
    assert "band edges" in error


def test_generators_are_not_devices():
    names, data = measure.load_raw(os.path.join(CASES, "noise_known.noise"))
    _, _, devices = measure.device_noise(names, data)
    assert sorted(devices) == ["rcm", "xcore.xs1.x1.nsg13_lv_nmos", "xcore.xs1.x2.nr1", "xdrv.rpi"]


# single parts against 4kT Re(Z)

def test_nyquist_ratios(capsys):
    code, figures, _ = run(capsys, "nyquist", os.path.join(CASES, "nyquist.dat"), "--parts", "plain,excess",
                           "--at", "16e6")
    assert code == 0
    assert figures["plain_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["excess_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ratio_min"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ratio_max"] == pytest.approx(2.0, rel=1e-6)


def test_nyquist_missing_part_fails(capsys):
    code, figures, error = run(capsys, "nyquist", os.path.join(CASES, "nyquist.dat"), "--parts", "plain,switch",
                               "--at", "16e6")
    assert code == 1 and not figures
    assert "z_switch" in error


# the lengthened netlist

NETLIST = """.subckt pps_stage_8m5 a b vss
X31 a n1 vss rhigh l=55u w=2u b=0
X32 n1 b vss rhigh l=55u w=2u b=0
X33 a b vss rppd l=10u w=1u
.ends
.subckt pps_bias a b vss
XRVH a b vss rhigh w=4u l=6.5u
.ends
.subckt pps_sum a b vss
XRIPI a b vss rhigh w=2.5u l=290u
.ends"""


def test_lengthen_named_cells_only():
    text, changed = noise_coupling.lengthen(NETLIST, ["pps_stage_8m5", "pps_sum"], 1.5)
    assert changed == {"pps_stage_8m5": 2, "pps_sum": 1}
    lines = text.split("\n")
    assert lines[1] == "X31 a n1 vss rhigh l=8.250000e-05 w=2u b=0"
    assert lines[3] == "X33 a b vss rppd l=10u w=1u"
    assert lines[6] == "XRVH a b vss rhigh w=4u l=6.5u"
    assert lines[9] == "XRIPI a b vss rhigh w=2.5u l=4.350000e-04"


def test_lengthen_cell_without_rhigh_fails():
    with pytest.raises(noise_coupling.BenchError, match="no rhigh in pps_load"):
        noise_coupling.lengthen(NETLIST, ["pps_sum", "pps_load"], 1.5)


def test_spice_numbers():
    assert noise_coupling.spice_number("55u") == pytest.approx(55e-6)
    assert noise_coupling.spice_number("1meg") == pytest.approx(1e6)
    assert noise_coupling.spice_number("2.5e-6") == pytest.approx(2.5e-6)
    with pytest.raises(noise_coupling.BenchError):
        noise_coupling.spice_number("{load_l}")
