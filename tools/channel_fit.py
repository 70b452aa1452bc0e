#!/usr/bin/env python3
# =============================================================================
# channel_fit.py : section capacitors fitted on the channel response
# =============================================================================
"""Fit C1 and C2 of both sections so that the whole channel's magnitude follows
the fourth-order Butterworth prototype from 0.1 to 4 times f-3dB, with f-3dB at
2 MHz at the default code at the first case.

Further cases (--case CORNER or CORNER:KEY=VALUE,..., with /CODE for the code
chosen there and @WEIGHT to scale the case) add their shape to the residual, so that the capacitors hold over the corners and the crossed passives
(slow:res=bcs,cap=bcs is ss MOS with best-case passives). Each case keeps its
own f-3dB, since the code is chosen at each corner.

A section fitted alone on its complex response is set by the loop delay's phase,
and its magnitude then runs with a higher f0 and a lower Q than intended, which
rounds the channel's corner. Only the magnitude is fitted here. The MIM unit
counts stay, and a tied section keeps one unit size for C1 and C2 (its layout
interleaves them in one array); the unit sides are printed for the cell files,
where they are entered by hand.
"""
import argparse
import concurrent.futures
import math
import pathlib
import shutil
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from biquad_fit import mim, mim_pattern, mim_side, mim_units  # noqa: E402

NODES = [("biquad_lq", "Z1"), ("biquad_lq", "Z2"), ("biquad_hq", "Z1"), ("biquad_hq", "Z2")]
# the passband is held to 0.5 dB, the shape at 2 and 4 times f-3dB to 1 dB
RATIOS = [0.1, 0.3, 0.4, 0.5, 0.7, 0.8, 0.9, 1.25, 1.5, 2.0, 3.0, 4.0]
WEIGHTS = [3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0, 1.0, 1.0, 2.0, 1.0, 2.0]
TARGET_HZ = 2e6
CORNER_WEIGHT = 400.0       # dB of residual per decade of f-3dB error, about 1 dB for 0.6 %


