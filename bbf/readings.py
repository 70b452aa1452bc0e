# =============================================================================
# readings.py : tuning detector's reading against the code
# =============================================================================
import numpy as np

from bbf import channel, measure, sim

TEST_HZ = 2e6
HARMONICS = range(1, 16, 2)
REFERENCE_HZ = 10e3
REFERENCE_CODE = 31
K_RATIO = 37 / 40
SENSE_OHM = 10e3
POINTS = 4096

# Sense node during a run: R_S with the output drains, the steering switch, the
# comparator's input capacitor and wire. Estimate until the sense cell is extracted.
SENSE_CAP_F = 0.45e-12

# tune_inj's drains and switches on IIN, an estimate from the cell's device sizes
INJECTION_CAP_F = 60e-15


def square_peak(ratios, points=POINTS):
    """Peak over its DC level of a unit square wave's response, from the response at
    the odd harmonics (complex, against the DC gain), first harmonic first."""
    ratios = np.asarray(ratios, complex)
    if ratios.ndim != 1 or ratios.size != len(HARMONICS):
        raise measure.MeasureError(f"need the response at {len(HARMONICS)} odd harmonics, got {ratios.shape}")
    if not np.all(np.isfinite(ratios)):
        raise measure.MeasureError("non-finite response")
    phase = np.linspace(0, 2 * np.pi, points, endpoint=False)
    wave = np.zeros(points)
    for order, ratio in zip(HARMONICS, ratios):
        wave += 4 / (order * np.pi) * np.abs(ratio) * np.sin(order * phase + np.angle(ratio))
    return float(wave.max())


def sense_impedance(freq, resistance=SENSE_OHM, capacitance=SENSE_CAP_F):
    return resistance / (1 + 2j * np.pi * np.asarray(freq, float) * resistance * capacitance)


def reading(harmonic_response, reference_gain):
    """Reading of one code: the 2 MHz output's peak over the reference half step."""
    freq = TEST_HZ * np.asarray(list(HARMONICS), float)
    voltage = np.asarray(harmonic_response, complex) * sense_impedance(freq)
    if reference_gain == 0 or not np.isfinite(reference_gain):
        raise measure.MeasureError(f"reference gain {reference_gain!r} is unusable")
    return square_peak(voltage / (abs(reference_gain) * SENSE_OHM))


def chosen_code(values, ratio=K_RATIO):
    """Largest code whose reading lies below the ratio (the search's result)."""
    below = [code for code, value in enumerate(values) if value < ratio]
    return max(below) if below else 0


def decision_margins(values, ratio=K_RATIO):
    """The two properties that keep the search's decisions in order: the smallest
    rise from code 0 through the threshold (to the code after the chosen one), and
    the smallest reading over the ratio among the codes two and more above the
    chosen one. The code just above may sit as close to the ratio as it likes."""
    values = [float(value) for value in values]
    code = chosen_code(values, ratio)
    if code >= len(values) - 2:
        raise measure.MeasureError(f"the search keeps code {code}, so no code lies two above the threshold")
    rise = smallest_rise(values[: code + 2])
    above = min(values[code + 2:]) - ratio
    return rise, above


def smallest_rise(values):
    values = np.asarray(values, float)
    if values.size < 2:
        raise measure.MeasureError("need readings at two codes at least")
    return float(np.diff(values).min())


# -----------------------------------------------------------------------------
# transistor channel
# -----------------------------------------------------------------------------
def responses(run, codes=channel.CODES, name="readings"):
    """Complex Iout/Iin of every code over the channel's sweep, with the mixer
    network and the injection's capacitance on IIN. One ac per code, since each
    ac finds its operating point again."""
    codes = [channel.check_code(code) for code in codes]
    control = [".control"]
    for code in codes:
        control += [
            f"alterparam code = {code}",
            "reset",
            channel.SWEEP,
            "let mag = db(i(vload))",
            "let hr = real(i(vload))",
            "let hi = imag(i(vload))",
            f"wrdata {name}_code{code} mag hr hi",
        ]
    control.append(".endc")
    sources = ["IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k", f"CINJ iin 0 {INJECTION_CAP_F:g}"]
    body = channel.fixture(run, codes[0], *sources) + control
    sim.run_deck(run.folder, name, f"bbf {name}: response with the injection attached", body)
    result = {}
    for code in codes:
        table = measure.read_table(run.folder / f"{name}_code{code}", 6)
        result[code] = {
            "freq": table[:, 0],
            "response": table[:, 3] + 1j * table[:, 5],
            "f3db_hz": measure.response_figures(table[:, 0], table[:, 1])["f3db_hz"],
        }
    return result

def interpolated(freq, response, at):
    """Complex response at the frequencies at, from a log sweep: magnitude and
    unwrapped phase, each linear in log frequency."""
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    at = np.atleast_1d(np.asarray(at, float))
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 2:
        raise measure.MeasureError("the sweep's frequencies and response do not match")
    if np.any(np.diff(freq) <= 0) or np.any(response == 0) or not np.all(np.isfinite(response)):
        raise measure.MeasureError("the sweep is not rising or holds zero or non-finite points")
    if at.min() < freq[0] or at.max() > freq[-1]:
        raise measure.MeasureError(f"{at.min():g} to {at.max():g} Hz lies outside the sweep")
    x = np.log10(freq)
    magnitude = np.interp(np.log10(at), x, np.log(np.abs(response)))
    phase = np.interp(np.log10(at), x, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def readings_from_sweeps(freq, sweeps):
    """Reading of every code from complex log sweeps (code -> response on freq)."""
    if REFERENCE_CODE not in sweeps:
        raise measure.MeasureError(f"no sweep at the reference code {REFERENCE_CODE}")
    odd = TEST_HZ * np.asarray(list(HARMONICS), float)
    gain = interpolated(freq, sweeps[REFERENCE_CODE], [REFERENCE_HZ])[0]
    return {code: reading(interpolated(freq, sweep, odd), gain) for code, sweep in sorted(sweeps.items())}
