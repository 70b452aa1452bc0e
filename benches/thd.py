#!/usr/bin/env python3
# =============================================================================
# thd.py : THD at 200 kHz and 20 uA peak, chosen code
# =============================================================================
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402

TONE_HZ = 200e3
PEAK_A = 20e-6
SETTLE_PERIODS = 2
PERIODS = 4
POINTS = 256


def main():
    run = sim.Signoff()
    code, _ = channel.trimmed(run)

    period = 1 / TONE_HZ
    step = period / POINTS
    start = SETTLE_PERIODS * period
    stop = start + PERIODS * period
    body = channel.fixture(run, code, f"IMIX vrefs iin dc 0 sin(0 {PEAK_A} {TONE_HZ})", ".param rmix = 5k") + [
        ".control",
        f"tran {step:.6g} {stop:.6g} {start:.6g} {step / 4:.6g}",
        "linearize i(vload)",
        "wrdata thd_wave i(vload)",
        ".endc",
    ]
    sim.run_deck(run.folder, "thd", "bbf thd at 200 kHz", body)
    table = measure.read_table(run.folder / "thd_wave", 2)
    samples = table[: PERIODS * POINTS]
    if samples.shape[0] < PERIODS * POINTS or not np.allclose(np.diff(samples[:, 0]), step, rtol=1e-3):
        raise measure.MeasureError("transient samples are not the expected uniform grid")
    thd = measure.thd_pct(samples[:, 1], PERIODS)
    print(f"code = {code}")
    print(f"thd_pct = {thd:.4f}")
    print(f"amplitude_ua = {np.ptp(samples[:, 1]) / 2 * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"thd: {error}")
