# =============================================================================
# test_measure.py : readouts against signals with known answers
# =============================================================================
import numpy as np
import pytest

from bbf import measure

FREQ = np.logspace(4, 8, 401)


def butterworth_db(freq, corner, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (freq / corner) ** 8)


# response readout

def test_butterworth_corner_and_stop_band():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6))
    assert figures["f3db_hz"] == pytest.approx(2e6, rel=2e-3)
    assert figures["atten_db"] == pytest.approx(10 * np.log10(1 + 4 ** 8), abs=0.05)
    assert abs(figures["gain_db"]) < 1e-3
    assert figures["peak_db"] < 0.01


def test_gain_offset_is_read_not_folded_into_corner():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6, gain_db=-6.02))
    assert figures["gain_db"] == pytest.approx(-6.02, abs=1e-3)
    assert figures["f3db_hz"] == pytest.approx(2e6, rel=2e-3)


def test_corner_at_twice_the_frequency():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 4e6))
    assert figures["f3db_hz"] == pytest.approx(4e6, rel=2e-3)
    assert figures["atten_db"] == pytest.approx(10 * np.log10(1 + 2 ** 8), abs=0.05)


def test_peaking_response():
    # second-order section with Q = 1.31 at 2 MHz
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 2e6
    h = w0 ** 2 / (s ** 2 + s * w0 / 1.3066 + w0 ** 2)
    figures = measure.response_figures(FREQ, 20 * np.log10(np.abs(h)))
    expected_peak = 20 * np.log10(1.3066 / np.sqrt(1 - 1 / (4 * 1.3066 ** 2)))
    assert figures["peak_db"] == pytest.approx(expected_peak, abs=0.02)
    assert figures["f3db_hz"] > 2e6


def test_prototype_has_no_shape_error():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6))
    assert figures["shape_2x_db"] == pytest.approx(0, abs=0.05)
    assert figures["shape_4x_db"] == pytest.approx(0, abs=0.05)


def test_second_order_falls_short_of_the_prototype():
    # a second-order Butterworth at 2 and 4 times its corner: 12.3 and 24.1 dB, not 24.1 and 48.2
    figures = measure.response_figures(FREQ, -10 * np.log10(1 + (FREQ / 2e6) ** 4))
    assert figures["shape_2x_db"] == pytest.approx(10 * np.log10(257 / 17), abs=0.05)
    assert figures["shape_4x_db"] == pytest.approx(10 * np.log10(65537 / 257), abs=0.05)


def test_steeper_response_reads_negative():
    figures = measure.response_figures(FREQ, -10 * np.log10(1 + (FREQ / 2e6) ** 12))
    assert figures["shape_2x_db"] < -11
    assert figures["shape_4x_db"] < -23


def test_rise_reaches_past_the_stop_band():
    # a resonance at 50 MHz lifts the response 1 dB above the passband there, beyond the 8 MHz peak window
    resonance = 1.0 * np.exp(-(np.log(FREQ / 50e6) / 0.05) ** 2)
    figures = measure.response_figures(FREQ, np.maximum(butterworth_db(FREQ, 2e6), -200) * (FREQ < 30e6) + resonance)
    assert figures["rise_db"] == pytest.approx(1.0, abs=0.05)
    assert figures["stop_rise_db"] == pytest.approx(1.0, abs=0.05)
    assert figures["peak_db"] < 0.01
    assert measure.response_figures(FREQ, butterworth_db(FREQ, 2e6))["rise_db"] < 0.01


def test_stop_band_rise_reads_the_highest_level_beyond_twice_f3db():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6))
    assert figures["stop_rise_db"] == pytest.approx(-10 * np.log10(1 + 2 ** 8), abs=0.1)
    # a passband peak does not count, a bump at 20 MHz does
    peaked = butterworth_db(FREQ, 2e6) + 0.8 * np.exp(-(np.log(FREQ / 1.5e6) / 0.1) ** 2)
    assert measure.response_figures(FREQ, peaked)["stop_rise_db"] < -20
    bump = np.maximum(butterworth_db(FREQ, 2e6), -15 - 100 * np.log(FREQ / 20e6) ** 2)
    assert measure.response_figures(FREQ, bump)["stop_rise_db"] == pytest.approx(-15, abs=0.5)


def test_prototype_passband_is_flat():
    figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6))
    assert figures["flat_db"] == pytest.approx(0, abs=0.02)


def test_passband_droop_and_lift_keep_their_sign():
    # a real pole at 4 MHz droops the passband by about 0.2 dB at 0.9 x f-3dB
    pole = -10 * np.log10(1 + (FREQ / 4e6) ** 2)
    low = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6) + pole)
    assert -0.5 < low["flat_db"] < -0.1
    high = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6) - pole)
    assert 0.1 < high["flat_db"] < 0.5


