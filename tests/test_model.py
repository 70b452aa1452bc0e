# =============================================================================
# test_model.py : channel model equations, fits and bad block data
# =============================================================================
import dataclasses
import math

import numpy as np
import pytest

from bbf import model

FREQS = np.logspace(4, 8, 161)
GM = 250e-6
W0 = 2 * math.pi * 2e6
Q_LOW = 1 / (2 * math.cos(math.pi / 8))
Q_HIGH = 1 / (2 * math.cos(3 * math.pi / 8))

# the benches take f-3dB at exactly 3 dB, where the prototype stands a little below its corner
F3 = 2e6 * (10 ** 0.3 - 1) ** (1 / 8)


def ideal_follower(gz=0.0):
    return model.Follower(alpha=1.0, delay=0.0, pole_hz=1e15, r_cg=1e-3, loop_gain=0.0, amp_pole_hz=1e15,
                          amp_second_hz=1e15, gz=gz, cz=0.0)


def ideal_ota(gm=GM):
    return model.Ota(gp=gm, gn=-gm, delay_p=0.0, delay_n=0.0, pole_p_hz=1e15, pole_n_hz=1e15, cin=0.0,
                     gop=0.0, cop=0.0, gon=0.0, con=0.0, bias=31.25e-6, exponent=0.68)


def ideal_section(q, gz=0.0):
    return model.Section(c1=q * GM / W0, c2=GM / (W0 * q), c_in=0.0, c_f2=0.0, first=ideal_follower(gz),
                         second=ideal_follower(gz), ota1=ideal_ota(), ota2=ideal_ota())


def ideal_channel(gz=0.0):
    return model.Channel(lq=ideal_section(Q_LOW, gz), hq=ideal_section(Q_HIGH, gz), r_mix=1e15, c_mix=0.0,
                         r_load=200.0, c_load=0.0)


def scaled(channel, gm_factor=1.0, c_factor=1.0):
    def section(item):
        otas = {key: dataclasses.replace(getattr(item, key), gp=getattr(item, key).gp * gm_factor,
                                         gn=getattr(item, key).gn * gm_factor) for key in ("ota1", "ota2")}
        return dataclasses.replace(item, c1=item.c1 * c_factor, c2=item.c2 * c_factor, **otas)
    return dataclasses.replace(channel, lq=section(channel.lq), hq=section(channel.hq))


# -----------------------------------------------------------------------------
# equations
# -----------------------------------------------------------------------------
def test_ideal_blocks_give_the_butterworth_prototype():
    channel = ideal_channel()
    magnitude = 20 * np.log10(abs(model.response(channel, FREQS)))
    assert np.max(abs(magnitude - model.butterworth_db(FREQS, 2e6))) < 1e-4
    assert model.f3db(channel) == pytest.approx(F3, rel=1e-6)


def test_prototype_dc_gain_is_unity_and_non_inverting():
    value = model.response(ideal_channel(), [1e3])[0]
    assert value.real == pytest.approx(1.0, abs=1e-6)


def test_f0_scales_with_gm():
    channel = ideal_channel()
    assert model.f3db(scaled(channel, gm_factor=2.0)) == pytest.approx(2 * F3, rel=1e-6)
    assert model.f3db(scaled(channel, gm_factor=0.5)) == pytest.approx(F3 / 2, rel=1e-6)


def test_f0_falls_with_capacitance():
    channel = ideal_channel()
    assert model.f3db(scaled(channel, c_factor=2.0)) == pytest.approx(F3 / 2, rel=1e-6)


def test_tail_current_scales_gm_by_its_exponent():
    channel = ideal_channel().at_biases([62.5e-6] * 4)
    assert model.f3db(channel) == pytest.approx(F3 * 2 ** 0.68, rel=1e-6)


def test_follower_delay_raises_the_peak():
    slow = dataclasses.replace(ideal_follower(), delay=5e-9)
    channel = ideal_channel()
    channel = dataclasses.replace(channel, hq=dataclasses.replace(channel.hq, first=slow, second=slow))
    magnitude = 20 * np.log10(abs(model.response(channel, FREQS)))
    assert np.max(magnitude - model.butterworth_db(FREQS, 2e6)) > 0.3


def test_bad_tail_current_fails():
    with pytest.raises(model.ModelError):
        ideal_ota().at_bias(0.0)


# -----------------------------------------------------------------------------
# offset and noise
# -----------------------------------------------------------------------------
def errors(z=0.0, f=0.0, ota=0.0, spread=1e-7):
    samples = np.array([-1.0, 1.0, -1.0, 1.0])
    return {place: {"z": {"nominal": z, "samples": z + spread * samples},
                    "f": {"nominal": f, "samples": np.full(4, f)},
                    "ota": {"nominal": ota, "samples": ota + spread * samples}} for place in model.PLACES}


def test_block_errors_reach_the_output_at_unity():
    channel = ideal_channel(gz=1e-9)
    mean, _ = model.offset(channel, errors(z=0.1e-6))
    assert mean == pytest.approx(-4 * 0.1e-6, rel=1e-3)
    mean, _ = model.offset(channel, errors(ota=0.1e-6))
    assert mean == pytest.approx(4 * 0.1e-6, rel=1e-3)


