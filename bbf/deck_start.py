# =============================================================================
# deck_start.py : operating-point start of the channel's decks
# =============================================================================
"""Write a deck's .nodeset start from its own operating points.

Reads a bench's decks as sign-off wrote them (extracted section included) from
the folder of
    signoff sim signoff/bbf.toml BENCH --corner CORNERS --samples 0 --out FOLDER
and runs each without a start to its operating point. The ac bench (also read
by the idle deck) takes the channel's levels at cold, tt and fast, one block
for each supply. The tune_loop bench takes every net of the channel and the
tuner in each of its five states (state_blocks).
"""
import argparse
import concurrent.futures
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import sim  # noqa: E402

# The decks tell the corners apart by their supply alone, so slow (3.0 V)
# starts from cold, which converges there in a few iterations as well.
CORNERS = {"cold": 3.0, "tt": 3.3, "fast": 3.6}

# Only the nets of the channel (and of the tuner in tune_loop) carry a start. KLU cannot hold a nodeset on a net with no diagonal entry, and ngspice
# then aborts the operating point: the bench's source nodes, and a net between
# rppd resistors alone (the comparator stages' H).
CHANNEL_NET = re.compile(r"^v\((xdut\.[^#()\s]+)\)$")
TUNER_NET = re.compile(r"^v\(((?:xdut|xcore|xfoll|xfold|xinj|xpor)\.[^#()\s]+"
                       r"|iin|iouti|ioutq|outi|outq|vref|ibias|tbias|vla|vlb|vda|vdb|ready|porn|dec)\)$")
NO_DIAGONAL = re.compile(r"\.h$")

BENCHES = {
    "ac": {"start": "benches/deck_start.inc", "corners": CORNERS, "nets": CHANNEL_NET,
           "what": "operating-point start of the ac and idle decks"},
    "tune_loop": {"start": "benches/tune_loop_start.inc", "corners": {"cold": 3.0, "tt": 3.3, "fast": 3.6},
                  "nets": TUNER_NET,
                  "rail_states": [1, 2, 3], "trial_states": [4, 5], "first_state": 4,
                  "what": "operating-point start of the tune_loop deck"},
}
OLD_START = re.compile(r"^\s*\.(nodeset|if|elseif|else|endif)\b", re.I)


class StartError(RuntimeError):
    pass


