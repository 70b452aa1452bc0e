#!/usr/bin/env python3
# =============================================================================
# wire_loads.py : extracted net capacitance against the wire estimates
# =============================================================================
"""Sum the wiring capacitance of each net of an extracted biquad_hq netlist and
set it beside the estimated wire load of the same inner net in cells/cf.spice and
cells/bota.spice, averaged over the two zc_cfta instances.

Only the capacitors that the extraction adds (names Cw...) are counted, to ground
and to other nets alike, so the figure is the net's total wiring capacitance.
"""
import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
INSTANCES = {"xa_xcf_": "cf", "xb_xcf_": "cf", "xa_xota_": "bota", "xb_xota_": "bota"}
CAPACITOR = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+([-+\d.eE]+)\s*$", re.M)
ESTIMATE = re.compile(r"^X\w+\s+(\S+)\s+VSS\s+cparasitic\s+c=([\d.]+)f", re.M | re.I)
SI = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def extracted_nets(path):
    text = pathlib.Path(path).read_text()
    found = CAPACITOR.findall(text)
    if not found:
        sys.exit(f"wire_loads: no extracted wiring capacitors (Cw...) in {path}")
    total = collections.defaultdict(float)
    for first, second, value in found:
        for net in (first, second):
            total[net] += float(value)
    return total


def estimates(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"wire_loads: cell file missing: {path}")
    return {net.lower(): float(value) for net, value in ESTIMATE.findall(path.read_text())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted biquad_hq netlist (signoff extract)")
    args = parser.parse_args()

    total = extracted_nets(args.netlist)
    by_cell = collections.defaultdict(lambda: collections.defaultdict(list))
    for net, value in total.items():
        for prefix, cell in INSTANCES.items():
            if net.lower().startswith(prefix):
                by_cell[cell][net[len(prefix):].lower()].append(value)

    for cell in ("cf", "bota"):
        guess = estimates(cell)
        print(f"{cell:<5} {'net':<10} {'extracted fF':>13} {'estimate fF':>12}")
        for net in sorted(set(guess) | set(by_cell[cell])):
            values = by_cell[cell].get(net)
            mean = f"{1e15 * sum(values) / len(values):13.1f}" if values else f"{'none':>13}"
            estimate = f"{guess[net]:12.0f}" if net in guess else f"{'none':>12}"
            print(f"{'':<5} {net:<10} {mean} {estimate}")


if __name__ == "__main__":
    main()
