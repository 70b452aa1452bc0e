#!/usr/bin/env python3
# =============================================================================
# offset_breakdown.py : channel offset by block and device group
# =============================================================================
"""Offset contributions of cf and bota by device group, at one corner.

Each group runs the block decks cf_offset.sp and bota_offset.sp on a temporary
copy of the cell in which every other device has mm_ok=0, over fixed seeds.
The channel offset is then put together from the eight block errors of the two
sections and the input follower's F term, all passed at unity gain.
"""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import sim  # noqa: E402

# -----------------------------------------------------------------------------
# device groups
# -----------------------------------------------------------------------------
GROUPS = {
    "cf": {
        "pmos sources":   ["XMSRCF", "XMSRCZ", "XMSHIFTN", "XMCASF", "XMCASZ", "XMSHIFTNC"],
        "pmos resistors": ["XRSRCF", "XRSRCZ", "XRSHIFTN"],
        "nmos mirror":    ["XMMIRD", "XMMIRZ", "XMCASND", "XMCASNZ"],
        "nmos resistors": ["XRMIRD", "XRMIRZ", "XRCASC"],
        "error amp":      ["XMINF", "XMINREF", "XMLOADD", "XMLOADO", "XRLOADD", "XRLOADO",
                           "XMTAIL", "XRTAIL"],
        "rest":           None,
    },
    "bota": {
        "pmos copies":    ["XP1A", "XP1B", "XP2A", "XP2B", "XP1AC", "XP1BC", "XP2AC", "XP2BC"],
        "pmos resistors": ["XR1A", "XR1B", "XR2A", "XR2B"],
        "nmos mirrors":   ["XNA", "XNAO", "XNB", "XNBO", "XNAC", "XNAOC", "XNBC", "XNBOC"],
        "nmos resistors": ["XRNA", "XRNAO", "XRNB", "XRNBO"],
        "rest":           None,
    },
}
DECKS = {"cf": "benches/block/cf_offset.sp", "bota": "benches/block/bota_offset.sp"}
FIGURES = {"cf": ["iz_ua_60", "iz_ua_45", "iz_ua_30", "fterm_ua"], "bota": ["sum_ua"]}

# channel errors: (figure, copies in the channel, sign at the output)
# A section passes its OTA sums and minus its Z errors. The F term is the current
# out of F into the mixer, so the channel input sees it negated.
CHANNEL = [("iz_ua_60", 1, -1), ("iz_ua_45", 1, -1), ("iz_ua_30", 2, -1), ("sum_ua", 4, 1), ("fterm_ua", 1, -1)]


# -----------------------------------------------------------------------------
# cell copies
# -----------------------------------------------------------------------------
def device_names(text):
    names = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 3 and words[0][0] in "Xx" and re.search(r"\b(sg13_hv_[np]mos|rppd)\b", " ".join(words[3:6])):
            names.append(words[0].upper())
    return names


