"""Known-answer tests of the ripple budget's grouping, linearity check, table and distribution."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ripple_budget  # noqa: E402
import ripple_budget_table  # noqa: E402
import ripple_distribution  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "ripple_budget")


def elements():
    _, cells = ripple_budget.read_subcircuits(os.path.join(CASES, "cell.spice"))
    return ripple_budget.group_elements("xcore.xs2", cells["pps_stage_8m5"], {})


def test_halves_join_and_lone_devices_stay():
    mos = {tuple(e["names"]): e for e in elements() if e["kind"] == "mos"}
    assert ("XMA_PI_1", "XMA_PI_2") in mos
    assert ("XMA_NI_1",) in mos
    assert mos[("XMA_PI_1", "XMA_PI_2")]["class"] == "signal devices"
    assert mos[("XMD_PI",)]["class"] == "diode loads"


def test_resistor_segments_form_one_chain_with_two_ends():
    chains = [e for e in elements() if e["kind"] == "res"]
    assert len(chains) == 1
    assert chains[0]["names"] == ["XRC_PI_1", "XRC_PI_2"]
    assert chains[0]["class"] == "coupling R"


def test_capacitor_units_add_their_area_and_wire_estimates_are_left_out():
    caps = [e for e in elements() if e["kind"] == "cap"]
    assert len(caps) == 1
    assert caps[0]["area_um2"] == pytest.approx(200.0)


def test_handles_rename_one_terminal_each():
    lines, cells = ripple_budget.read_subcircuits(os.path.join(CASES, "cell.spice"))
    found = elements()
    for element in found:
        if element["kind"] == "res":
            element["ohm"] = 100e3
        if element["kind"] == "cap":
            element["farad"] = 0.3e-12
    placed = [dict(e, place="xcore.xs2") for e in found]
    text = "\n".join(ripple_budget.handle_netlist(lines, cells, placed))
    assert "XMA_PI_1 op_i gp_i__os" in text and "XMA_PI_2 op_i gp_i__os" in text
    assert text.count("Vos") == sum(e["kind"] == "mos" for e in found)
    assert "Rdl" in text and "Cdl" in text


def test_linear_step_passes_and_a_jump_fails():
    rest = np.array([0.0, 0.0])
    assert np.all(ripple_budget.linear(np.array([1.0, 2.0]), rest, np.array([-1.0, -2.05])))
    assert not np.all(ripple_budget.linear(np.array([1.0, 2.0]), rest, np.array([-1.0, -5.0])))


def test_worst_of_thirty_of_one_real_term_is_near_two_sigma():
    value = ripple_budget.worst_of(np.array([1.0 + 0j]), np.random.default_rng(1))
    assert 1.9 < value < 2.3


def test_table_adds_powers_of_a_class():
    text = ripple_budget_table.table([("wide", os.path.join(CASES, "budget_before.tsv"))])
    total = [line for line in text.splitlines() if line.startswith("all")][0].split()
    assert float(total[-2]) == pytest.approx(60 - 10 * np.log10(2), abs=0.05)
    assert float(total[-1]) == pytest.approx(60 - 10 * np.log10(1.1), abs=0.05)


def test_distribution_counts_under_goal_and_limit():
    result = ripple_distribution.distribution(os.path.join(CASES, "values.csv"), 3)
    assert result["ripple_1mhz"]["worst"] == 39.0 and result["ripple_1mhz"]["sample"] == 3
    assert result["ripple_1mhz"]["under_goal"] == 2 and result["ripple_1mhz"]["under_limit"] == 1
    assert result["ripple_20mhz_narrow"]["median"] == 31.0


def test_distribution_fails_on_a_missing_sample():
    with pytest.raises(ValueError):
        ripple_distribution.distribution(os.path.join(CASES, "values.csv"), 4)
