#!/usr/bin/env python3
# =============================================================================
# tune.py : tuning loop from power-up, then the chosen code's f-3dB
# =============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, sim, tune  # noqa: E402

# The held code drifts with temperature, so the drift runs at the other end of
# the temperature range at the two corners that differ only in temperature.
DRIFT_TO = {"slow": -20.0, "cold": 85.0}


def main():
    run = sim.Signoff()
    logic = tune.vddd()
    figures = tune.power_up(run, logic)
    code = figures["code"]
    print(f"code = {code}")
    print(f"done_us = {figures['done_us']:.3f}")
    print(f"done_rises = {figures['done_rises']}")
    # the channel alone at the same code, from a transient as the idle bench reads it
    alone = channel.idle(run, code, name="tune_alone")["iout_ua"]
    for key in ("idle_vdd_ua", "idle_vddd_ua"):
        print(f"{key} = {figures[key]:.3f}")
    print(f"offset_shift_ua = {figures['iout_idle_ua'] - alone:.5f}")
    response = tune.channel_response(run, code)
    print(f"f3db_mhz = {response['f3db_hz'] / 1e6:.5f}")
    print(f"gain_db = {response['gain_db']:.4f}")
    if run.corner in DRIFT_TO:
        if "SIGNOFF_TEMP" not in os.environ:
            raise sim.SimulationError("SIGNOFF_TEMP is unset")
        temp = float(os.environ["SIGNOFF_TEMP"])
        other = DRIFT_TO[run.corner]
        moved = tune.channel_response(run, code, name="tune_drift", temp=other)
        drift = 100 * (moved["f3db_hz"] / response["f3db_hz"] - 1) / (other - temp)
        print(f"f3db_other_temp_mhz = {moved['f3db_hz'] / 1e6:.5f}")
        print(f"drift_pct_per_c = {drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"tune: {error}")
