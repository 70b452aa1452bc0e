#!/usr/bin/env python3
# =============================================================================
# leads.py : triode lead of each integrator against its delay
# =============================================================================
"""Lead resistance Rz of the triode device under each integrating capacitor, its
time constant Rz*C (C at the corner's MIM), the integrator's excess delay at the same code and what is
left of it, and the local loop gain alpha*gm*Rz that the lead adds at high
frequency (follower current gain times OTA gm times Rz).
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bbf import blocks, channel, measure, model, sim  # noqa: E402
from biquad_fit import mim_units  # noqa: E402
from delays import delays  # noqa: E402

LEADS = {"lq1": ("biquad_lq", "xlq", "Z1", "xl1"), "lq2": ("biquad_lq", "xlq", "Z2", "xl2"),
         "hq1": ("biquad_hq", "xhq", "Z1", "xl1"), "hq2": ("biquad_hq", "xhq", "Z2", "xl2")}
HEADER = ("| place | Rz (ohm) | C (pF) | Rz*C (ns) | delay (ns) | delay - Rz*C (ns) | alpha | gm (uS) "
          "| alpha*gm*Rz |")


def parse_at(text):
    at = {}
    for item in filter(None, (text or "").split(",")):
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"--at: {item!r} is not KEY=VALUE")
        at[key] = float(value) if key in ("vdd", "temp") else value
    return at


def resistances(run, code):
    """Rz of every lead from the channel's operating point at zero input."""
    lines = [".control", "op"]
    for place, (_, instance, _, device) in LEADS.items():
        lines += [f"let g_{place} = @n.xdut.{instance}.{device}.nsg13_hv_nmos[gds]",
                  f'echo "gds_{place} = $&g_{place}"']
    lines.append(".endc")
    body = channel.fixture(run, code, "IMIX vrefs iin dc 0", ".param rmix = 5k") + lines
    log = sim.run_deck(run.folder, f"leads_code{code}", "bbf lead resistance", body)
    figures = measure.parse_figures(log)
    missing = [place for place in LEADS if not figures.get(f"gds_{place}")]
    if missing:
        raise measure.MeasureError(f"no lead conductance for {', '.join(missing)} in {run.folder}")
    return {place: 1 / figures[f"gds_{place}"] for place in LEADS}


def leads(run, cells, code):
    rz = resistances(run, code)
    followers = blocks.follower_ac(run, code)
    otas = blocks.ota_ac(run, code)
    delay = {row["place"]: row["integrator_ns"] for row in delays(run, code)}
    units = {}
    rows = []
    for place, (section, _, node, _) in LEADS.items():
        sides = mim_units(cells, section, node)
        for side in set(sides) - set(units):
            units[side] = blocks.mim_capacitance(run, side)
        capacitance = sum(units[side] for side in sides)
        alpha = abs(followers[place]["a"][0])
        gm = abs(otas[place]["gp"][0])
        lead_ns = rz[place] * capacitance * 1e9
        rows.append((place, rz[place], capacitance * 1e12, lead_ns, delay[place], delay[place] - lead_ns,
                     alpha, gm * 1e6, alpha * gm * rz[place]))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--at", default=None, help="KEY=VALUE,... moved from the corner (res, cap, vdd, temp)")
    parser.add_argument("--cells", default=None, help="folder of cell files (default cells/)")
    parser.add_argument("--out", default=None, help="run folder (default build/leads/CORNER)")
    args = parser.parse_args()

    at = parse_at(args.at)
    cells = pathlib.Path(args.cells) if args.cells else sim.ROOT / "cells"
    for section in ("biquad_lq", "biquad_hq"):
        text = sim.require_file(cells / f"{section}.spice", "cell file").read_text()
        if not all(f"\nXL{k} " in text for k in (1, 2)):
            raise ValueError(f"{cells / section}.spice has no triode leads XL1 and XL2; "
                             "they are in doc/records/shape_5_triode_lead.patch")
    out = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "leads" / args.corner
    run = sim.Local(args.corner, out, cells=cells, at=at)
    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, code {args.code}")
    print(HEADER)
    print("| --- " * 9 + "|")
    for row in leads(run, cells, channel.check_code(args.code)):
        print("| {} | {:.1f} | {:.2f} | {:.2f} | {:.2f} | {:.2f} | {:.3f} | {:.1f} | {:.3f} |".format(*row))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, model.ModelError, measure.MeasureError, ValueError) as error:
        sys.exit(f"leads: {error}")
