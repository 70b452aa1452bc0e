#!/usr/bin/env python3
# =============================================================================
# spread_breakdown.py : channel f-3dB spread by device group
# =============================================================================
"""Mismatch spread of the channel's f-3dB by device group, at one corner and code.

Each group runs the whole channel on temporary copies of the cells in which every
device outside the group carries mm_ok=0, over fixed seeds 1 to N. In the kit's
mismatch sections mm_ok=0 sets the sigma of every per-instance draw to zero, for
the MOS (agauss on w, l, delvto and factuo), for rppd (the gauss draws nsmm_rsh,
nsmm_w and nsmm_l of the r3_cmc element) and for cap_cmim (the agauss draw
cap_carea_mm in the subcircuit). A device whose kit subcircuit has no mm_ok
parameter cannot be switched off, so a group holding one is reported as not
isolated and is left out of the sum.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import channel, measure, sim  # noqa: E402

CELLS = ["cf", "bota", "bias_dac", "zc_cfta", "biquad_lq", "biquad_hq", "bbf"]
MODELS = ["sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"]
KIT_FILES = ["sg13g2_moshv_mod_mismatch.lib", "resistors_mod_mismatch.lib", "capacitors_mod_mismatch.lib"]
MAX_JOBS = 2

# A fine sweep around the corner, because a 50 point per decade grid puts an
# interpolation error of up to 0.1 % on f-3dB, which moves with the crossing.
SWEEP = "ac dec 400 50k 10meg"
REFERENCE_HZ = 100e3

# -----------------------------------------------------------------------------
# device groups
# -----------------------------------------------------------------------------
# (name, cell, members); None takes every device of the cell left over
GROUPS = [
    ("bota tail copies",       "bota",      ["XMT", "XMTA", "XMTB"]),
    ("bota pair and degeneration", "bota",     ["XM1", "XM2", "XM3", "XM4"]),
    ("bota pmos copies",       "bota",      ["XP1", "XP1C", "XP1A", "XP1AC", "XP1B", "XP1BC",
                                             "XP2", "XP2C", "XP2A", "XP2AC", "XP2B", "XP2BC"]),
    ("bota pmos resistors",    "bota",      ["XR1", "XR1A", "XR1B", "XR2", "XR2A", "XR2B"]),
    ("bota nmos mirrors",      "bota",      ["XNA", "XNAC", "XNAO", "XNAOC", "XNB", "XNBC", "XNBO", "XNBOC"]),
    ("bota nmos resistors",    "bota",      ["XRNA", "XRNAO", "XRNB", "XRNBO"]),
    ("bota rest",              "bota",      None),
    ("cf nmos mirror",         "cf",        ["XMMIRD", "XMMIRZ", "XMMIRZC", "XMCASND", "XMCASNZ", "XMCASNZC"]),
    ("cf nmos resistors",      "cf",        ["XRMIRD", "XRMIRZ", "XRMIRZC", "XRCASC"]),
    ("cf pmos sources",        "cf",        ["XMDIODE", "XMDIODEC", "XMSRCF", "XMCASF", "XMSRCZ", "XMCASZ",
                                             "XMSRCZC", "XMCASZC", "XMSHIFTN", "XMSHIFTNC"]),
    ("cf pmos resistors",      "cf",        ["XRDIODE", "XRSHIFT", "XRSRCF", "XRSRCZ", "XRSRCZC", "XRSHIFTN"]),
    ("cf rest",                "cf",        None),
    ("dac it outputs",         "bias_dac",  ["XMP1", "XMQ1", "XMP2", "XMQ2", "XMP3", "XMQ3", "XMP4", "XMQ4"]),
    ("dac rest",               "bias_dac",  None),
    ("integrating caps lq",    "biquad_lq", None),
    ("integrating caps hq",    "biquad_hq", None),
    ("vref filters",           "biquad_lq", ["XRV", "XCV1", "XCV2"]),
    ("vref filters",           "biquad_hq", ["XRV", "XCV1", "XCV2"]),
]


class BreakdownError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# netlist parsing
# -----------------------------------------------------------------------------
def device_model(line):
    """Model of a device instance line (X name, nodes, model, parameters), or None."""
    words = line.split(";")[0].split()
    if len(words) < 3 or words[0][0] not in "Xx" or "=" in words[0]:
        return None
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if not positional:
        return None
    model = positional[-1].lower()
    return model if model in MODELS else None


def device_names(text):
    return [line.split()[0].upper() for line in text.splitlines() if device_model(line)]


def group_table(texts, groups=GROUPS):
    """Group name to {cell: members}, rest groups resolved against the cell texts."""
    named = {}
    for _, cell, members in groups:
        if cell not in texts:
            raise BreakdownError(f"group cell {cell} has no file")
        named.setdefault(cell, set()).update(members or [])
    table = {}
    for name, cell, members in groups:
        devices = device_names(texts[cell])
        if members is None:
            members = [device for device in devices if device not in named[cell]]
        unknown = sorted(set(members) - set(devices))
        if unknown:
            raise BreakdownError(f"{cell}: group {name!r} names no device {', '.join(unknown)}")
        table.setdefault(name, {}).setdefault(cell, []).extend(members)
    seen = {}
    for name, cells in table.items():
        for cell, members in cells.items():
            for device in members:
                if (cell, device) in seen:
                    raise BreakdownError(f"{cell}: {device} is in both {seen[(cell, device)]!r} and {name!r}")
                seen[(cell, device)] = name

    # a device in no group would drop out of the sum unseen
    for cell, text in texts.items():
        left = [device for device in device_names(text) if (cell, device) not in seen]
        if left:
            raise BreakdownError(f"{cell}: {', '.join(left)} in no group")
    return table


def switched_text(text, keep):
    """The cell text with mm_ok=0 on every device outside keep (None keeps all)."""
    lines = []
    for line in text.splitlines():
        if device_model(line) and keep is not None and line.split()[0].upper() not in keep:
            body, mark, comment = line.partition(";")
            body = re.sub(r"\s+mm_ok\s*=\s*\S+", "", body, flags=re.I).rstrip()
            line = body + " mm_ok=0" + ("   ;" + comment if mark else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# kit check
# -----------------------------------------------------------------------------
def subckt_parameters(text, name):
    """Parameter names of .subckt NAME and its .param lines, from a kit library text."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        return None
    return {word.lower() for word in re.findall(r"(\w+)\s*=", match.group(1))}


