# =============================================================================
# test_noise.py : noise tables, cross spectrum and corner header
# =============================================================================
import numpy as np
import pytest

from bbf import measure, noise, sim


def write_table(path, freqs, values):
    np.savetxt(path, np.column_stack([freqs, values]))
    return path


class FakeRun:
    def __init__(self, folder, header):
        self.folder = folder
        self.header = header

    def includes(self):
        return list(self.header)


# -----------------------------------------------------------------------------
# tables
# -----------------------------------------------------------------------------

def test_table_on_the_grid_is_squared(tmp_path):
    path = write_table(tmp_path / "good", noise.FREQS, np.full(noise.FREQS.size, 3e-12))
    assert noise.spectrum(path) == pytest.approx(np.full(noise.FREQS.size, 9e-24))


@pytest.mark.parametrize("freqs", [np.logspace(4, 8, 101), np.logspace(4, 8.1, 161), noise.FREQS[:-1]])
def test_wrong_grid_fails(tmp_path, freqs):
    path = write_table(tmp_path / "grid", freqs, np.ones(freqs.size) * 1e-12)
    with pytest.raises(measure.MeasureError, match="points"):
        noise.spectrum(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        noise.spectrum(tmp_path / "absent")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "1e4 abc\n2e4 def\n", "1e4 nan\n2e4 nan\n", "1e4\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "garbled"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.spectrum(path)


def test_zero_noise_fails(tmp_path):
    values = np.full(noise.FREQS.size, 1e-12)
    values[10:20] = 0
    path = write_table(tmp_path / "silent", noise.FREQS, values)
    with pytest.raises(measure.MeasureError, match="zero"):
        noise.spectrum(path)


# -----------------------------------------------------------------------------
# cross spectrum
# -----------------------------------------------------------------------------

def test_cross_spectrum_of_two_mixed_sources():
    # i_XP = a u + b v and i_XN = c u + d v, with u and v independent and white
    a, b, c, d = 3.0, 1.0, -2.5, 0.5
    s_xp = np.array([a * a + b * b])
    s_xn = np.array([c * c + d * d])
    s_diff = np.array([(a - c) ** 2 + (b - d) ** 2])
    assert noise.cross_spectrum(s_xp, s_xn, s_diff) == pytest.approx([a * c + b * d])


def test_balanced_outputs_correlate_fully():
    s = np.array([4e-24, 9e-24])
    s_pn = noise.cross_spectrum(s, s, 4 * s)
    assert s_pn == pytest.approx(-s)
    assert noise.cross_spectrum(s, s, np.zeros(2)) == pytest.approx(s)


def test_independent_outputs_do_not_correlate():
    s_xp, s_xn = np.array([2e-24]), np.array([5e-24])
    assert noise.cross_spectrum(s_xp, s_xn, s_xp + s_xn) == pytest.approx([0], abs=1e-30)


def test_correlation_beyond_one_fails():
    s = np.array([1e-24])
    with pytest.raises(measure.MeasureError, match="correlation"):
        noise.cross_spectrum(s, s, 4.5 * s)


# -----------------------------------------------------------------------------
# thermal noise
# -----------------------------------------------------------------------------

def test_thermal_noise_of_the_mixer_resistance():
    expected = 4 * 1.380649e-23 * 300.15 / 5000
    assert noise.thermal_current_psd(5e3, 27) == pytest.approx(expected, rel=1e-12)
    assert noise.thermal_current_psd(5e3, 27) == pytest.approx(3.315e-24, rel=1e-3)


@pytest.mark.parametrize("resistance, temp_c", [(0, 27), (-5e3, 27), (5e3, -300)])
def test_impossible_thermal_noise_fails(resistance, temp_c):
    with pytest.raises(ValueError):
        noise.thermal_current_psd(resistance, temp_c)


# -----------------------------------------------------------------------------
# corner header
# -----------------------------------------------------------------------------

def test_temperature_from_local_header():
    assert noise.corner_temperature(["* corner fast", ".lib models.lib mos_ff", ".temp -20"]) == -20


def test_temperature_from_a_run(tmp_path):
    assert noise.corner_temperature(FakeRun(tmp_path, ["* corner slow", ".temp 85"])) == 85


def test_temperature_from_included_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 85\n.param vdd=3.0\n")
    assert noise.corner_temperature([f".include {header}", ".include " + str(write_cells(tmp_path))]) == 85


def write_cells(folder):
    path = folder / "cells.spice"
    path.write_text(".subckt cf a b\n.ends\n")
    return path


def test_header_without_temperature_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match=r"no \.temp"):
        noise.corner_temperature([".param vdd=3.3", ".include " + str(write_cells(tmp_path))])


