# =============================================================================
# test_tune.py : readouts of the tuning loop's runs
# =============================================================================
import numpy as np
import pytest

from bbf import measure, sim, tune


def waves_with_code(code, supply=3.3, points=11):
    time = np.linspace(0, 10e-6, points)
    waves = {"v(vdd)": np.full(points, supply)}
    for bit in tune.BITS:
        waves[f"v(tcode{bit})"] = np.full(points, supply if (code >> bit) & 1 else 0.0)
    return time, waves


# edges and averages

def test_rising_and_falling_crossings_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert tune.crossings(time, wave, 0.5) == pytest.approx([0.5, 3.5])
    assert tune.crossings(time, wave, 0.5, rising=False) == pytest.approx([2.5])
    assert tune.crossings(time, np.zeros(5), 0.5) == []


def test_average_over_a_window_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert tune.average(time, time * 1e6, 2e-6, 6e-6) == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        tune.average(time, time, 8e-6, 12e-6)


# code on TCODE

def test_code_reads_every_bit_in_its_place():
    for code in (0, 1, 12, 16, 27, 31):
        time, waves = waves_with_code(code)
        assert tune.code_at(time, waves, 5e-6) == code


def test_code_bit_between_rails_fails():
    time, waves = waves_with_code(5)
    waves["v(tcode1)"][:] = 1.6
    with pytest.raises(measure.MeasureError):
        tune.code_at(time, waves, 5e-6)


def test_code_outside_the_run_fails():
    time, waves = waves_with_code(5)
    with pytest.raises(measure.MeasureError):
        tune.code_at(time, waves, 20e-6)


# written waves

def test_short_or_garbled_wave_file_fails(tmp_path):
    short = tmp_path / "short"
    short.write_text("0 1 0 1\n")
    with pytest.raises(measure.MeasureError):
        tune.read_waves(short)
    garbled = tmp_path / "garbled"
    garbled.write_text("0 x\n1 y\n")
    with pytest.raises(measure.MeasureError):
        tune.read_waves(garbled)


def test_wave_columns_are_taken_in_order(tmp_path):
    rows = []
    for step in range(3):
        row = []
        for index, _ in enumerate(tune.WAVES):
            row += [step * 1e-6, 10 * index + step]
        rows.append(" ".join(f"{value:g}" for value in row))
    path = tmp_path / "waves"
    path.write_text("\n".join(rows) + "\n")
    time, waves = tune.read_waves(path)
    assert time == pytest.approx([0, 1e-6, 2e-6])
    assert waves["v(busy)"] == pytest.approx([10, 11, 12])
    assert waves[tune.WAVES[-1]] == pytest.approx([10 * (len(tune.WAVES) - 1) + step for step in range(3)])


# temperature of the drift run

class Header:
    def __init__(self, folder, text):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(text)


def test_temperature_moves_in_the_signoff_header(tmp_path):
    run = Header(tmp_path, ".param vdd=3.0\n.temp 85\n")
    lines = tune.at_temperature(run, [f".include {run.header}", "XI a b cell"], -20)
    copy = lines[0].split()[1]
    assert ".temp -20" in open(copy).read()
    assert ".temp 85" not in open(copy).read()


def test_header_without_temperature_fails(tmp_path):
    run = Header(tmp_path, ".param vdd=3.0\n")
    with pytest.raises(sim.SimulationError):
        tune.at_temperature(run, [f".include {run.header}"], -20)


def test_edges_during_a_supply_ramp_are_not_counted():
    time = np.linspace(0, 10e-6, 1001)
    supply = np.clip(time / 2e-6, 0, 1)
    waves = {"v(vdd)": 3.3 * supply, "v(vddd)": 1.2 * supply,
             "v(done)": np.where((time > 0.5e-6) & (time < 0.8e-6), 1.0, 0.0)
             + np.where(time > 6e-6, 1.2, 0.0)}
    edges = tune.powered_edges(time, waves, "v(done)", 1.2, 3.3)
    assert edges == pytest.approx([6e-6], abs=2e-8)
