#!/usr/bin/env python3
# =============================================================================
# codes.py : f-3dB over every code and its largest step
# =============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, readings, sim  # noqa: E402


def main():
    run = sim.Signoff()
    figures = channel.responses(run, channel.CODES, name="codes")
    f3db = [figures[code]["f3db_hz"] / 1e6 for code in channel.CODES]
    for code, value in zip(channel.CODES, f3db):
        print(f"f3db_code{code}_mhz = {value:.5f}")
    print(f"f3db_min_mhz = {min(f3db):.5f}")
    print(f"f3db_max_mhz = {max(f3db):.5f}")
    print(f"step_max_pct = {measure.largest_step_pct(f3db):.4f}")
    print(f"peak_code31_db = {figures[31]['rise_db']:.4f}")
    print(f"stop_rise_code31_db = {figures[31]['stop_rise_db']:.3f}")

    # tuning detector's reading, from the same sweeps
    freq = figures[0]["freq"]
    values = readings.readings_from_sweeps(freq, {code: figures[code]["response"] for code in channel.CODES})
    values = [values[code] for code in channel.CODES]
    search = readings.chosen_code(values)
    print(f"reading_code0 = {values[0]:.5f}")
    print(f"reading_code31 = {values[-1]:.5f}")
    rise, above = readings.decision_margins(values)
    print(f"reading_rise_min = {rise:.5f}")
    print(f"reading_above_min = {above:.5f}")
    print(f"reading_rise_all_min = {readings.smallest_rise(values):.5f}")
    print(f"reading_search_code = {search}")
    print(f"reading_search_f3db_mhz = {f3db[search]:.5f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"codes: {error}")