def circuit(deck):
    """The deck's lines between its title and its control block, less any start."""
    lines = sim.require_file(deck, "sign-off deck").read_text().splitlines()
    folder = deck.parent
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            break
        if OLD_START.match(line):
            continue
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and not pathlib.Path(words[1]).is_absolute():
            line = f".include {sim.require_file(folder / words[1], 'deck include')}"
        body.append(line)
    supply = [float(value) for value in re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", "\n".join(body), re.M | re.I)]
    if not supply:
        raise StartError(f"no .param vdd in {deck}")
    return lines[0], body, supply[-1]


def read_raw(path):
    """Values of an ascii raw file of one operating point, by vector name."""
    lines = sim.require_file(path, "operating-point raw file").read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise StartError(f"{path} is no ascii raw file of one point") from None
    if len(values) != count:
        raise StartError(f"{path} holds {len(values)} of {count} values")
    return dict(zip(names, values))


def levels(deck, folder, pattern=CHANNEL_NET, seed=None, state=None):
    """Levels of the nets that pattern names, from the deck's operating point. seed
    maps a supply to .nodeset lines that start it, and state replaces the deck's
    .param state."""
    title, body, vdd = circuit(deck)
    if state is not None:
        body = with_state(body, state)
    control = [".control", "set filetype=ascii", "op", "write op.raw", ".endc"]
    log = sim.run_deck(folder, "op", title, body + (seed(vdd) if seed else []) + control)
    if "Transient op started" in log:
        raise StartError(f"no operating point in {folder}: ngspice fell back to a transient one")
    nets = {}
    for name, value in read_raw(folder / "op.raw").items():
        match = pattern.match(name)
        if match and not NO_DIAGONAL.search(match[1]):
            nets[match[1]] = value
    if not nets:
        raise StartError(f"no channel nets in {folder / 'op.raw'}")
    return vdd, nets


def with_state(body, state):
    """The deck's lines with its one .param state set to state."""
    result, found = [], 0
    for line in body:
        if re.match(r"^\.param\s+state\s*=", line, re.I):
            line, found = f".param state = {state}", found + 1
        result.append(line)
    if found != 1:
        raise StartError(f"expected one .param state in the deck, found {found}")
    return result


def exact_lines(nets):
    return [f".nodeset v({net})={value:.6f}" for net, value in sorted(nets.items())]


def start_line(net, readings):
    """.nodeset of one net on the rail (0, VDD/2 or VDD) that its level follows best
    over the (vdd, level) readings."""
    best = None
    for share in (0, 0.5, 1):
        offsets = [value - share * vdd for vdd, value in readings]
        spread = max(offsets) - min(offsets)
        if best is None or spread < best[0] - 1e-6:
            best = (spread, share, sum(offsets) / len(offsets))
    _, share, offset = best
    rail = {0: "", 0.5: "vdd/2", 1: "vdd"}[share]
    value = f"{offset:.3f}" if not rail else f"{{{rail}{offset:+.3f}}}"
    return f".nodeset v({net})={value}"


def banner(name, what):
    return ["* " + "=" * 77, f"* {name} : {what}", "* " + "=" * 77]


def supply_blocks(runs, bench, folder):
    """One .if block of levels for each corner's supply."""
    lines = banner(pathlib.Path(bench["start"]).name, bench["what"])
    lines.append(f"* Generated by bbf/deck_start.py from the ac decks at {', '.join(bench['corners'])}, code 12.")
    keyword = ".if"
    for corner, expected in bench["corners"].items():
        vdd, nets = levels(runs / "spec" / "ac" / corner / "run.sp", folder / corner)
        if abs(vdd - expected) > 1e-9:
            raise StartError(f"the {corner} deck runs at {vdd} V, not {expected} V")
        lines.append(f"{keyword} (vdd == {expected})")
        lines += [f".nodeset v({net})={value:.5f}" for net, value in sorted(nets.items())]
        keyword = ".elseif"
    lines.append(".endif")
    return lines, len(nets)


def channel_start(path, vdd):
    """The channel's .nodeset lines of one supply's block in the ac decks' start."""
    block, found = None, []
    for line in sim.require_file(path, "channel start").read_text().splitlines():
        supply = re.match(r"^\.(?:if|elseif)\s*\(vdd\s*==\s*([0-9.]+)\)", line)
        if supply:
            block = float(supply[1])
        elif line.startswith(".endif"):
            block = None
        elif block is not None and abs(block - vdd) < 1e-9 and line.startswith(".nodeset v(xdut."):
            found.append(line)
    if not found:
        raise StartError(f"{path} holds no channel levels at {vdd} V")
    return found


def state_blocks(runs, bench, name, folder):
    """One .if block for each state of the deck. A reference state (code 31 at
    every corner) takes each net on the rail that it follows between cold and
    fast. A trial state runs at each corner's own code, so it takes the exact
    levels of cold, tt and fast, one block for each supply; slow starts from
    cold's. The first state at cold starts from the channel's own levels, the
    other states there from its solution, and each state elsewhere from its
    solution at cold."""
    supplies = bench["corners"]
    first, rail, trial = bench["first_state"], bench["rail_states"], bench["trial_states"]
    deck = {corner: runs / "spec" / name / corner / "run.sp" for corner in supplies}

    def solve(corner, state, seed):
        vdd, nets = levels(deck[corner], folder / corner / f"state{state}", bench["nets"], seed=seed, state=state)
        if abs(vdd - supplies[corner]) > 1e-9:
            raise StartError(f"the {corner} deck runs at {vdd} V, not {supplies[corner]} V")
        return vdd, nets

    start = sim.ROOT / BENCHES["ac"]["start"]
    solved = {("cold", first): solve("cold", first, lambda supply: channel_start(start, supply))}
    base = exact_lines(solved[("cold", first)][1])
    others = [state for state in rail + trial if state != first]
    later = [("fast", state) for state in rail + trial] + [("tt", state) for state in trial]
    # one ngspice run for each case, side by side
    with concurrent.futures.ThreadPoolExecutor(len(later)) as pool:
        for state, result in zip(others, pool.map(lambda state: solve("cold", state, lambda _: base), others)):
            solved[("cold", state)] = result
        seeds = {state: exact_lines(solved[("cold", state)][1]) for state in rail + trial}
        for case, result in zip(later, pool.map(lambda case: solve(case[0], case[1], lambda _: seeds[case[1]]), later)):
            solved[case] = result

    lines = banner(pathlib.Path(bench["start"]).name, bench["what"])
    lines.append("* Generated by bbf/deck_start.py from operating points at cold, tt and fast.")
    keyword, count = ".if", 0
    for state in rail:
        readings = [solved[("cold", state)], solved[("fast", state)]]
        common = sorted(set.intersection(*(set(nets) for _, nets in readings)))
        lines.append(f"{keyword} (state == {state})")
        lines += [start_line(net, [(vdd, nets[net]) for vdd, nets in readings]) for net in common]
        keyword, count = ".elseif", max(count, len(common))
    for state in trial:
        lines.append(f"{keyword} (state == {state})")
        inner = ".if"
        for corner, vdd in supplies.items():
            lines.append(f"{inner} (vdd == {vdd})")
            lines += [f".nodeset v({net})={value:.5f}" for net, value in sorted(solved[(corner, state)][1].items())]
            inner = ".elseif"
        lines.append(".endif")
        keyword = ".elseif"
    lines.append(".endif")
    return lines, count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of signoff sim for the bench at its corners")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="ac")
    parser.add_argument("--folder", default="build/deck_start")
    args = parser.parse_args()

    bench = BENCHES[args.bench]
    runs, folder = pathlib.Path(args.runs), sim.ROOT / args.folder
    if args.bench == "ac":
        lines, count = supply_blocks(runs, bench, folder)
    else:
        lines, count = state_blocks(runs, bench, args.bench, folder)
    (sim.ROOT / bench["start"]).write_text("\n".join(lines) + "\n")
    print(f"{bench['start']}: {len(bench['corners'])} corners, {count} nets")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, StartError) as error:
        sys.exit(f"deck_start: {error}")
