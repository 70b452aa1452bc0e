# =============================================================================
# test_readings.py : detector reading against known waveforms
# =============================================================================
import numpy as np
import pytest

from bbf import measure, readings

ODD = len(readings.HARMONICS)


def only_fundamental(value):
    ratios = np.zeros(ODD, complex)
    ratios[0] = value
    return ratios


# square-wave peak

def test_fundamental_alone_peaks_at_four_over_pi():
    assert readings.square_peak(only_fundamental(0.5)) == pytest.approx(0.5 * 4 / np.pi, rel=1e-4)


def test_phase_of_a_lone_fundamental_does_not_move_the_peak():
    turned = readings.square_peak(only_fundamental(0.5 * np.exp(-2.1j)))
    assert turned == pytest.approx(0.5 * 4 / np.pi, rel=1e-4)


def test_third_harmonic_flattens_or_sharpens_with_its_phase():
    flat = only_fundamental(1.0)
    flat[1] = 1.0
    sharp = only_fundamental(1.0)
    sharp[1] = -1.0
    # sin x + sin(3x)/3 peaks lower than sin x - sin(3x)/3
    assert readings.square_peak(flat) < 4 / np.pi < readings.square_peak(sharp)
    assert readings.square_peak(sharp) == pytest.approx(4 / np.pi * (1 + 1 / 3), rel=1e-3)


def test_wrong_harmonic_count_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        readings.square_peak(np.ones(ODD - 1))
    bad = only_fundamental(1.0)
    bad[2] = np.nan
    with pytest.raises(measure.MeasureError):
        readings.square_peak(bad)


# reading against the reference

def test_reading_scales_with_the_reference_gain():
    response = only_fundamental(0.7)
    once = readings.reading(response, 1.0)
    assert readings.reading(response, 2.0) == pytest.approx(once / 2, rel=1e-9)
    assert readings.reading(response, -1.0) == pytest.approx(once, rel=1e-9)
    sense = abs(readings.sense_impedance(readings.TEST_HZ)) / readings.SENSE_OHM
    assert once == pytest.approx(0.7 * 4 / np.pi * sense, rel=1e-6)


def test_sense_capacitance_lowers_the_reading():
    bare = abs(readings.sense_impedance(readings.TEST_HZ, capacitance=0.0))
    loaded = abs(readings.sense_impedance(readings.TEST_HZ, capacitance=2e-12))
    assert bare == pytest.approx(readings.SENSE_OHM)
    assert loaded == pytest.approx(readings.SENSE_OHM / np.hypot(1, 2 * np.pi * 2e6 * 1e4 * 2e-12), rel=1e-9)


def test_zero_reference_fails():
    with pytest.raises(measure.MeasureError):
        readings.reading(only_fundamental(0.7), 0.0)


# search result and rise

def test_chosen_code_is_the_largest_below_the_ratio():
    assert readings.chosen_code([0.80, 0.90, 0.93, 0.99]) == 1
    assert readings.chosen_code([0.99, 0.80, 0.90, 0.93]) == 2
    assert readings.chosen_code([0.95, 0.96]) == 0
    assert readings.chosen_code([0.10, 0.20, 0.30]) == 2


def test_smallest_rise_finds_a_fall_in_either_order():
    assert readings.smallest_rise([0.1, 0.3, 0.2]) == pytest.approx(-0.1)
    assert readings.smallest_rise([0.3, 0.1, 0.4]) == pytest.approx(-0.2)
    assert readings.smallest_rise([0.1, 0.2, 0.4]) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        readings.smallest_rise([0.5])


# readings from a log sweep

def first_order(freq, corner):
    return 1 / (1 + 1j * np.asarray(freq) / corner)


def test_interpolation_follows_a_known_pole():
    freq = np.logspace(4, 8, 201)
    at = [2e6, 6e6, 3.3e7]
    got = readings.interpolated(freq, first_order(freq, 2e6), at)
    want = first_order(np.asarray(at), 2e6)
    assert np.allclose(np.abs(got), np.abs(want), rtol=2e-3)
    assert np.allclose(np.angle(got), np.angle(want), atol=2e-3)


def test_interpolation_outside_the_sweep_or_on_garbled_data_fails():
    freq = np.logspace(4, 7, 101)
    with pytest.raises(measure.MeasureError):
        readings.interpolated(freq, first_order(freq, 2e6), [3e7])
    with pytest.raises(measure.MeasureError):
        readings.interpolated(freq[::-1], first_order(freq, 2e6), [2e6])
    with pytest.raises(measure.MeasureError):
        readings.interpolated(freq, first_order(freq, 2e6)[:-1], [2e6])


def test_faster_pole_reads_higher_and_search_keeps_the_slower():
    freq = np.logspace(4, 8, 201)
    sweeps = {code: first_order(freq, corner) for code, corner in
              [(0, 1.0e6), (1, 1.5e6), (2, 2.5e6), (31, 3.5e6)]}
    values = readings.readings_from_sweeps(freq, sweeps)
    assert values[0] < values[1] < values[2] < values[31]
    with pytest.raises(measure.MeasureError):
        readings.readings_from_sweeps(freq, {0: sweeps[0]})


def test_decision_margins_through_the_threshold_and_above_it():
    values = [0.80, 0.85, 0.90, 0.93, 1.30, 1.28]
    rise, above = readings.decision_margins(values, ratio=0.925)
    assert rise == pytest.approx(0.03)
    assert above == pytest.approx(1.28 - 0.925)
    dipping = [0.80, 0.85, 0.90, 0.93, 1.30, 0.94, 1.40, 1.50]
    assert readings.decision_margins(dipping, ratio=0.925)[1] == pytest.approx(0.94 - 0.925)
    # a dip below K far above the threshold makes the search keep the dip
    assert readings.chosen_code([0.80, 0.85, 0.90, 0.93, 1.30, 0.92]) == 5
    falling = [0.80, 0.92, 0.91, 0.95, 1.30]
    rise, _ = readings.decision_margins(falling, ratio=0.925)
    assert rise == pytest.approx(-0.01)
    with pytest.raises(measure.MeasureError):
        readings.decision_margins([0.5, 0.6, 0.7, 0.95], ratio=0.925)
