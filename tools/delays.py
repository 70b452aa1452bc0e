#!/usr/bin/env python3
# =============================================================================
# delays.py : excess delay of each integrator at one corner
# =============================================================================
"""Delay and pole of the follower and OTA in each of the four places.

Each block is fitted as exp(-s tau) / (1 + s / wp) from 100 kHz to 10 MHz, and its
excess delay is tau + 1/wp. A pole at the fit's 10 GHz bound is printed as none. An integrator is
the follower that feeds its capacitor and the OTA that reads it, so its delay
is the follower's plus that of the OTA output that closes the loop.
"""
import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import blocks, channel, model, sim  # noqa: E402


def excess_ns(delay, pole_hz, zero_hz=math.inf):
    """Group delay at low frequency: tau + 1/wp - 1/wz."""
    return (delay + 1 / (2 * math.pi * pole_hz) - 1 / (2 * math.pi * zero_hz)) * 1e9


def excess(freqs, values, what):
    delay, pole = model.fit_delay_pole(freqs, values, what)
    return delay * 1e9, pole / 1e6, (delay + 1 / (2 * math.pi * pole)) * 1e9


def delays(run, code):
    followers = blocks.follower_ac(run, code)
    otas = blocks.ota_ac(run, code)
    rows = []
    for place in model.PLACES:
        cf_tau, cf_pole, cf_ns = excess(blocks.FREQS, followers[place]["a"], f"follower {place}")
        xp_tau, xp_pole, xp_ns = excess(blocks.FREQS, otas[place]["gp"], f"OTA {place} XP")
        xn_tau, xn_pole, xn_ns = excess(blocks.FREQS, otas[place]["gn"], f"OTA {place} XN")
        rows.append({
            "place": place,
            "cf_tau_ns": cf_tau, "cf_pole_mhz": cf_pole, "cf_ns": cf_ns,
            "xp_tau_ns": xp_tau, "xp_pole_mhz": xp_pole, "xp_ns": xp_ns,
            "xn_tau_ns": xn_tau, "xn_pole_mhz": xn_pole, "xn_ns": xn_ns,
            "integrator_ns": cf_ns + 0.5 * (xp_ns + xn_ns),
            "gm_us": otas[place]["gp"][0].real * 1e6,
        })
    return rows


def mhz(value):
    return "none" if value >= 9.99e3 else f"{value:.1f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--cells", default=None, help="folder of cell files (default cells/)")
    parser.add_argument("--out", default=None, help="run folder (default build/delays/CORNER)")
    args = parser.parse_args()

    out = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "delays" / args.corner
    run = sim.Local(args.corner, out, cells=args.cells)
    print(f"corner {args.corner}, code {args.code}")
    print("| place | cf tau (ns) | cf pole (MHz) | cf (ns) | XP tau (ns) | XP pole (MHz) | XP (ns) "
          "| XN tau (ns) | XN pole (MHz) | XN (ns) | integrator (ns) | gm (uS) |")
    print("| --- " * 12 + "|")
    for row in delays(run, args.code):
        print(f"| {row['place']} | {row['cf_tau_ns']:.2f} | {mhz(row['cf_pole_mhz'])} | {row['cf_ns']:.2f} "
              f"| {row['xp_tau_ns']:.2f} | {mhz(row['xp_pole_mhz'])} | {row['xp_ns']:.2f} "
              f"| {row['xn_tau_ns']:.2f} | {mhz(row['xn_pole_mhz'])} | {row['xn_ns']:.2f} "
              f"| {row['integrator_ns']:.2f} | {row['gm_us']:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, model.ModelError, ValueError) as error:
        sys.exit(f"delays: {error}")
