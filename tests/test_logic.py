# =============================================================================
# test_logic.py : output parsing of the logic benches
# =============================================================================
import importlib.util
import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.append(str(BENCHES))
import logic  # noqa: E402
import logic_reset  # noqa: E402

FINISH = "tests/logic/tb_tune_sar.sv:417: $finish called at 608718750 (1ps)"


# -----------------------------------------------------------------------------
# logic bench
# -----------------------------------------------------------------------------
def test_clean_bench_output_is_read():
    counts, lines = logic.parse_bench(f"tables = 4\nruns = 12\nfailures = 0\n{FINISH}\n")
    assert counts == {"tables": 4, "runs": 12, "failures": 0} and lines == []


def test_failures_are_counted_and_kept():
    text = ("FAIL rising, first run after reset: AZ = 0, expected 1 (run cycle 159)\n"
            "FAIL rising, first run after reset: chosen code 20, expected 21\n"
            "tables = 1\nruns = 1\nfailures = 2\n")
    counts, lines = logic.parse_bench(text)
    assert counts["failures"] == 2 and len(lines) == 2


@pytest.mark.parametrize("text", [
    "",                                                    # missing output
    "tables = 4\nruns = 12\n",                             # no failure count
    "tables = 4\nruns = 12\nfailures = zero\n",            # garbled count
    "tables = 4\nruns = 12\nfailures = 0\nfailures = 0\n", # printed twice
    "tables = 4\nruns = 12\nfailures = 1\n",               # count without its line
    "tables = 4\nruns = 12\nsegmentation fault\nfailures = 0\n",
    "tables = 0\nruns = 0\nfailures = 0\n",                # nothing checked
])
def test_bad_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


# -----------------------------------------------------------------------------
# readings tables
# -----------------------------------------------------------------------------
def test_table_is_read(tmp_path):
    path = tmp_path / "readings_case.txt"
    path.write_text("# comment\n" + "".join(f"{code} {0.8 + 0.01 * code}\n" for code in range(32)))
    assert logic.read_table(path)[31] == pytest.approx(1.11)


@pytest.mark.parametrize("body", [
    "".join(f"{code} 0.9\n" for code in range(31)),               # code 31 missing
    "".join(f"{code} 0.9\n" for code in range(32)) + "5 0.9\n",   # repeated
    "".join(f"{code} 0.9\n" for code in range(32)) + "32 0.9\n",  # outside
    "".join(f"{code} 0.9 extra\n" for code in range(32)),          # garbled
    "".join(f"{code} high\n" for code in range(32)),
])
def test_bad_table_fails(tmp_path, body):
    path = tmp_path / "readings_bad.txt"
    path.write_text(body)
    with pytest.raises(logic.LogicError, match="readings_bad.txt"):
        logic.read_table(path)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(logic.LogicError, match="readings_none.txt"):
        logic.read_table(tmp_path / "readings_none.txt")


# -----------------------------------------------------------------------------
# reset test
# -----------------------------------------------------------------------------
def test_clean_reset_output_is_read():
    assert logic_reset.parse_reset(f"samples = 66\nunknowns = 0\n{FINISH}\n") == (0, [])


def test_unknown_outputs_are_counted():
    text = "UNKNOWN DONE = x with RESETN low, before any CLK edge\nsamples = 66\nunknowns = 1\n"
    assert logic_reset.parse_reset(text)[0] == 1


@pytest.mark.parametrize("text", [
    "",
    "samples = 66\n",
    "samples = 66\nunknowns = 1\n",
    "samples = 66\nunknowns = -\n",
    "samples = 0\nunknowns = 0\n",
    "samples = 66\nunknowns = 0\nvvp: internal error\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic_reset.parse_reset(text)


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.require_tool("iverilog")


# -----------------------------------------------------------------------------
# flow bench
# -----------------------------------------------------------------------------
def load_flow():
    spec = importlib.util.spec_from_file_location("flow_bench", BENCHES / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()

STA = """Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
worst slack max 48.9135
worst slack min 0.3741
"""


def test_sta_report_is_read():
    assert flow.parse_sta(STA) == (48.9135, 0.3741)


@pytest.mark.parametrize("text", [
    "",
    STA.replace("worst slack min 0.3741\n", ""),
    STA.replace("0.3741", "INF?"),
    STA.replace("clkload1/Y", "_405_/Y"),
    STA.replace("Found 2 unannotated", "Found 3 unannotated"),
    STA + "worst slack max 1.0\n",
])
def test_bad_sta_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


def test_route_metrics_are_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}')
    assert flow.metric(path, "detailedroute__antenna__violating__nets") == 2


@pytest.mark.parametrize("body", ['{}', '{"detailedroute__route__drc_errors": "N/A"}', "not json"])
def test_bad_route_metrics_fail(tmp_path, body):
    path = tmp_path / "5_2_route.json"
    path.write_text(body)
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.metric(path, "detailedroute__route__drc_errors")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")