def test_offset_sigma_adds_in_power():
    channel = ideal_channel(gz=1e-9)
    _, three_sigma = model.offset(channel, errors(spread=1e-7))
    sigma_one = np.std([-1e-7, 1e-7, -1e-7, 1e-7], ddof=1)
    assert three_sigma == pytest.approx(3 * math.sqrt(8) * sigma_one, rel=1e-3)


def test_offset_needs_every_place():
    record = errors()
    del record["hq2"]
    with pytest.raises(model.ModelError):
        model.offset(ideal_channel(gz=1e-9), record)


def test_source_noise_passes_at_unity_in_the_passband():
    spectra = {place: {key: np.zeros(FREQS.size) for key in ("z", "p", "n", "pn")} for place in model.PLACES}
    parts = model.output_noise(ideal_channel(), FREQS, spectra, source_psd=1e-24)
    assert parts["mixer_source"][0] == pytest.approx(1e-24, rel=1e-6)
    assert parts["follower_hq2"][0] == 0


def test_integrated_rms_of_a_flat_density():
    assert model.integrated_rms(FREQS, np.full(FREQS.size, 4e-24)) == pytest.approx(
        math.sqrt(4e-24 * (2e6 - 1e4)), rel=1e-6)


def test_integration_outside_the_spectrum_fails():
    with pytest.raises(model.ModelError):
        model.integrated_rms(FREQS[20:], np.ones(FREQS.size - 20))


def test_top_contributors_in_both_orders():
    low, high = np.full(FREQS.size, 1e-24), np.full(FREQS.size, 4e-24)
    for parts in ({"a": low, "b": high}, {"b": high, "a": low}):
        ranked = model.top_contributors(parts, FREQS, count=1)
        assert ranked[0][0] == "b"


def test_dynamic_range():
    assert model.dynamic_range_db(20e-6, 20e-6 / math.sqrt(2) / 1000) == pytest.approx(60.0)


# -----------------------------------------------------------------------------
# fits of block runs
# -----------------------------------------------------------------------------
def follower_record(delay=3e-9, pole=40e6):
    s = 2j * math.pi * FREQS
    amplifier = (1 + s / (2 * math.pi * 2e4)) * (1 + s / (2 * math.pi * 40e6))
    return {"a": -0.998 * np.exp(-s * delay) / (1 + s / (2 * math.pi * pole)),
            "zin": 1800 * amplifier / (amplifier + 90),
            "yz": -(2e-9 + s * 0.4e-12)}


def test_follower_fit_recovers_its_parameters():
    follower = model.follower_from_run(FREQS, follower_record(), "hq1")
    assert follower.alpha == pytest.approx(0.998, rel=1e-4)
    assert follower.delay == pytest.approx(3e-9, rel=1e-3)
    assert follower.pole_hz == pytest.approx(40e6, rel=1e-3)
    assert follower.r_cg == pytest.approx(1800, rel=1e-3)
    assert follower.loop_gain == pytest.approx(90, rel=1e-3)
    assert follower.amp_pole_hz == pytest.approx(2e4, rel=1e-3)
    assert follower.amp_second_hz == pytest.approx(40e6, rel=1e-3)
    assert follower.gz == pytest.approx(2e-9, rel=1e-3)
    assert follower.cz == pytest.approx(0.4e-12, rel=1e-3)


def test_plain_delay_and_pole_keep_no_zero():
    follower = model.follower_from_run(FREQS, follower_record(), "hq1")
    assert math.isinf(follower.zero_hz)


def test_lead_is_followed_by_its_zero():
    # a gain that rises 0.3 dB by 10 MHz before it falls, as a lead-compensated mirror gives
    s = 2j * math.pi * FREQS
    shape = np.exp(-s * 2e-9) * (1 + s / (2 * math.pi * 15e6)) / (1 + s / (2 * math.pi * 25e6))
    record = {**ota_record(), "gp": 250e-6 * shape, "gn": -250e-6 * shape}
    ota = model.ota_from_run(FREQS, record, "hq2", 0.68)
    assert math.isfinite(ota.zero_p_hz)
    band = (FREQS >= 1e5) & (FREQS <= 1e7)
    fitted = ota.gain_p(s[band]) / 250e-6
    assert np.max(np.abs(fitted / shape[band] - 1)) < 2e-3
    delay, pole = model.fit_delay_pole(FREQS, record["gp"], "plain")
    plain = np.exp(-s[band] * delay) / (1 + s[band] / (2 * math.pi * pole))
    assert np.max(np.abs(plain / shape[band] - 1)) > 5 * np.max(np.abs(fitted / shape[band] - 1))


def test_garbled_follower_table_fails():
    record = follower_record()
    record["a"][5] = np.nan
    with pytest.raises(model.ModelError):
        model.follower_from_run(FREQS, record, "hq1")
    record = follower_record()
    record["zin"] = record["zin"][:-1]
    with pytest.raises(model.ModelError):
        model.follower_from_run(FREQS, record, "hq1")


