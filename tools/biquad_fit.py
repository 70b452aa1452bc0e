#!/usr/bin/env python3
# =============================================================================
# biquad_fit.py : f0, Q and loop delay of each biquad alone
# =============================================================================
"""Fit each biquad's low-pass response to K w0^2 / (s^2 + s w0/Q + w0^2).

The complex fit follows the phase, which carries the loop delay, and the
magnitude fit follows what the channel's shape is judged on. They differ by
the loop delay, so both are printed. The complex fit's 1/Q against the MIM
ratio gives an equivalent delay St. The capacitors themselves are fitted on
the whole channel (channel_fit.py).
"""
import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402

# design Q and the bias pins each section has in the channel
SECTIONS = {
    "biquad_lq": (0.5412, "it1 it2 ic1 ic2"),
    "biquad_hq": (1.3066, "it3 it4 ic3 ic4"),
}


def deck(run, section, pins, code):
    bits = [(code >> k) & 1 for k in range(5)]
    return run.includes() + [
        "VDD vdd 0 {vdd}",
        "EVREF vrefs 0 vdd 0 0.5",
        "RVREF vrefs vref 1k",
        "EBENCH vbench 0 vdd 0 1",
        "IBIAS vbench ibias 10u",
        *[f"ECODE{k} code{k} 0 vdd 0 {bit}" for k, bit in enumerate(bits)],
        "XDAC ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac",
        "RSRC in vrefs 1meg",
        "IIN vrefs in dc 0 ac 1",
        f"XS in out vdd vdd vref {pins} vdd 0 {section}",
        "VOUT out vrefs 0",
        ".control",
        "ac dec 40 10k 100meg",
        "let re_h = real(i(vout))",
        "let im_h = imag(i(vout))",
        f"wrdata {section} re_h im_h",
        ".endc",
    ]


def fit(freq, h, magnitude=False):
    s = 2j * np.pi * freq

    def model(p):
        gain, f0, q = p
        w0 = 2 * np.pi * f0
        return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)

    def residual(p):
        if magnitude:
            return np.log(np.abs(model(p)) / np.abs(h))
        error = (model(p) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    band = freq < 4e6
    s, h, freq = s[band], h[band], freq[band]
    result = least_squares(residual, x0=[1.0, 2e6, 1.0], x_scale=[1, 1e6, 1])
    if not result.success:
        raise measure.MeasureError(f"fit did not converge: {result.message}")
    return result.x


MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18


def mim(side_um):
    return MIM_AREA * side_um ** 2 + MIM_EDGE * 4 * side_um


def mim_side(capacitance):
    edge = 4 * MIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)


def mim_pattern(node):
    """A square MIM unit from node to VSS, in a cell file or an extracted netlist (w and l either way round)."""
    return re.compile(rf"^(X\S+\s+{node}\s+VSS\s+cap_cmim\s+)(?:w=([\d.]+)u\s+l=\2u|l=([\d.]+)u\s+w=\3u)",
                      re.M | re.I)


def mim_units(cells, section, node):
    """Unit sides (um) of the square MIMs on node Z1 or Z2 of a section."""
    text = (pathlib.Path(cells) / f"{section}.spice").read_text()
    sides = [first or second for _, first, second in mim_pattern(node).findall(text)]
    if not sides:
        raise measure.MeasureError(f"no square MIM units on {node} in {section}")
    return [float(side) for side in sides]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--cells", default=None, help="folder of trial cell files (default cells/)")
    args = parser.parse_args()

    for section, (q_design, pins) in SECTIONS.items():
        run = sim.Local(args.corner, sim.ROOT / "build" / "biquad_fit" / args.corner, cells=args.cells)
        sim.run_deck(run.folder, section, f"{section} alone", deck(run, section, pins, args.code))
        table = measure.read_table(run.folder / section, 4)
        freq, h = table[:, 0], table[:, 1] + 1j * table[:, 3]
        gain, f0, q = fit(freq, h)
        _, f0_magnitude, q_magnitude = fit(freq, h, magnitude=True)
        cells = args.cells or sim.ROOT / "cells"
        c1_units, c2_units = mim_units(cells, section, "Z1"), mim_units(cells, section, "Z2")
        q_mim = math.sqrt(sum(map(mim, c1_units)) / sum(map(mim, c2_units)))
        st_ns = (1 / q_mim - 1 / q) / (2 * np.pi * f0) * 1e9
        print(f"{section}_gain = {gain:.5f}")
        print(f"{section}_f0_mhz = {f0 / 1e6:.4f}")
        print(f"{section}_q = {q:.4f}")
        print(f"{section}_f0_magnitude_mhz = {f0_magnitude / 1e6:.4f}")
        print(f"{section}_q_magnitude = {q_magnitude:.4f}  (design {q_design})")
        print(f"{section}_q_mim = {q_mim:.4f}")
        print(f"{section}_st_ns = {st_ns:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"biquad_fit: {error}")
