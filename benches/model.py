#!/usr/bin/env python3
# =============================================================================
# model.py : channel model from block runs, against the transistors
# =============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import blocks, model, modelrun, sim  # noqa: E402


def main(run=None):
    run = run or sim.Signoff()
    result = modelrun.evaluate(run)
    transistors = result["transistors"]

    print(f"code = {result['code']}")
    print(f"f3db_model_mhz = {result['f3db_model_hz'] / 1e6:.5f}")
    print(f"f3db_mhz = {transistors['f3db_hz'] / 1e6:.5f}")
    print(f"f3db_err_pct = {result['f3db_err_pct']:.3f}")
    print(f"gain_db = {result['gain_db']:.4f}")
    print(f"gain_transistors_db = {transistors['gain_db']:.4f}")
    for edge, f3db in result["edges_hz"].items():
        print(f"f3db_code{edge}_model_mhz = {f3db / 1e6:.5f}")
    print(f"offset_ua = {result['offset_a'] * 1e6:.4f}")
    print(f"offset_3sigma_ua = {result['offset_3sigma_a'] * 1e6:.4f}")
    print(f"noise_na = {result['noise_a'] * 1e9:.3f}")
    print(f"dr_db = {result['dr_db']:.2f}")
    print(f"dr_with_mixer_db = {result['dr_with_mixer_db']:.2f}")
    parts = result["noise_parts"]
    for name, rms in model.top_contributors(parts, blocks.FREQS, count=len(parts)):
        print(f"noise_{name}_na = {rms * 1e9:.3f}")
    print(f"rppd_noise_ratio = {result['rppd_noise_ratio']:.4f}")
    for place, (follower, ota) in result["blocks"].items():
        print(f"follower_{place}_alpha = {follower.alpha:.5f}")
        print(f"follower_{place}_delay_ns = {follower.delay * 1e9:.3f}")
        print(f"ota_{place}_gm_us = {ota.gp * 1e6:.2f}")
        print(f"ota_{place}_copy = {-ota.gn / ota.gp:.5f}")
        print(f"ota_{place}_delay_ns = {ota.delay_p * 1e9:.3f}")
        print(f"ota_{place}_exponent = {ota.exponent:.4f}")
    for name, (caps, couplings) in result["sections"].items():
        print(f"{name}_c1_pf = {caps['Z1'] * 1e12:.4f}")
        print(f"{name}_c2_pf = {caps['Z2'] * 1e12:.4f}")
        print(f"{name}_coupling_ff = {sum(couplings.values()) * 1e15:.2f}")
    if result["rppd_noise_ratio"] < 0.5:
        raise sim.SimulationError(f"the kit's rppd gave {result['rppd_noise_ratio']:.3f} of its thermal noise in .noise")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"model: {error}")