def test_passband_window_reads_the_larger_error():
    # a dip of 0.8 dB and a lift of 0.3 dB, each placed low and high in the passband
    def bump(height, at):
        return height * np.exp(-(np.log(FREQ / at) / 0.1) ** 2)

    for first, second in ((0.4e6, 1.6e6), (1.6e6, 0.4e6)):
        figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6) + bump(-0.8, first) + bump(0.3, second))
        assert figures["flat_db"] == pytest.approx(-0.8, abs=0.05)
        figures = measure.response_figures(FREQ, butterworth_db(FREQ, 2e6) + bump(0.8, first) + bump(-0.3, second))
        assert figures["flat_db"] == pytest.approx(0.8, abs=0.05)


def test_passband_with_too_few_points_fails():
    with pytest.raises(measure.MeasureError):
        measure.passband_error_db(FREQ[::100], np.zeros(5), 2e6)


def test_shape_beyond_the_sweep_fails():
    short = FREQ[FREQ < 6e6]
    with pytest.raises(measure.MeasureError):
        measure.response_figures(short, butterworth_db(short, 2e6), stop=5e6)


def test_response_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        measure.response_figures(FREQ, np.zeros_like(FREQ))


def test_reference_outside_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.level_at(FREQ[FREQ > 1e6], np.zeros(np.sum(FREQ > 1e6)), 100e3)


# code search

def rising(code):
    return 1.5e6 * (1 + 0.025 * code)


def test_search_finds_nearest_code_in_few_runs():
    calls = []

    def f3db(code):
        calls.append(code)
        return rising(code)

    code, value, readings = measure.trim_search(f3db, 2e6)
    expected = min(range(32), key=lambda c: abs(rising(c) - 2e6))
    assert code == expected
    assert value == rising(expected)
    assert len(set(calls)) == len(calls) <= 7


@pytest.mark.parametrize("below, above, expected", [(1.99e6, 2.05e6, 10), (1.95e6, 2.01e6, 11)])
def test_search_picks_the_nearer_side_in_both_orders(below, above, expected):
    def f3db(code):
        return below - (10 - code) * 0.05e6 if code <= 10 else above + (code - 11) * 0.05e6

    code, _, _ = measure.trim_search(f3db, 2e6)
    assert code == expected


def test_search_clamps_at_the_ends():
    assert measure.trim_search(lambda code: 1e6 + code, 2e6)[0] == 31
    assert measure.trim_search(lambda code: 3e6 + code, 2e6)[0] == 0


# steps

@pytest.mark.parametrize("values", [[1.0, 1.1, 1.12], [1.12, 1.1, 1.0]])
def test_largest_step_in_both_orders(values):
    assert measure.largest_step_pct(values) == pytest.approx(10.0)


def test_step_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.largest_step_pct([1.0])
    with pytest.raises(measure.MeasureError):
        measure.largest_step_pct([1.0, -1.0])


# spectrum

def tone(periods, points, harmonics):
    t = np.arange(periods * points) / points
    wave = 20e-6 * np.sin(2 * np.pi * t) + 3e-6
    for order, amplitude in harmonics.items():
        wave += amplitude * np.sin(2 * np.pi * order * t + 0.3)
    return wave


def test_thd_of_known_harmonics():
    assert measure.thd_pct(tone(4, 256, {3: 0.2e-6}), 4) == pytest.approx(1.0, rel=1e-6)
    assert measure.thd_pct(tone(4, 256, {2: 0.4e-6}), 4) == pytest.approx(2.0, rel=1e-6)
    assert measure.thd_pct(tone(4, 256, {2: 0.3e-6, 3: 0.4e-6}), 4) == pytest.approx(2.5, rel=1e-6)


def test_thd_of_clean_tone_is_small():
    assert measure.thd_pct(tone(4, 256, {}), 4) < 1e-9


def test_thd_rejects_short_records_and_silence():
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(tone(1, 16, {}), 1)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(np.zeros(1024), 4)


# ngspice output

def test_figures_are_parsed_and_junk_is_not():
    text = "f3db_mhz = 2.01\nnoise line\npeak_db = -1.5e-02\nbad = $&peak\n"
    assert measure.parse_figures(text) == {"f3db_mhz": 2.01, "peak_db": -0.015}


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent", 2)
    garbled = tmp_path / "garbled"
    garbled.write_text("1e4 0.0\n2e4 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, 2)
    short = tmp_path / "short"
    short.write_text("1e4\n2e4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, 2)
