# =============================================================================
# test_biquad_fit.py : section fit and capacitor predistortion
# =============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "biquad_fit", pathlib.Path(__file__).resolve().parent.parent / "tools" / "biquad_fit.py")
biquad_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(biquad_fit)

FREQ = np.logspace(4, 8, 161)


def section(f0, q, gain=1.0):
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("f0, q", [(2e6, 1.3066), (1e6, 0.5412), (4e6, 0.7)])
def test_fit_returns_known_section(f0, q):
    gain, f0_fit, q_fit = biquad_fit.fit(FREQ, section(f0, q, gain=0.98))
    assert gain == pytest.approx(0.98, rel=1e-4)
    assert f0_fit == pytest.approx(f0, rel=1e-4)
    assert q_fit == pytest.approx(q, rel=1e-4)


def test_mim_side_inverts_mim():
    for capacitance in (1e-12, 5.4e-12, 20e-12):
        assert biquad_fit.mim(biquad_fit.mim_side(capacitance)) == pytest.approx(capacitance, rel=1e-9)


def test_magnitude_fit_ignores_a_pure_delay():
    delayed = section(2e6, 1.3066) * np.exp(-2j * np.pi * FREQ * 15e-9)
    _, f0_fit, q_fit = biquad_fit.fit(FREQ, delayed, magnitude=True)
    assert f0_fit == pytest.approx(2e6, rel=1e-3)
    assert q_fit == pytest.approx(1.3066, rel=1e-3)


def test_complex_fit_reads_a_delay_as_another_section():
    delayed = section(2e6, 1.3066) * np.exp(-2j * np.pi * FREQ * 15e-9)
    _, _, q_fit = biquad_fit.fit(FREQ, delayed)
    assert abs(q_fit / 1.3066 - 1) > 0.05


def test_mim_units_read_from_cell_file_and_extracted_netlist(tmp_path):
    (tmp_path / "biquad_hq.spice").write_text(
        "XC1U0 Z1 VSS cap_cmim w=28.00u l=28.00u ; unit\n"
        "X8 z1 VSS cap_cmim l=30u w=30u\n"
        "X9 z2 VSS cap_cmim l=26u w=26u\n"
        "X10 z1 VSS cap_cmim l=20u w=40u\n")
    assert biquad_fit.mim_units(tmp_path, "biquad_hq", "Z1") == [28.0, 30.0]
    assert biquad_fit.mim_units(tmp_path, "biquad_hq", "Z2") == [26.0]


def test_mim_units_missing_fail(tmp_path):
    (tmp_path / "biquad_hq.spice").write_text("X8 z3 VSS cap_cmim l=30u w=30u\n")
    with pytest.raises(biquad_fit.measure.MeasureError):
        biquad_fit.mim_units(tmp_path, "biquad_hq", "Z1")
