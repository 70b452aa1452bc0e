# =============================================================================
# test_spread_breakdown.py : group copies and statistics of the spread tool
# =============================================================================
import importlib.util
import math
import pathlib

import pytest

from bbf import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("spread_breakdown", ROOT / "tools" / "spread_breakdown.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)

CELL = """\
.subckt demo A B VDD VSS
* pair
XM1   A  B  T  VSS sg13_hv_nmos w=4u l=1u ng=1      ; pair
XM2   B  A  T  VSS sg13_hv_nmos w=4u l=1u ng=1 mm_ok=1
XR1   T  VSS VSS rppd w=1u l=10u                    ; tail resistor
XC1   A  VSS cap_cmim w=10u l=10u
XCW1  A  VSS cparasitic c=10f                       ; wire
XSUB  A  B  VDD VSS other
.ends demo
"""


# netlist parsing

def test_devices_are_mos_rppd_and_cmim_only():
    assert tool.device_names(CELL) == ["XM1", "XM2", "XR1", "XC1"]
    assert tool.device_model("XC1 A VSS cap_cmim w=10u l=10u") == "cap_cmim"
    assert tool.device_model("* XM9 A B C D sg13_hv_nmos") is None


def test_copy_switches_off_every_device_outside_the_group():
    text = tool.switched_text(CELL, {"XM1"})
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] == "X"}
    assert "mm_ok" not in lines["XM1"]
    for name in ("XM2", "XR1", "XC1"):
        assert lines[name].split(";")[0].split()[-1] == "mm_ok=0"
        assert lines[name].count("mm_ok") == 1
    assert "mm_ok" not in lines["XCW1"] and "mm_ok" not in lines["XSUB"]
    assert lines["XR1"].endswith("; tail resistor")


def test_copy_of_all_keeps_the_cell():
    assert tool.switched_text(CELL, None) == CELL


# groups

def test_rest_takes_what_the_other_groups_leave():
    groups = [("pair", "demo", ["XM1", "XM2"]), ("rest", "demo", None)]
    table = tool.group_table({"demo": CELL}, groups)
    assert table == {"pair": {"demo": ["XM1", "XM2"]}, "rest": {"demo": ["XR1", "XC1"]}}


def test_group_over_two_cells():
    groups = [("caps", "demo", ["XC1"]), ("caps", "copy", ["XC1"]), ("rest", "demo", None),
              ("rest", "copy", None)]
    table = tool.group_table({"demo": CELL, "copy": CELL}, groups)
    assert table["caps"] == {"demo": ["XC1"], "copy": ["XC1"]}


@pytest.mark.parametrize("groups, message", [
    ([("pair", "demo", ["XM1", "XM7"]), ("rest", "demo", None)], "no device XM7"),
    ([("a", "demo", ["XM1"]), ("b", "demo", ["XM1"]), ("rest", "demo", None)], "both"),
    ([("pair", "demo", ["XM1", "XM2"])], "in no group"),
    ([("pair", "gone", ["XM1"])], "has no file"),
])
def test_bad_groups_fail(groups, message):
    with pytest.raises(tool.BreakdownError, match=message):
        tool.group_table({"demo": CELL}, groups)


def test_project_groups_cover_the_cells():
    texts = tool.read_cells(ROOT / "cells")
    table = tool.group_table(texts)
    assert table["bota tail copies"] == {"bota": ["XMT", "XMTA", "XMTB"]}
    assert set(table["vref filters"]) == {"biquad_lq", "biquad_hq"}


# kit check

def test_model_without_mm_ok_is_not_isolated(tmp_path):
    (tmp_path / "sg13g2_moshv_mod_mismatch.lib").write_text(
        ".subckt sg13_hv_nmos d g s b\n+ w=1u l=1u mm_ok=1\n.ends\n")
    (tmp_path / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n.param w=1u l=1u\n.ends\n")
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(".subckt cap_cmim P M\n.param mm_ok=1\n.ends\n")
    switchable = tool.switchable_models(tmp_path)
    assert switchable == {"sg13_hv_nmos", "cap_cmim"}
    assert not tool.isolated({"demo": CELL}, {"demo": ["XM1", "XM2"]}, switchable)
    assert tool.isolated({"demo": CELL}, {"demo": ["XR1"]}, switchable)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="kit mismatch library missing"):
        tool.switchable_models(tmp_path)


# statistics

def test_spread_known_answer():
    assert tool.spread_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)
    assert tool.spread_pct([2e6 * (1 + 0.01 * k) for k in (-1, 1)]) == pytest.approx(100 * math.sqrt(2) * 0.01)


def test_shares_in_either_order():
    forward = tool.shares({"a": 3.0, "b": 4.0}, 5.0)
    backward = tool.shares({"b": 4.0, "a": 3.0}, 5.0)
    assert forward == backward == pytest.approx({"a": 36.0, "b": 64.0})
    assert tool.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[2e6], [2e6, float("nan")], [-1.0, 1.0], ["garbled", 2e6]])
def test_bad_samples_fail(values):
    with pytest.raises((tool.BreakdownError, ValueError)):
        tool.spread_pct(values)


def test_zero_total_fails():
    with pytest.raises(tool.BreakdownError):
        tool.shares({"a": 1.0}, 0.0)


# inputs

def test_missing_cell_file_is_named(tmp_path):
    for cell in tool.CELLS[1:]:
        (tmp_path / f"{cell}.spice").write_text("")
    with pytest.raises(sim.SimulationError, match="cf.spice"):
        tool.read_cells(tmp_path)


def test_missing_cell_folder_fails(tmp_path):
    with pytest.raises(tool.BreakdownError, match="cell folder missing"):
        tool.read_cells(tmp_path / "none")


@pytest.mark.parametrize("argv", [["-j", "3"], ["--samples", "1"], ["--out", "/tmp/elsewhere"]])
def test_bad_options_stop(argv):
    with pytest.raises(SystemExit):
        tool.main(argv)