def copy_cells(source, folder, section_netlist=None):
    """The cell files, with an extracted netlist of biquad_hq in place of its schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in pathlib.Path(source).glob("*.spice"):
        shutil.copy(path, folder / path.name)
    if section_netlist:
        shutil.copy(sim.require_file(section_netlist, "extracted biquad_hq netlist"), folder / "biquad_hq.spice")


def write_sides(folder, sides):
    """Replace the MIM unit sides of each node in the copies."""
    for (section, node), side in zip(NODES, sides):
        path = folder / f"{section}.spice"
        text, count = mim_pattern(node).subn(lambda match: f"{match.group(1)}w={side:.2f}u l={side:.2f}u",
                                             path.read_text())
        if count == 0:
            raise measure.MeasureError(f"no MIM units on {node} in {path}")
        path.write_text(text)


def parse_case(text, code):
    """CORNER[:KEY=VALUE,...][/CODE][@WEIGHT] into (corner, {key: value}, weight, code)."""
    text, _, weight = text.partition("@")
    text, _, chosen = text.partition("/")
    try:
        weight = float(weight) if weight else 1.0
        code = channel.check_code(int(chosen)) if chosen else code
    except ValueError:
        raise ValueError(f"case {text!r}: code {chosen!r} or weight {weight!r} is not a number in range") from None
    corner, _, rest = text.partition(":")
    at = {}
    for item in filter(None, rest.split(",")):
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"case {text!r}: {item!r} is not KEY=VALUE")
        at[key] = float(value) if key in ("vdd", "temp") else value
    return corner, at, weight, code


class Channel:
    def __init__(self, cases, cells, folder, tied=(), section_netlist=None, jobs=1):
        self.cases, self.folder, self.jobs = cases, folder, jobs
        self.trial = folder / "cells"
        copy_cells(cells, self.trial, section_netlist)
        self.units = [mim_units(self.trial, section, node) for section, node in NODES]
        self.tied = set(tied)
        self.count = 0

    def unit_capacitances(self, parameters):
        """One unit capacitance per free node; a tied section's two nodes share one."""
        values, free = [], iter(parameters)
        for section, node in NODES:
            if section in self.tied and node == "Z2":
                values.append(values[-1])
            else:
                values.append(next(free))
        return values

    def start(self):
        units = [sum(map(mim, units)) / len(units) for units in self.units]
        return [unit for (section, node), unit in zip(NODES, units) if not (section in self.tied and node == "Z2")]

    def case_response(self, index):
        corner, at, _, code = self.cases[index]
        run = sim.Local(corner, self.folder / f"case{index}", cells=self.trial, at=at)
        figures = channel.responses(run, [code], name="fit")[code]
        table = measure.read_table(run.folder / f"fit_code{code}", 2)
        return figures, table

    def response(self, parameters):
        sides = [mim_side(unit) for unit in self.unit_capacitances(parameters)]
        write_sides(self.trial, sides)
        self.count += 1
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(self.case_response, range(len(self.cases))))
        return results, sides

    def residual(self, log_units):
        results, _ = self.response(np.exp(log_units))
        errors = []
        for (_, _, scale, _), (figures, table) in zip(self.cases, results):
            relative = table[:, 1] - figures["gain_db"]
            errors += [scale * weight * measure.shape_error_db(table[:, 0], relative, figures["f3db_hz"], ratio)
                       for ratio, weight in zip(RATIOS, WEIGHTS)]
        corner = CORNER_WEIGHT * math.log10(results[0][0]["f3db_hz"] / TARGET_HZ)
        return np.array(errors + [corner])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", default=None,
                        help="CORNER or CORNER:KEY=VALUE,... (repeat); the first sets f-3dB (default tt)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cases run side by side")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--cells", default=str(sim.ROOT / "cells"), help="folder of the cell files to start from")
    parser.add_argument("--out", default=None, help="run folder (default build/channel_fit/CORNER)")
    parser.add_argument("--section-netlist", default=None,
                        help="extracted biquad_hq netlist to use in place of its schematic")
    parser.add_argument("--tie", nargs="*", default=["biquad_hq"], choices=["biquad_lq", "biquad_hq"],
                        help="sections whose C1 and C2 share one unit size, so the unit counts fix the ratio")
    parser.add_argument("--evaluations", type=int, default=12,
                        help="most solver steps; each also takes one channel run per free unit size")
    args = parser.parse_args()

    cases = [parse_case(text, args.code) for text in (args.case or ["tt"])]
    folder = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "channel_fit" / cases[0][0]
    fit = Channel(cases, pathlib.Path(args.cells), folder, args.tie, args.section_netlist, args.jobs)
    start = np.log(fit.start())
    before = fit.residual(start)
    result = least_squares(fit.residual, start, diff_step=0.01, max_nfev=args.evaluations)
    after = fit.residual(result.x)
    results, sides = fit.response(np.exp(result.x))
    capacitances = [unit * len(units) for unit, units in zip(fit.unit_capacitances(np.exp(result.x)), fit.units)]

    print(f"runs = {fit.count}")
    for index, ((corner, at, scale, code), (figures, _)) in enumerate(zip(cases, results)):
        name = corner + "".join(f" {key}={value}" for key, value in sorted(at.items())) + f" code {code}"
        print(f"case {name}: f3db_mhz = {figures['f3db_hz'] / 1e6:.4f}, peak_db = {figures['peak_db']:.4f}, "
              f"flat_db = {figures['flat_db']:.3f}")
        span = slice(index * len(RATIOS), (index + 1) * len(RATIOS))
        for ratio, weight, error_before, error_after in zip(RATIOS, WEIGHTS, before[span], after[span]):
            print(f"  shape_{ratio:g}x_db = {error_after / weight / scale:.3f}  (from {error_before / weight / scale:.3f})")
    for (section, node), capacitance, side, units in zip(NODES, capacitances, sides, fit.units):
        print(f"{section}_{node.lower()}_pf = {capacitance * 1e12:.3f}")
        print(f"{section}_{node.lower()}_unit_um = {side:.2f}  ({len(units)} units)")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"channel_fit: {error}")
