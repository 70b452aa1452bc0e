# =============================================================================
# test_benches.py : bench plumbing and bad input
# =============================================================================
import pytest

from bbf import channel, sim


@pytest.mark.parametrize("code", [-1, 32, 12.0, "12"])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        channel.check_code(code)


def test_every_code_is_accepted():
    assert [channel.check_code(code) for code in range(32)] == list(range(32))


def test_bench_outside_signoff_fails():
    with pytest.raises(sim.SimulationError, match="SIGNOFF_HEADER"):
        sim.Signoff(environ={})


def test_missing_netlist_is_named(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(sim.SimulationError, match="cells.spice"):
        sim.Signoff(environ=environ)


def test_levels_handed_over_are_not_included_again(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cf a b\n.ends\n.subckt biquad_hq a b\n.ends\n")
    run = sim.Signoff(environ={"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                               "SIGNOFF_DIR": str(tmp_path)})
    included = "\n".join(run.includes())
    assert "biquad_hq.spice" not in included
    assert "biquad_lq.spice" in included and "bbf.spice" in included


def test_failed_simulation_stops_with_its_name(tmp_path):
    with pytest.raises(sim.SimulationError, match="broken.sp"):
        sim.run_deck(tmp_path, "broken", "broken deck", ["R1 a 0 1k", "X1 a nosuchcell", ".op"])


def test_missing_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimulationError, match="kit model library"):
        sim.kit_models()


# -----------------------------------------------------------------------------
# crossings of a corner
# -----------------------------------------------------------------------------

@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "kit_models", lambda: tmp_path)


def test_corner_without_crossing_is_unchanged(fake_kit):
    assert sim.corner_header("fast") == sim.corner_header("fast", at={})
    header = "\n".join(sim.corner_header("fast"))
    assert "mos_ff" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp -20" in header and ".param vdd=3.6" in header


def test_crossing_moves_only_the_keys_it_names(fake_kit):
    header = "\n".join(sim.corner_header("fast", at={"temp": 85, "vdd": 3.0}))
    assert ".temp 85" in header and ".param vdd=3.0" in header
    assert "mos_ff" in header and "res_bcs" in header and "cap_bcs" in header
    header = "\n".join(sim.corner_header("slow", at={"res": "bcs", "cap": "bcs"}))
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp 85" in header and ".param vdd=3.0" in header


@pytest.mark.parametrize("at", [{"supply": 3.0}, {"res": "worst"}, {"process": "nokit"}])
def test_crossing_with_unknown_key_or_value_fails(fake_kit, at):
    with pytest.raises(sim.SimulationError, match="crossing"):
        sim.corner_header("tt", at=at)
