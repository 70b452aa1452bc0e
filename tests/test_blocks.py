# =============================================================================
# test_blocks.py : block run readouts and mismatch header, without ngspice
# =============================================================================
import numpy as np
import pytest

from bbf import blocks, measure, sim


class FakeRun:
    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return ["* no cells"]


def write_table(path, columns):
    """A wrdata-like table: frequency, real, imaginary for each vector."""
    np.savetxt(path, np.column_stack(columns))
    return path


def grid_columns(freq, values):
    columns = []
    for value in values:
        columns += [freq, np.real(value), np.imag(value)]
    return columns


# -----------------------------------------------------------------------------
# AC tables
# -----------------------------------------------------------------------------

def test_table_on_the_grid_reads_back(tmp_path):
    a = -1 + 0.01j * blocks.FREQS / 1e6
    zin = 20 + 1j * blocks.FREQS / 1e4
    path = write_table(tmp_path / "drive", grid_columns(blocks.FREQS, [a, zin]))
    gain, impedance = blocks.read_ac(path, 2)
    assert np.allclose(gain, a) and np.allclose(impedance, zin)


def test_grid_has_161_points_from_10k_to_100meg():
    assert blocks.FREQS.size == 161
    assert blocks.FREQS[0] == pytest.approx(1e4) and blocks.FREQS[-1] == pytest.approx(1e8)
    assert blocks.FREQS[80] == pytest.approx(1e6)


@pytest.mark.parametrize("freq", [np.logspace(4, 8, 201), np.logspace(4, 7, 161), np.logspace(4, 8, 161) * 1.001])
def test_wrong_grid_fails(tmp_path, freq):
    path = write_table(tmp_path / "drive", grid_columns(freq, [np.ones(freq.size)]))
    with pytest.raises(measure.MeasureError, match="grid"):
        blocks.read_ac(path, 1)


