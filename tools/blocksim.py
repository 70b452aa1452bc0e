#!/usr/bin/env python3
# =============================================================================
# blocksim.py : one ngspice block run at a named corner
# =============================================================================
"""Run a block deck outside sign-off at one corner of the locked limits.

The deck names its cells by .include lines of its own ($ROOT is the project);
this script puts the kit's corner libraries, temperature and supply in front.
"""
import argparse
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bbf import sim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=None, help="run folder (default build/blocksim/DECK.CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    sim.require_file(deck, "deck")
    out = pathlib.Path(args.out) if args.out else sim.ROOT / "build" / "blocksim" / f"{deck.stem}.{args.corner}"
    if out.exists():
        shutil.rmtree(out)

    text = deck.read_text().replace("$ROOT", str(sim.ROOT)).splitlines()
    body = sim.corner_header(args.corner, args.mismatch, args.seed) + [sim.standard_cells()] + text[1:]
    log = sim.run_deck(out, "run", text[0], [line for line in body if line.strip().lower() != ".end"])
    sys.stdout.write(log)


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"blocksim: {error}")