def test_follower_of_wrong_sign_fails():
    record = follower_record()
    record["a"] = -record["a"]
    with pytest.raises(model.ModelError):
        model.follower_from_run(FREQS, record, "lq1")


def ota_record(gm=250e-6, bias=31.25):
    s = 2j * math.pi * FREQS
    shape = np.exp(-s * 3.4e-9) / (1 + s / (2 * math.pi * 60e6))
    return {"gp": gm * shape, "gn": -0.999 * gm * shape, "yin": s * 0.2e-12, "yp": -(1e-7 + s * 0.3e-12),
            "yn": -(1e-7 + s * 0.3e-12), "it_ua": bias}


def test_ota_fit_and_exponent():
    ota = model.ota_from_run(FREQS, ota_record(), "lq1", 0.68)
    assert ota.gp == pytest.approx(250e-6, rel=1e-6)
    assert ota.gn == pytest.approx(-0.999 * 250e-6, rel=1e-6)
    assert ota.delay_p == pytest.approx(3.4e-9, rel=1e-3)
    assert ota.cin == pytest.approx(0.2e-12, rel=1e-3)
    assert ota.gop == pytest.approx(1e-7, rel=1e-3)
    assert ota.cop == pytest.approx(0.3e-12, rel=1e-3)
    exponent = model.gm_exponent(ota_record(200e-6, 20.0), ota_record(200e-6 * (2.4 ** 0.7), 48.0))
    assert exponent == pytest.approx(0.7, rel=1e-6)


def test_ota_outputs_of_one_sign_fail():
    record = ota_record()
    record["gn"] = -record["gn"]
    with pytest.raises(model.ModelError):
        model.ota_from_run(FREQS, record, "lq1", 0.68)


def test_exponent_needs_two_currents():
    with pytest.raises(model.ModelError):
        model.gm_exponent(ota_record(), ota_record())


# -----------------------------------------------------------------------------
# netlist capacitors
# -----------------------------------------------------------------------------
NETLIST = """
.subckt biquad_hq IN OUT VSS
X1 z1 VSS cap_cmim w=27.49u l=27.49u
X2 z1 VSS cap_cmim l=27.49u w=27.49u
XCW1 z1 VSS cparasitic c=60f ; wire
Cw0 z1 f2 1.5e-15
Cw1 IN VSS 2e-14
.ends biquad_hq
.subckt other z1 VSS
X9 z1 VSS cap_cmim w=27.49u l=27.49u
.ends other
"""


def test_net_capacitances_sum_every_kind():
    caps, couplings = model.net_capacitances(NETLIST, "biquad_hq", ["Z1", "f2", "in"],
                                             lambda side: 1e-12 * side / 27.49)
    assert caps["Z1"] == pytest.approx(2e-12 + 60e-15)
    assert caps["f2"] == 0
    assert caps["in"] == pytest.approx(20e-15)
    assert couplings == {("Z1", "f2"): pytest.approx(1.5e-15)}


def test_coupling_to_an_unnamed_net_counts_as_grounded():
    caps, couplings = model.net_capacitances(NETLIST, "biquad_hq", ["Z1"], lambda side: 1e-12)
    assert caps["Z1"] == pytest.approx(2e-12 + 60e-15 + 1.5e-15)
    assert couplings == {}


def test_coupling_capacitor_between_sections_nodes_moves_the_response():
    channel = ideal_channel()
    coupled = dataclasses.replace(channel, hq=dataclasses.replace(channel.hq, couplings=(("Z1", "Z2", 1e-12),)))
    assert model.f3db(coupled) != pytest.approx(model.f3db(channel), rel=1e-4)


def test_missing_subcircuit_fails():
    with pytest.raises(model.ModelError):
        model.net_capacitances(NETLIST, "biquad_lq", ["z1"], lambda side: 1e-12)


def test_reference_voltage_reaches_the_output_only_through_the_capacitors():
    channel = ideal_channel()

    def transfer(freq):
        s = 2j * math.pi * freq
        return abs(model.reference_transfer(channel, ("hq1", "hq2"), model.sensitivities(channel, s), s))

    # C1 and C2 return to VSS, so a reference that moves must charge them
    assert transfer(1e3) == pytest.approx(transfer(1e2) * 10, rel=1e-3)
    assert transfer(1e-3) < 1e-12


# -----------------------------------------------------------------------------
# run plumbing
# -----------------------------------------------------------------------------
class FakeRun:
    def __init__(self, lines):
        self.lines = lines

    def includes(self):
        return self.lines


def test_included_text_stops_on_a_missing_cell_file(tmp_path):
    from bbf import modelrun, sim
    with pytest.raises(sim.SimulationError, match="missing"):
        modelrun.included_text(FakeRun([".lib models mos_tt", f".include {tmp_path / 'absent.spice'}"]))


def test_capacitances_need_every_section(tmp_path):
    from bbf import modelrun
    cell = tmp_path / "cells.spice"
    cell.write_text(NETLIST)
    with pytest.raises(model.ModelError, match="biquad_lq"):
        modelrun.capacitances(FakeRun([f".include {cell}"]))
