# =============================================================================
# test_benches.py : bench plumbing and bad input
# =============================================================================
import numpy as np
import pytest

from bbf import channel, measure, sim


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


# -----------------------------------------------------------------------------
# code steps without a reset
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0]), (12, [0, 0, 1, 1, 0]), (31, [1, 1, 1, 1, 1]),
                                        (19, [1, 1, 0, 0, 1])])
def test_code_drive_sets_every_bit(code, bits):
    assert channel.code_drive(code) == [f"alter @ecode{bit}[gain] = {value}" for bit, value in enumerate(bits)]


def test_code_drive_refuses_a_code_outside_range():
    with pytest.raises(ValueError):
        channel.code_drive(32)


class DeckSeen(Exception):
    pass


def test_responses_step_the_code_drive_in_one_run(tmp_path, monkeypatch):
    seen = {}

    def run_deck(folder, name, title, body):
        seen["body"] = body
        raise DeckSeen

    class Run:
        folder = tmp_path

        def includes(self):
            return ["* cells"]

    monkeypatch.setattr(sim, "run_deck", run_deck)
    with pytest.raises(DeckSeen):
        channel.responses(Run(), [12, 13, 31])
    body = seen["body"]
    control = body[body.index(".control"):]
    assert ".param code = 12" in body
    assert not [line for line in control if line.split()[0] in ("reset", "alterparam")]
    assert control.count(channel.SWEEP) == 3
    assert control[1] == channel.SWEEP
    first_step = control.index("wrdata ac_code12 mag hr hi") + 1
    assert control[first_step:first_step + 5] == channel.code_drive(13)


# -----------------------------------------------------------------------------
# trim search from a guess
# -----------------------------------------------------------------------------
def counted(function):
    calls = []

    def wrapped(code):
        calls.append(code)
        return function(code)

    return wrapped, calls


def power_law(scale):
    return lambda code: scale * 2e6 * ((27 + code) / 39) ** 0.72


@pytest.mark.parametrize("scale", [0.70, 0.80, 0.95, 0.999, 1.0, 1.02, 1.15, 1.25, 1.5])
def test_guess_finds_the_code_of_the_binary_search(scale):
    f3db, calls = counted(power_law(scale))
    code, value, readings = channel.nearest_code(f3db, 2e6)
    assert (code, value) == measure.trim_search(power_law(scale), 2e6)[:2]
    assert len(set(calls)) == len(calls) == len(readings)


def test_guess_needs_few_runs_near_the_default_code():
    f3db, calls = counted(power_law(1.0))
    channel.nearest_code(f3db, 2e6)
    assert len(calls) <= 3


@pytest.mark.parametrize("seed", range(40))
def test_any_rising_f3db_gives_the_answer_of_the_binary_search(seed):
    rng = np.random.default_rng(seed)
    values = np.cumsum(rng.uniform(0.005e6, 0.15e6, 32)) + rng.uniform(0.2e6, 2.5e6)
    f3db = lambda code: float(values[code])  # noqa: E731
    assert channel.nearest_code(f3db, 2e6)[:2] == measure.trim_search(f3db, 2e6)[:2]


@pytest.mark.parametrize("below, above, expected", [(1.99e6, 2.05e6, 10), (1.95e6, 2.01e6, 11)])
def test_guess_picks_the_nearer_side_in_both_orders(below, above, expected):
    def f3db(code):
        return below - (10 - code) * 0.05e6 if code <= 10 else above + (code - 11) * 0.05e6

    assert channel.nearest_code(f3db, 2e6)[0] == expected


def test_guess_clamps_at_the_ends():
    assert channel.nearest_code(lambda code: 1e6 + code, 2e6)[0] == 31
    assert channel.nearest_code(lambda code: 3e6 + code, 2e6)[0] == 0
