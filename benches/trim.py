#!/usr/bin/env python3
# =============================================================================
# trim.py : chosen code, its f-3dB, gain and 8 MHz attenuation
# =============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, sim  # noqa: E402


def main():
    run = sim.Signoff()
    code, figures = channel.trimmed(run)
    print(f"code = {code}")
    print(f"f3db_mhz = {figures['f3db_hz'] / 1e6:.5f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"atten8_db = {figures['atten_db']:.3f}")
    print(f"peak_db = {figures['peak_db']:.4f}")
    print(f"shape_2x_db = {figures['shape_2x_db']:.3f}")
    print(f"shape_4x_db = {figures['shape_4x_db']:.3f}")
    print(f"flat_db = {figures['flat_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"trim: {error}")
