# =============================================================================
# measure.py : readouts of responses, searches and spectra
# =============================================================================
import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path, columns):
    """Rows of numbers written by ngspice wrdata; a short or garbled file fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasureError(f"{path}: expected {columns} columns and several rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


# -----------------------------------------------------------------------------
# frequency response
# -----------------------------------------------------------------------------

def level_at(freq, mag_db, at):
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), np.asarray(mag_db, float)))


def falling_crossing(freq, mag_db, level):
    """First frequency where the response falls through level, log-interpolated."""
    freq = np.asarray(freq, float)
    mag_db = np.asarray(mag_db, float)
    below = np.nonzero((mag_db[:-1] >= level) & (mag_db[1:] < level))[0]
    if below.size == 0:
        raise MeasureError(f"response never falls through {level:g} dB")
    k = below[0]
    x0, x1 = math.log10(freq[k]), math.log10(freq[k + 1])
    y0, y1 = mag_db[k], mag_db[k + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def prototype_db(ratio, order=4):
    """Butterworth magnitude at ratio times its -3 dB frequency."""
    return -10 * np.log10(1 + np.asarray(ratio, float) ** (2 * order))


def shape_error_db(freq, relative, f3db, ratio, order=4):
    """Response at ratio times f-3dB above the prototype there (positive: less attenuation)."""
    return level_at(freq, relative, ratio * f3db) - float(prototype_db(ratio, order))


def passband_error_db(freq, relative, f3db, low=0.1, high=0.9, order=4):
    """Largest deviation from the prototype between low and high times f-3dB, with its sign."""
    freq = np.asarray(freq, float)
    inside = (freq >= low * f3db) & (freq <= high * f3db)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 points from {low:g} to {high:g} times f-3dB")
    error = np.asarray(relative, float)[inside] - prototype_db(freq[inside] / f3db, order)
    return float(error[np.argmax(np.abs(error))])


def response_figures(freq, mag_db, reference=100e3, stop=8e6):
    """Gain at the reference, -3 dB frequency, peak, stop band and shape against the prototype."""
    gain = level_at(freq, mag_db, reference)
    relative = np.asarray(mag_db, float) - gain
    passband = np.asarray(freq) <= stop
    f3db = falling_crossing(freq, relative, -3.0)
    return {
        "gain_db": gain,
        "f3db_hz": f3db,
        "peak_db": float(np.max(relative[passband])),
        "rise_db": float(np.max(relative)),
        "stop_rise_db": max(level_at(freq, relative, 2 * f3db), float(np.max(relative[np.asarray(freq) > 2 * f3db]))),
        "atten_db": -level_at(freq, relative, stop),
        "shape_2x_db": shape_error_db(freq, relative, f3db, 2),
        "shape_4x_db": shape_error_db(freq, relative, f3db, 4),
        "flat_db": passband_error_db(freq, relative, f3db),
    }


# -----------------------------------------------------------------------------
# code search
# -----------------------------------------------------------------------------

def trim_search(f3db_of_code, target, bits=5):
    """Binary search of a rising f-3dB(code), then the code nearest the target.

    f3db_of_code is called at most bits + 2 times for a rising f-3dB; the results are returned as
    (code, f3db, every reading) so that a caller can report them.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = f3db_of_code(code)
        return readings[code]

    low, high = 0, 2 ** bits - 1
    while low < high:
        middle = (low + high) // 2
        if read(middle) < target:
            low = middle + 1
        else:
            high = middle
    for neighbour in (low - 1, low, low + 1):
        if 0 <= neighbour < 2 ** bits:
            read(neighbour)
    best = min(readings, key=lambda code: (abs(readings[code] - target), code))
    return best, readings[best], readings


def largest_step_pct(values):
    """Largest relative step between neighbours, in percent of the lower one."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise MeasureError("need at least two values for a step")
    if np.any(values <= 0):
        raise MeasureError("steps need positive values")
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:])
    return float(100 * np.max(steps))


# -----------------------------------------------------------------------------
# spectrum
# -----------------------------------------------------------------------------

def thd_pct(samples, periods, harmonics=9):
    """THD of uniform samples that span exactly a whole number of periods."""
    samples = np.asarray(samples, float)
    if samples.size < 8 * harmonics * periods:
        raise MeasureError(f"{samples.size} samples are too few for {harmonics} harmonics")
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples)) / samples.size
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = spectrum[[periods * h for h in range(2, harmonics + 1)]]
    return float(100 * np.sqrt(np.sum(distortion ** 2)) / fundamental)