def switchable_models(models_folder):
    """Models whose kit mismatch subcircuit takes mm_ok."""
    texts = []
    for name in KIT_FILES:
        texts.append(sim.require_file(pathlib.Path(models_folder) / name, "kit mismatch library").read_text())
    found = set()
    for model in MODELS:
        for text in texts:
            parameters = subckt_parameters(text, model)
            if parameters is not None and "mm_ok" in parameters:
                found.add(model)
    return found


def isolated(texts, cells, switchable):
    """True when every device the group must switch off takes mm_ok."""
    for cell, text in texts.items():
        keep = set(cells.get(cell, []))
        for line in text.splitlines():
            model = device_model(line)
            if model and line.split()[0].upper() not in keep and model not in switchable:
                return False
    return True


# -----------------------------------------------------------------------------
# statistics
# -----------------------------------------------------------------------------
def spread_pct(values):
    """Sample sigma over mean in %."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise BreakdownError("spread needs at least two samples")
    if not all(math.isfinite(value) for value in values):
        raise BreakdownError("spread of non-finite values")
    mean = sum(values) / len(values)
    if mean == 0:
        raise BreakdownError("spread of values with zero mean")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return 100 * sigma / abs(mean)


def shares(spreads, total):
    """Each group's part of the total variance, in %."""
    if total <= 0:
        raise BreakdownError("total spread must be positive")
    return {name: 100 * (value / total) ** 2 for name, value in spreads.items()}


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def read_cells(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BreakdownError(f"cell folder missing: {folder}")
    return {cell: sim.require_file(folder / f"{cell}.spice", "cell file").read_text() for cell in CELLS}


def write_copy(texts, cells, folder):
    """Cell copies for one group (cells None keeps every device mismatched)."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        keep = None if cells is None else set(cells.get(cell, []))
        (folder / f"{cell}.spice").write_text(switched_text(text, keep))
    return folder


def f3db(cells, corner, code, mismatch, seed, folder):
    run = sim.Local(corner, folder, mismatch=mismatch, seed=seed, cells=cells)
    body = channel.fixture(run, code, "IMIX vrefs iin dc 0 ac 1", ".param rmix = 5k") + [
        ".control",
        SWEEP,
        "let mag = db(i(vload))",
        "wrdata f3db mag",
        ".endc",
    ]
    sim.run_deck(folder, "ac", "bbf f-3dB under mismatch", body)
    table = measure.read_table(pathlib.Path(folder) / "f3db", 2)
    relative = table[:, 1] - measure.level_at(table[:, 0], table[:, 1], REFERENCE_HZ)
    return measure.falling_crossing(table[:, 0], relative, -3.0)


def breakdown(cells_folder, corner, code, samples, jobs, out, only=None):
    texts = read_cells(cells_folder)
    table = group_table(texts)
    if only is not None:
        unknown = sorted(set(only) - set(table) - {"all"})
        if unknown:
            raise BreakdownError(f"no group {', '.join(unknown)}")
        table = {name: cells for name, cells in table.items() if name in only}
    switchable = switchable_models(sim.kit_models() / "models")
    runs = {"all": None}
    blocked = []
    for name, cells in table.items():
        if isolated(texts, cells, switchable):
            runs[name] = cells
        else:
            blocked.append(name)

    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        nominal = write_copy(texts, None, out / "cells" / "all")
        futures[("nominal", 0)] = pool.submit(f3db, nominal, corner, code, False, 1, out / "nominal")
        for name, cells in runs.items():
            tag = re.sub(r"\W+", "_", name)
            copy = write_copy(texts, cells, out / "cells" / tag)
            for seed in range(1, samples + 1):
                futures[(name, seed)] = pool.submit(f3db, copy, corner, code, True, seed,
                                                    out / tag / f"seed{seed}")
        try:
            results = {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    spreads = {name: spread_pct([results[(name, seed)] for seed in range(1, samples + 1)]) for name in runs}
    means = {name: sum(results[(name, seed)] for seed in range(1, samples + 1)) / samples for name in runs}
    return results[("nominal", 0)], spreads, means, blocked


def report(args, nominal, spreads, means, blocked, seconds):
    total = spreads["all"]
    groups = {name: value for name, value in spreads.items() if name != "all"}
    part = shares(groups, total) if groups else {}
    lines = [f"corner {args.corner}, code {args.code}, {args.samples} seeds (1 to {args.samples}), "
             f"cells {args.cells}",
             f"nominal f-3dB {nominal / 1e6:.4f} MHz, mean of all {means['all'] / 1e6:.4f} MHz",
             "",
             f"{'group':<26}{'sigma/mean %':>14}{'share %':>10}",
             f"{'all':<26}{total:>14.3f}{100:>10.1f}"]
    for name, value in groups.items():
        lines.append(f"{name:<26}{value:>14.3f}{part[name]:>10.1f}")
    for name in blocked:
        lines.append(f"{name:<26}{'not isolated':>14}")
    if groups:
        rss = root_sum_square(groups.values())
        lines.append(f"{'groups rss':<26}{rss:>14.3f}{100 * (rss / total) ** 2:>10.1f}")
    lines.append("")
    lines.append(f"{len(spreads) * args.samples + 1} runs in {seconds:.0f} s with {args.jobs} jobs")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=None, help="cell folder (default cells/ of the project)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=channel.DEFAULT_CODE)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", "-j", type=int, default=MAX_JOBS)
    parser.add_argument("--groups", default=None, help="comma-separated group names to run (default every group)")
    parser.add_argument("--out", default=None, help="run folder under build/ (default build/spread_breakdown/CORNER)")
    args = parser.parse_args(argv)

    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"-j must lie between 1 and {MAX_JOBS}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    channel.check_code(args.code)
    cells = pathlib.Path(args.cells).resolve() if args.cells else sim.ROOT / "cells"
    out = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "spread_breakdown" / args.corner
    out = out.resolve()
    if not out.is_relative_to(sim.ROOT / "build"):
        parser.error(f"--out must lie under {sim.ROOT / 'build'}")
    if out.exists():
        shutil.rmtree(out)

    start = time.monotonic()
    only = [name.strip() for name in args.groups.split(",")] if args.groups else None
    nominal, spreads, means, blocked = breakdown(cells, args.corner, args.code, args.samples, args.jobs, out, only)
    args.cells = os.path.relpath(cells, sim.ROOT)
    text = report(args, nominal, spreads, means, blocked, time.monotonic() - start)
    (out / "breakdown.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, BreakdownError) as error:
        sys.exit(f"spread_breakdown: {error}")
