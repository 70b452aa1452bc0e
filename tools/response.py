#!/usr/bin/env python3
# =============================================================================
# response.py : whole channel response at one corner, with plot
# =============================================================================
"""Simulate one bbf channel at a corner and code; print f-3dB and gain, plot it."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402


def plot(table, figures, corner, code, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(table[:, 0], table[:, 1] - figures["gain_db"], color="tab:blue", label="channel")
    axis.semilogx(table[:, 0], measure.prototype_db(table[:, 0] / figures["f3db_hz"]), color="0.2", lw=0.8,
                  ls=":", label="Butterworth prototype, same f-3dB")
    axis.legend(loc="lower left", fontsize=8)
    axis.axhline(-3, color="0.6", lw=0.8, ls="--")
    axis.axvline(figures["f3db_hz"], color="0.6", lw=0.8, ls="--")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Iout/Iin| rel. 100 kHz (dB)")
    axis.set_title(f"bbf schematic, corner {corner}, code {code}: "
                   f"f-3dB {figures['f3db_hz'] / 1e6:.3f} MHz")
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--plot", default=None)
    args = parser.parse_args()

    run = sim.Local(args.corner, sim.ROOT / "build" / "response" / args.corner)
    figures = channel.responses(run, [args.code])[args.code]
    print(f"corner = {args.corner}")
    print(f"code = {args.code}")
    print(f"f3db_mhz = {figures['f3db_hz'] / 1e6:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"peak_db = {figures['peak_db']:.4f}")
    print(f"atten8_db = {figures['atten_db']:.2f}")
    print(f"shape_2x_db = {figures['shape_2x_db']:.3f}")
    print(f"shape_4x_db = {figures['shape_4x_db']:.3f}")
    if args.plot:
        table = measure.read_table(run.folder / f"ac_code{args.code}", 2)
        plot(table, figures, args.corner, args.code, args.plot)
        print(f"plot written to {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"response: {error}")
