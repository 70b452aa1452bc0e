#!/usr/bin/env python3
# =============================================================================
# model_shape.py : response shape over the corners from the model
# =============================================================================
"""Find from the channel model what sets the response shape at each corner.

The model is built at the four corners from its block runs (extracted Q = 1.31
section). Each channel is tuned to an f-3dB of 2 MHz by scaling every OTA's gm,
as the code does in steps. The shape against the prototype is printed for each
corner, then with the follower, the OTA dynamics or the capacitors of tt put
into each other corner, and last the best capacitors at tt. Writes
doc/model_shape.md.
"""
import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bbf import measure, model, modelrun, sim  # noqa: E402
from iq_match import command_line, jobs_option, run_parallel, section_cells  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
TARGET_HZ = 2e6
DOC = sim.ROOT / "doc" / "model_shape.md"

# the benches read f-3dB at 3 dB, a little below the prototype's corner
PROTOTYPE_CORNER = (10 ** 0.3 - 1) ** (-1 / 8)
SPAN = np.concatenate([np.geomspace(0.05, 1, 25), np.geomspace(1.1, 4, 12)])


# -----------------------------------------------------------------------------
# model channels
# -----------------------------------------------------------------------------
def scale_gm(channel, factor):
    def section(item):
        otas = {key: dataclasses.replace(getattr(item, key), gp=getattr(item, key).gp * factor,
                                         gn=getattr(item, key).gn * factor) for key in ("ota1", "ota2")}
        return dataclasses.replace(item, **otas)
    return dataclasses.replace(channel, lq=section(channel.lq), hq=section(channel.hq))


def tuned(channel):
    factor = optimize.brentq(lambda k: model.f3db(scale_gm(channel, k)) - TARGET_HZ, 0.3, 3.0, xtol=1e-6)
    return scale_gm(channel, factor)


def deviation(channel):
    """Response against the prototype over SPAN times f-3dB, after tuning to 2 MHz."""
    channel = tuned(channel)
    f3db = model.f3db(channel)
    magnitude = 20 * np.log10(abs(model.response(channel, SPAN * f3db))) - model.gain_db(channel)
    return magnitude - model.butterworth_db(SPAN * f3db, f3db * PROTOTYPE_CORNER)


def figures(channel):
    shape = deviation(channel)
    passband = SPAN <= 1
    return {"passband_db": float(shape[passband][np.argmax(abs(shape[passband]))]),
            "shape_2x_db": float(np.interp(2, SPAN, shape)), "shape_3x_db": float(np.interp(3, SPAN, shape)),
            "shape_4x_db": float(shape[-1]), "worst_db": float(np.max(abs(shape)))}


def swapped(base, donor, part):
    def section(mine, theirs):
        if part == "follower":
            return dataclasses.replace(mine, first=theirs.first, second=theirs.second)
        if part == "OTA":
            # the donor's dynamics at the base's own gm
            return dataclasses.replace(
                mine, ota1=dataclasses.replace(theirs.ota1, gp=mine.ota1.gp, gn=mine.ota1.gn),
                ota2=dataclasses.replace(theirs.ota2, gp=mine.ota2.gp, gn=mine.ota2.gn))
        return dataclasses.replace(mine, c1=theirs.c1, c2=theirs.c2, c_in=theirs.c_in, c_f2=theirs.c_f2)
    return dataclasses.replace(base, lq=section(base.lq, donor.lq), hq=section(base.hq, donor.hq))


def with_capacitors(channel, x):
    """C1 and C2 of both sections moved by exp(a +- c) and exp(b -+ c), their product kept."""
    a, b, c = x
    lq = dataclasses.replace(channel.lq, c1=channel.lq.c1 * math.exp(a + c), c2=channel.lq.c2 * math.exp(-a + c))
    hq = dataclasses.replace(channel.hq, c1=channel.hq.c1 * math.exp(b - c), c2=channel.hq.c2 * math.exp(-b - c))
    return dataclasses.replace(channel, lq=lq, hq=hq)


def best_capacitors(channel):
    fit = optimize.least_squares(lambda x: deviation(with_capacitors(channel, x)), np.zeros(3), diff_step=1e-3,
                                 max_nfev=200)
    if not fit.success:
        raise model.ModelError("the capacitor search did not converge")
    return fit.x


# -----------------------------------------------------------------------------
# record
# -----------------------------------------------------------------------------
def row(label, values):
    return (f"| {label} | {values['passband_db']:+.2f} | {values['shape_2x_db']:+.2f} | {values['shape_3x_db']:+.2f} | "
            f"{values['shape_4x_db']:+.2f} | {values['worst_db']:.2f} |")


HEAD = ["| Case | Passband, largest (dB) | 2 x f-3dB (dB) | 3 x f-3dB (dB) | 4 x f-3dB (dB) | Largest over 0.05 to 4 x (dB) |",
        "| --- | --- | --- | --- | --- | --- |"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--section-netlist", required=True, help="extracted biquad_hq netlist")
    parser.add_argument("--jobs", type=jobs_option, default=1)
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "model_shape"))
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    cells = section_cells(args.section_netlist, out / "cells")

    def build(corner):
        run = sim.Local(corner, out / corner, cells=cells)
        return modelrun.build_channel(run, modelrun.DEFAULT_CODE)[0]

    channels = dict(zip(CORNERS, run_parallel(build, CORNERS, args.jobs)))
    lines = [f"Generated by `{command_line()}`. Do not edit.", "", "# bbf response shape from the model", "",
             "## 1. Shape at each corner", "",
             "Each model channel was tuned to an f-3dB of 2 MHz by scaling every OTA's gm, as the code does in",
             "steps. The table gives the response against the fourth-order Butterworth prototype.", "", *HEAD]
    for corner, channel in channels.items():
        lines.append(row(corner, figures(channel)))
        print(corner, figures(channel))

    lines += ["", "## 2. Parts of tt in the other corners", "",
              "Each row puts one part fitted at tt into the model of another corner: the followers, the OTAs'",
              "dynamics at the corner's own gm, or the capacitors with their wiring.", "", *HEAD]
    for corner in CORNERS[1:]:
        for part in ("follower", "OTA", "capacitors"):
            values = figures(swapped(channels[corner], channels["tt"], part))
            lines.append(row(f"{corner} with the {part} of tt", values))
            print(corner, part, values)

    x = best_capacitors(channels["tt"])
    lines += ["", "## 3. Best capacitors at tt", "",
              "A least-squares search over C1 and C2 of both sections at tt, with their product kept and",
              "f-3dB tuned to 2 MHz, gave the factors below, and with them the shapes of each corner.", "",
              "| Factor | C1, Q = 0.54 | C2, Q = 0.54 | C1, Q = 1.31 | C2, Q = 1.31 |", "| --- | --- | --- | --- | --- |",
              "| | " + " | ".join(f"{value:.4f}" for value in (math.exp(x[0] + x[2]), math.exp(-x[0] + x[2]),
                                                          math.exp(x[1] - x[2]), math.exp(-x[1] - x[2]))) + " |",
              "", *HEAD]
    for corner, channel in channels.items():
        values = figures(with_capacitors(channel, x))
        lines.append(row(f"{corner}, best tt capacitors", values))
        print(corner, "best", values)
    DOC.write_text("\n".join(lines) + "\n")
    print(f"written {DOC}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, model.ModelError, ValueError) as error:
        sys.exit(f"model_shape: {error}")