def cell_copy(cell, keep, folder):
    """The cell with mm_ok=0 on every device outside keep (None keeps all)."""
    source = sim.require_file(sim.ROOT / "cells" / f"{cell}.spice", "cell file")
    text = source.read_text()
    devices = device_names(text)
    if keep is not None:
        unknown = set(keep) - set(devices)
        if unknown:
            raise sim.SimulationError(f"{cell}: no device {', '.join(sorted(unknown))}")
    lines = []
    for line in text.splitlines():
        body, _, comment = line.partition(";")
        name = body.split()[0].upper() if body.split() else ""
        if name in devices and keep is not None and name not in keep:
            line = body.rstrip() + " mm_ok=0" + ("   ;" + comment if comment else "")
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def group_members(cell):
    devices = device_names((sim.ROOT / "cells" / f"{cell}.spice").read_text())
    named = {name for members in GROUPS[cell].values() if members for name in members}
    groups = {"all": None}
    for group, members in GROUPS[cell].items():
        groups[group] = members if members is not None else [d for d in devices if d not in named]
    return groups


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def run_block(cell, copy, corner, mismatch, seed, folder):
    deck = sim.require_file(sim.ROOT / DECKS[cell], "block deck")
    text = deck.read_text().replace(f"$ROOT/cells/{cell}.spice", str(copy))
    text = text.replace("$ROOT", str(sim.ROOT)).splitlines()
    body = sim.corner_header(corner, mismatch, seed) + text[1:]
    log = sim.run_deck(folder, "run", text[0], [line for line in body if line.strip().lower() != ".end"])
    values = dict(re.findall(r"^(\w+) = (\S+)", log, re.M))
    missing = [name for name in FIGURES[cell] if name not in values]
    if missing:
        raise sim.SimulationError(f"{cell} seed {seed}: no {', '.join(missing)} in {folder}/run.log")
    return {name: float(values[name]) for name in FIGURES[cell]}


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def idle_figure(folder, corner):
    """The offset row of a sign-off idle run at the corner (mean -+ 3 sigma)."""
    values = sim.require_file(pathlib.Path(folder) / "spec" / "values.csv", "sign-off idle values")
    with open(values, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["row"] == "offset" and row["where"].startswith(corner + ",")]
    if len(rows) != 2:
        raise sim.SimulationError(f"no offset row at {corner} in {values}")
    low, high = sorted(float(row["value"]) for row in rows)
    return f"{low:.2f} to {high:.2f} uA, 3 sigma {(high - low) / 2:.2f} uA ({rows[0]['where']})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", "-j", type=int, default=3)
    parser.add_argument("--out", default=None, help="run folder (default build/offset_breakdown/CORNER)")
    parser.add_argument("--idle", default=None, help="run folder of 'signoff sim ... idle --samples N' to quote")
    args = parser.parse_args()
    out = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "offset_breakdown" / args.corner
    if out.exists():
        shutil.rmtree(out)

    # one job per cell, group and seed, plus the nominal run of each cell
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for cell in GROUPS:
            copy = cell_copy(cell, None, out / "cells" / "all")
            jobs[(cell, "nominal", 0)] = pool.submit(run_block, cell, copy, args.corner, False, 1,
                                                    out / cell / "nominal")
            for group, members in group_members(cell).items():
                tag = group.replace(" ", "_")
                copy = cell_copy(cell, members, out / "cells" / f"{cell}.{tag}")
                for seed in range(1, args.samples + 1):
                    jobs[(cell, group, seed)] = pool.submit(run_block, cell, copy, args.corner, True, seed,
                                                            out / cell / tag / f"seed{seed}")
        results = {key: job.result() for key, job in jobs.items()}

    # sigma per group and block
    report = [f"corner {args.corner}, {args.samples} seeds (1 to {args.samples}), sigma in uA"]
    spread = {}
    for cell, figures in FIGURES.items():
        groups = list(group_members(cell))
        report.append("")
        report.append(f"{cell:<16}" + "".join(f"{name:>11}" for name in figures))
        nominal = results[(cell, "nominal", 0)]
        report.append(f"{'  nominal':<16}" + "".join(f"{nominal[name]:>11.3f}" for name in figures))
        for group in groups:
            row = {name: sigma([results[(cell, group, seed)][name] for seed in range(1, args.samples + 1)])
                   for name in figures}
            spread[(cell, group)] = row
            report.append(f"{'  ' + group:<16}" + "".join(f"{row[name]:>11.3f}" for name in figures))
        rss = {name: math.sqrt(sum(spread[(cell, g)][name] ** 2 for g in groups if g != "all")) for name in figures}
        report.append(f"{'  groups rss':<16}" + "".join(f"{rss[name]:>11.3f}" for name in figures))

    # channel prediction
    owner = {name: cell for cell, figures in FIGURES.items() for name in figures}
    report.append("")
    report.append("channel error         copies  sign   sigma   systematic")
    total = 0.0
    systematic = 0.0
    for name, copies, sign in CHANNEL:
        value = spread[(owner[name], "all")][name]
        total += copies * value ** 2
        nominal = results[(owner[name], "nominal", 0)][name]
        systematic += copies * sign * nominal
        report.append(f"  {name:<20}{copies:>6}{sign:>6}{value:>8.3f}{nominal:>13.3f}")
    total = math.sqrt(total)
    report.append(f"  {'channel':<20}{'':>12}{total:>8.3f}{systematic:>13.3f}")
    report.append(f"predicted 3 sigma {3 * total:.2f} uA, systematic {systematic:+.3f} uA")
    if args.idle:
        report.append(f"idle bench {idle_figure(args.idle, args.corner)}")
    text = "\n".join(report) + "\n"
    (out / "breakdown.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"offset_breakdown: {error}")
