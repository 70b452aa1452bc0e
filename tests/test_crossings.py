# =============================================================================
# test_crossings.py : readouts of the crossing runs
# =============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

from bbf import measure

SPEC = importlib.util.spec_from_file_location(
    "crossings", pathlib.Path(__file__).resolve().parent.parent / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

TIME = np.linspace(0, 20e-6, 4001)
START = 2e-6
TAU = 1e-6


def decay(amplitude, target=0.3e-6):
    return np.where(TIME < START, target, target + amplitude * np.exp(-(TIME - START) / TAU))


# settling time

@pytest.mark.parametrize("amplitude", [5e-6, -5e-6])
def test_exponential_settles_at_known_time(amplitude):
    settle = crossings.settling_time(TIME, decay(amplitude), START, 0.3e-6, 1e-6)
    assert settle == pytest.approx(TAU * np.log(5), rel=2e-3)


def test_narrower_band_takes_longer():
    settle = crossings.settling_time(TIME, decay(5e-6), START, 0.3e-6, 0.5e-6)
    assert settle == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_ringing_counts_its_last_exit():
    value = 5e-6 * np.exp(-(TIME - START) / TAU) * np.cos(2 * np.pi * 2e6 * (TIME - START))
    value[TIME < START] = 0
    settle = crossings.settling_time(TIME, value, START, 0.0, 1e-6)
    last_outside = TIME[np.nonzero(np.abs(value) > 1e-6)[0][-1]]
    assert last_outside - START <= settle <= last_outside - START + TIME[1]
    assert settle < TAU * np.log(5)


def test_excursion_before_start_is_ignored():
    value = decay(5e-6)
    value[(TIME > 0.5e-6) & (TIME < 1e-6)] = 50e-6
    assert crossings.settling_time(TIME, value, START, 0.3e-6, 1e-6) == pytest.approx(TAU * np.log(5), rel=2e-3)


def test_record_within_band_settles_at_once():
    assert crossings.settling_time(TIME, np.full(TIME.size, 0.2e-6), START, 0.0, 1e-6) == 0.0


def test_record_ending_outside_band_fails():
    value = decay(5e-6)
    value[-1] = 3e-6
    with pytest.raises(measure.MeasureError, match="never settles"):
        crossings.settling_time(TIME, value, START, 0.3e-6, 1e-6)


def test_settling_too_near_the_end_fails():
    with pytest.raises(measure.MeasureError, match="needed"):
        crossings.settling_time(TIME, decay(5e-6), START, 0.3e-6, 1e-6, hold=19e-6)


@pytest.mark.parametrize("time, value, start, band", [
    (TIME, np.where(TIME > 5e-6, np.nan, 0.0), START, 1e-6),
    (TIME[::-1], np.zeros(TIME.size), START, 1e-6),
    (TIME, np.zeros(TIME.size - 1), START, 1e-6),
    (TIME, np.zeros(TIME.size), 30e-6, 1e-6),
    (TIME, np.zeros(TIME.size), START, 0.0),
    (TIME[:1], np.zeros(1), 0.0, 1e-6),
])
def test_garbled_record_fails(time, value, start, band):
    with pytest.raises(measure.MeasureError):
        crossings.settling_time(time, value, start, 0.0, band)


# nodes at a rail

def test_nodes_at_either_rail_are_named():
    voltages = {"low": 0.05, "mid": 1.65, "high": 3.25, "near": 0.2}
    assert crossings.nodes_at_rail(voltages, 3.3) == ["high", "low"]
    assert crossings.nodes_at_rail(dict(reversed(list(voltages.items()))), 3.3) == ["high", "low"]
    assert crossings.nodes_at_rail({"mid": 1.65}, 3.3) == []


@pytest.mark.parametrize("voltages", [{}, {"z1": float("nan")}])
def test_missing_or_garbled_voltages_fail(voltages):
    with pytest.raises(measure.MeasureError):
        crossings.nodes_at_rail(voltages, 3.3)


# device readings

LOG = """\
@n.xdut.xdac.xmnf.nsg13_hv_nmos[vds] = 8.7582503125e-01
@n.xdut.xdac.xmnf.nsg13_hv_nmos[vdss] = 2.6068358060e-01
@n.xdut.xdac.xmnf.nsg13_hv_nmos[ids] = 1.1409e-05
@n.xdut.xlq.xa.xcf.xmcg.nsg13_hv_pmos[vds] = 6.8874930854e-01
@n.xdut.xlq.xa.xcf.xmcg.nsg13_hv_pmos[vdss] = 1.3330090239e-01
@n.xdut.xlq.xa.xcf.xmcg.nsg13_hv_pmos[ids] = 5.9431990962e-05
"""


def test_device_readings_are_read_per_device():
    readings = crossings.device_readings(LOG, ["xdut.xdac.xmnf", "xdut.xlq.xa.xcf.xmcg"])
    assert readings["xdut.xdac.xmnf"]["vds"] == pytest.approx(0.87582503125)
    assert readings["xdut.xlq.xa.xcf.xmcg"]["vdss"] == pytest.approx(0.13330090239)


def test_device_without_reading_fails():
    with pytest.raises(measure.MeasureError, match="xmcg"):
        crossings.device_readings(LOG.replace("xmcg.nsg13_hv_pmos[vdss]", "xmcg.nsg13_hv_pmos[vgs]"),
                                  ["xdut.xlq.xa.xcf.xmcg"])


def test_garbled_reading_fails():
    with pytest.raises(measure.MeasureError):
        crossings.device_readings(LOG.replace("8.7582503125e-01", "8.75.8e-01"), ["xdut.xdac.xmnf"])


# devices of the channel

def test_every_block_of_both_sections_is_found():
    devices = crossings.channel_devices(pathlib.Path(__file__).resolve().parent.parent / "cells")
    blocks = {(device.section, device.block) for device in devices}
    assert blocks == set(crossings.BLOCKS)
    assert any(device.path == "xdut.xhq.xb.xcf.xmcg" for device in devices)
