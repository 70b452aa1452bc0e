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

    samples = channel.tone_samples(run, code, PEAK_A, TONE_HZ, settle_periods=SETTLE_PERIODS, periods=PERIODS,
                                   points=POINTS)
    thd = measure.thd_pct(samples[:, 1], PERIODS)
    print(f"code = {code}")
    print(f"thd_pct = {thd:.4f}")
    print(f"amplitude_ua = {np.ptp(samples[:, 1]) / 2 * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"thd: {error}")