def test_second_vector_on_another_grid_fails(tmp_path):
    other = np.logspace(4, 8, 161)
    other[10] *= 1.01
    columns = [blocks.FREQS, np.ones(161), np.zeros(161), other, np.ones(161), np.zeros(161)]
    with pytest.raises(measure.MeasureError, match="grid"):
        blocks.read_ac(write_table(tmp_path / "drive", columns), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_ac(tmp_path / "nothing", 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "drive"
    path.write_text("1e4 0.5 0.1\n1.06e4 garbled 0.1\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_ac(path, 1)


def test_table_with_nan_fails(tmp_path):
    values = np.ones(161, complex)
    values[40] = np.nan
    path = write_table(tmp_path / "drive", grid_columns(blocks.FREQS, [values]))
    with pytest.raises(measure.MeasureError, match="non-finite"):
        blocks.read_ac(path, 1)


def test_table_with_wrong_column_count_fails(tmp_path):
    path = write_table(tmp_path / "drive", grid_columns(blocks.FREQS, [np.ones(161), np.ones(161)]))
    with pytest.raises(measure.MeasureError, match="columns"):
        blocks.read_ac(path, 1)
    with pytest.raises(measure.MeasureError, match="columns"):
        blocks.read_ac(path, 3)


# -----------------------------------------------------------------------------
# printed DC figures
# -----------------------------------------------------------------------------

def test_printed_figures_read_back():
    log = "Circuit: dac\ndac_code12_it1 = 3.1430343953e+01\ndac_code12_ic1 = -7.500061611e+00\n"
    figures = blocks.read_figures(log, ["dac_code12_it1", "dac_code12_ic1"], "dac")
    assert figures == {"dac_code12_it1": pytest.approx(31.430343953), "dac_code12_ic1": pytest.approx(-7.500061611)}


@pytest.mark.parametrize("log", ["", "dac_code12_it1 = nan\n", "dac_code12_it1 = 3.1e+01 uA\n",
                                 "dac_code12_it = 3.1e+01\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(measure.MeasureError, match="dac_code12_it1"):
        blocks.read_figures(log, ["dac_code12_it1"], "dac")


def test_run_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_deck", lambda folder, name, title, body: "Circuit: dac\n")
    with pytest.raises(measure.MeasureError, match="dac_code0_it1"):
        blocks.dac_currents(FakeRun(tmp_path), [0])


def test_run_without_its_tables_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_deck", lambda folder, name, title, body: "Circuit: follower\n")
    with pytest.raises(measure.MeasureError, match="drive_lq1"):
        blocks.follower_ac(FakeRun(tmp_path), 12)


def test_stale_table_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "mim_27p490"
    folder.mkdir()
    write_table(folder / "mim", grid_columns(blocks.FREQS, [1j * 2 * np.pi * blocks.FREQS * 1e-12]))
    monkeypatch.setattr(sim, "run_deck", lambda folder, name, title, body: "")
    with pytest.raises(measure.MeasureError):
        blocks.mim_capacitance(FakeRun(tmp_path), 27.49)


def test_transient_fallback_fails(tmp_path, monkeypatch):
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    monkeypatch.setattr(sim, "run_deck", lambda folder, name, title, body: log)
    with pytest.raises(sim.SimulationError, match="transient"):
        blocks.dac_currents(FakeRun(tmp_path), [12])


@pytest.mark.parametrize("code", [-1, 32, 12.0])
def test_code_outside_range_fails(tmp_path, code):
    with pytest.raises(ValueError):
        blocks.dac_currents(FakeRun(tmp_path), [code])
    with pytest.raises(ValueError):
        blocks.ota_ac(FakeRun(tmp_path), code)


# -----------------------------------------------------------------------------
# mismatch header
# -----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    """Corner libraries with and without their mismatch sections."""
    sections = {"cornerMOShv.lib": ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch"],
                "cornerMOSlv.lib": ["mos_tt", "mos_ss"],
                "cornerRES.lib": ["res_typ", "res_typ_mismatch", "res_wcs", "res_wcs_mismatch"],
                "cornerCAP.lib": ["cap_typ", "cap_typ_mismatch", "cap_wcs"]}
    for name, names in sections.items():
        text = "".join(f"* section\n.LIB {section}\n.param x = 1\n.ENDL {section}\n" for section in names)
        (tmp_path / name).write_text(text)
    return tmp_path


def header(kit, mos="mos_tt", res="res_typ", cap="cap_typ"):
    return [
        "* tt",
        f".lib {kit}/cornerMOSlv.lib mos_tt",
        f".lib {kit}/cornerMOShv.lib {mos}",
        f".lib {kit}/cornerRES.lib {res}",
        f".lib {kit}/cornerCAP.lib {cap}",
        ".option seed=7 ",
        ".temp 27",
        ".param vdd=3.3",
    ]


def test_mismatch_header_maps_the_three_sections(kit):
    lines = blocks.mismatch_header(header(kit))
    assert f".lib {kit}/cornerMOShv.lib mos_tt_mismatch" in lines
    assert f".lib {kit}/cornerRES.lib res_typ_mismatch" in lines
    assert f".lib {kit}/cornerCAP.lib cap_typ_mismatch" in lines
    assert f".lib {kit}/cornerMOSlv.lib mos_tt" in lines
    assert ".temp 27" in lines and ".param vdd=3.3" in lines


def test_mismatch_header_has_one_fixed_seed(kit):
    lines = blocks.mismatch_header(header(kit))
    seeds = [line for line in lines if "seed" in line]
    assert seeds == [".option seed=1"]


def test_mismatch_header_keeps_other_options(kit):
    lines = header(kit)
    lines[5] = ".options seed=3 reltol=1e-4"
    result = blocks.mismatch_header(lines)
    assert ".options reltol=1e-4" in result and ".option seed=1" in result


def test_mismatch_sections_stay_mismatch(kit):
    once = blocks.mismatch_header(header(kit))
    assert blocks.mismatch_header(once) == once


def test_header_without_the_sections_fails(kit):
    lines = [line for line in header(kit) if "cornerRES" not in line]
    with pytest.raises(sim.SimulationError, match="cornerRES.lib"):
        blocks.mismatch_header(lines)
    with pytest.raises(sim.SimulationError, match="cornerMOShv.lib"):
        blocks.mismatch_header(["* empty", ".temp 27"])


def test_library_without_a_mismatch_section_fails(kit):
    with pytest.raises(sim.SimulationError, match="cap_wcs_mismatch"):
        blocks.mismatch_header(header(kit, mos="mos_ss", res="res_wcs", cap="cap_wcs"))


def test_missing_library_file_fails(kit):
    (kit / "cornerCAP.lib").unlink()
    with pytest.raises(sim.SimulationError, match="cornerCAP.lib"):
        blocks.mismatch_header(header(kit))


def test_signoff_includes_get_the_mismatch_header(kit, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(header(kit)) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cf a b\n.ends\n")
    run = sim.Signoff(environ={"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
                               "SIGNOFF_DIR": str(tmp_path)})
    includes = blocks.mismatch_includes(run)
    assert f".include {path}" not in includes
    assert f".lib {kit}/cornerMOShv.lib mos_tt_mismatch" in includes
    assert includes.index(".option seed=1") < includes.index(f".include {netlist}")