def test_two_temperatures_fail():
    with pytest.raises(sim.SimulationError, match="several"):
        noise.corner_temperature([".temp 27", ".temp 85"])


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing"):
        noise.corner_temperature([f".include {tmp_path / 'gone.spice'}"])


def test_header_with_klu_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 klu\n.temp 27\n")
    with pytest.raises(sim.SimulationError, match="KLU"):
        noise.check_solver([f".include {header}"])


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------

def test_fixture_resistors_are_noiseless():
    cards = noise.bench_fixture(12)
    for index, place in enumerate(noise.PLACES, start=1):
        cards += noise.place_blocks(place, index)
    resistors = [card for card in cards if card.upper().startswith("R")]
    assert resistors and all("noisy=0" in card for card in resistors)
    assert not any("klu" in card.lower() for card in cards)


def test_follower_sources_by_place():
    assert any("5k" in card for card in noise.place_blocks("lq1", 1) if card.startswith("RSRC"))
    assert any(card.startswith("CSRC") for card in noise.place_blocks("lq1", 1))
    for index, place in enumerate(noise.PLACES[1:], start=2):
        cards = noise.place_blocks(place, index)
        assert any("1meg" in card for card in cards if card.startswith("RSRC"))
        assert not any(card.startswith("CSRC") for card in cards)


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        noise.bench_fixture(32)


def fake_deck(tables, log=""):
    """A stand-in for ngspice that writes the given tables."""
    def run_deck(folder, name, title, body):
        if name.endswith("_op"):
            return "vdd = 3.3000000000e+00\n"
        for table, values in tables.items():
            write_table(folder / table, noise.FREQS, values)
        return log
    return run_deck


def test_aborted_analysis_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run_deck", fake_deck({}, "noise simulation(s) aborted\n"))
    run = FakeRun(tmp_path, [".temp 27"])
    with pytest.raises(sim.SimulationError, match="aborted"):
        noise.run_noise(run, "deck", "title", [], [("out", "out", "vin")])


def test_missing_spectrum_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run_deck", fake_deck({}))
    run = FakeRun(tmp_path, [".temp 27"])
    with pytest.raises(measure.MeasureError, match="deck_out"):
        noise.run_noise(run, "deck", "title", [], [("out", "out", "vin")])


def test_stale_spectrum_is_not_read(monkeypatch, tmp_path):
    (tmp_path / "noise").mkdir()
    write_table(tmp_path / "noise" / "deck_out", noise.FREQS, np.ones(noise.FREQS.size))
    monkeypatch.setattr(sim, "run_deck", fake_deck({}))
    with pytest.raises(measure.MeasureError):
        noise.run_noise(FakeRun(tmp_path, [".temp 27"]), "deck", "title", [], [("out", "out", "vin")])


def test_operating_point_without_voltages_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run_deck", lambda folder, name, title, body: "")
    with pytest.raises(sim.SimulationError, match="no operating point"):
        noise.run_noise(FakeRun(tmp_path, [".temp 27"]), "deck", "title", [], [("out", "out", "vin")])


def test_block_noise_returns_every_place(monkeypatch, tmp_path):
    tables = {}
    for place in noise.PLACES:
        tables[f"blocks_code12_z_{place}"] = np.full(noise.FREQS.size, 5e-12)
        tables[f"blocks_code12_xp_{place}"] = np.full(noise.FREQS.size, 3e-12)
        tables[f"blocks_code12_xn_{place}"] = np.full(noise.FREQS.size, 4e-12)
        tables[f"blocks_code12_diff_{place}"] = np.full(noise.FREQS.size, 6e-12)
    monkeypatch.setattr(sim, "run_deck", fake_deck(tables))
    result = noise.block_noise(FakeRun(tmp_path, [".temp 27"]), 12)
    assert set(result) == set(noise.PLACES)
    for spectra in result.values():
        assert set(spectra) == {"z", "p", "n", "pn"}
        assert spectra["z"] == pytest.approx(np.full(noise.FREQS.size, 25e-24))
        assert spectra["pn"] == pytest.approx(np.full(noise.FREQS.size, (9e-24 + 16e-24 - 36e-24) / 2))
