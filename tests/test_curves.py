# =============================================================================
# test_curves.py : I/Q match algebra and curve script inputs
# =============================================================================
import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

TOOLS = pathlib.Path(__file__).resolve().parent.parent / "tools"
SPEC = importlib.util.spec_from_file_location("iq_match", TOOLS / "iq_match.py")
iq_match = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iq_match)


# -----------------------------------------------------------------------------
# image rejection
# -----------------------------------------------------------------------------
def test_perfect_pair_rejects_without_limit():
    assert iq_match.image_rejection_db(1.0, 0.0) > 200


def test_phase_error_alone():
    # g = 1: IRR = 20 log10(cot(phi / 2)), 41.18 dB at 1 deg
    assert iq_match.image_rejection_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert iq_match.image_rejection_db(1.0, 1.0) == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))))


def test_gain_error_alone():
    # phi = 0: IRR = 20 log10((1 + g) / (1 - g)), 46.06 dB for 1 %
    assert iq_match.image_rejection_db(1.01, 0.0) == pytest.approx(46.06, abs=0.01)
    assert iq_match.image_rejection_of_pair(20 * math.log10(1.01), 0.0) == pytest.approx(46.06, abs=0.01)


def test_both_errors_reject_less_than_either():
    both = iq_match.image_rejection_db(1.01, 1.0)
    assert both < iq_match.image_rejection_db(1.01, 0.0)
    assert both < iq_match.image_rejection_db(1.0, 1.0)
    # small errors: image to wanted is (eps^2 + phi^2) / 4
    epsilon, phi = 0.01, math.radians(1.0)
    assert both == pytest.approx(-10 * math.log10((epsilon ** 2 + phi ** 2) / 4), abs=0.05)


# -----------------------------------------------------------------------------
# spread over samples
# -----------------------------------------------------------------------------
def made_up_samples(count, gain_sigma_db, phase_sigma_deg, seed):
    rng = np.random.default_rng(seed)
    freq = np.linspace(0.1e6, 1.9e6, 5)
    nominal = 1 / (1 + 1j * freq / 2e6)
    gain = rng.normal(0, gain_sigma_db, (count, 1))
    phase = rng.normal(0, phase_sigma_deg, (count, 1))
    return nominal * 10 ** (gain / 20) * np.exp(1j * np.radians(phase)), gain[:, 0], phase[:, 0]


def test_spread_reads_back_the_drawn_sigma():
    responses, gain, phase = made_up_samples(40, 0.02, 0.3, seed=1)
    gain_sigma, phase_sigma = iq_match.spread(responses)
    assert gain_sigma == pytest.approx(np.full(5, gain.std(ddof=1)), rel=1e-9)
    assert phase_sigma == pytest.approx(np.full(5, phase.std(ddof=1)), rel=1e-3)


def test_spread_ignores_a_common_phase_of_half_a_turn():
    responses, _, phase = made_up_samples(40, 0.02, 0.3, seed=2)
    _, phase_sigma = iq_match.spread(-responses)
    assert phase_sigma == pytest.approx(np.full(5, phase.std(ddof=1)), rel=1e-3)


def test_difference_of_two_channels_is_sqrt2_wider():
    first, _, _ = made_up_samples(20000, 0.02, 0.3, seed=3)
    second, _, _ = made_up_samples(20000, 0.02, 0.3, seed=4)
    gain_sigma, phase_sigma = iq_match.spread(first)
    ratio = first / second
    gain_difference = (20 * np.log10(np.abs(ratio))).std(axis=0, ddof=1)
    phase_difference = np.degrees(np.angle(ratio)).std(axis=0, ddof=1)
    assert iq_match.difference_sigma(gain_sigma) == pytest.approx(gain_difference, rel=0.03)
    assert iq_match.difference_sigma(phase_sigma) == pytest.approx(phase_difference, rel=0.03)
    assert iq_match.difference_sigma(1.0) == pytest.approx(math.sqrt(2))


def test_one_sample_has_no_spread():
    with pytest.raises(ValueError):
        iq_match.spread(np.ones((1, 5), complex))


# -----------------------------------------------------------------------------
# section netlist
# -----------------------------------------------------------------------------
COMMANDS = [
    ["iq_match.py"],
    ["curves.py", "response"],
    ["curves.py", "codes"],
    ["curves.py", "offset"],
    ["curves.py", "thd"],
    ["model_report.py"],
    ["model_shape.py"],
]


def run_tool(words, tmp_path, *options):
    return subprocess.run([sys.executable, str(TOOLS / words[0]), *words[1:], *options, "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("words", COMMANDS, ids=lambda words: " ".join(words))
def test_missing_section_netlist_stops_with_its_name(words, tmp_path):
    missing = tmp_path / "no_such_biquad_hq.spice"
    result = run_tool(words, tmp_path, "--section-netlist", str(missing))
    assert result.returncode != 0
    assert str(missing) in result.stderr


@pytest.mark.parametrize("words", COMMANDS, ids=lambda words: " ".join(words))
def test_section_netlist_has_no_default(words, tmp_path):
    result = run_tool(words, tmp_path)
    assert result.returncode != 0
    assert "--section-netlist" in result.stderr


def test_netlist_without_the_section_stops(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt biquad_lq a b\n.ends\n")
    result = run_tool(["iq_match.py"], tmp_path, "--section-netlist", str(netlist))
    assert result.returncode != 0
    assert "defines no subcircuit biquad_hq" in result.stderr


def test_more_than_two_jobs_is_refused(tmp_path):
    result = run_tool(["curves.py", "thd"], tmp_path, "--section-netlist", str(tmp_path / "x.spice"), "--jobs", "3")
    assert result.returncode != 0
    assert "--jobs" in result.stderr
