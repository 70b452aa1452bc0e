#!/usr/bin/env python3
# =============================================================================
# layout_rules.py : latch-up tie distance and wide-metal spacing figures
# =============================================================================
"""Measure LU.b and the wide-line spacing rules of IHP SG13G2 on a GDS.

Each figure is printed as a `name = number` line. Layer numbers are those of
the layer definitions in the kit's KLayout DRC deck, and rule values those of
its rule table (sections 5.16, 5.17, 5.25 and 7.2). Run it with the Python
that carries the klayout module ($PYTHON_EXE).
"""
import argparse
import math
import os
import pathlib
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers
# -----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------
# LU.b: N+ Activ in PWell lies within this distance of a pSD-PWell tie
LU_B_UM = 20.0

# (figure prefix, kit rule, layer, wider than um, run above um, space um)
WIDE_CLASSES = [
    ("m1_e",   "M1.e",   "Metal1",    0.30, 1.0,  0.22),
    ("m1_f",   "M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("m2_e",   "M2.e",   "Metal2",    0.39, 1.0,  0.24),
    ("m2_f",   "M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("m3_e",   "M3.e",   "Metal3",    0.39, 1.0,  0.24),
    ("m3_f",   "M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("m4_e",   "M4.e",   "Metal4",    0.39, 1.0,  0.24),
    ("m4_f",   "M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("m5_e",   "M5.e",   "Metal5",    0.39, 1.0,  0.24),
    ("m5_f",   "M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("tm2_br", "TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),   # recommended rule
]

# Neighbours are searched out to this many times the required space, so the
# figure shows how close the nearest one is even when it passes.
WINDOW_FACTOR = 5.0

CIRCLE_SIDES = 360


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------
def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"GDS not found: {path}")
    layout = db.Layout()

    # The reader prints its warnings on stdout, where they would break the
    # figure lines, so they are sent to stderr while it runs.
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read GDS {path}: {error}") from None
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    if layout.cells() == 0:
        raise LayoutError(f"GDS {path} holds no cell")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells()))
        raise LayoutError(f"top cell {top_name} not in {path} (top cells: {names})")
    return layout, top


def read_layers(layout, top):
    regions = {}
    absent = []
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            absent.append(name)
            regions[name] = db.Region()
            continue
        try:
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
        except RuntimeError as error:
            raise LayoutError(f"cannot read layer {name} ({number}/{datatype}): {error}") from None
        regions[name] = region

    # A layout drawn with another layer map would otherwise measure as empty.
    if len(absent) == len(LAYERS):
        raise LayoutError(f"top cell {top.name} holds none of the SG13G2 layers "
                          + ", ".join(f"{n} {l}/{d}" for n, (l, d) in LAYERS.items()))
    for name in absent:
        number, datatype = LAYERS[name]
        print(f"note: layer {name} ({number}/{datatype}) not in layout, taken as empty",
              file=sys.stderr)
    return regions


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def disk(centre, radius):
    # Vertices sit outside the circle so that its inscribed radius is exact.
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    return db.Polygon([
        db.Point(round(centre.x + outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)),
                 round(centre.y + outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)])


def grown(region, radius):
    """Region grown by a round pen (Minkowski sum with a disk)."""
    # Built from one band along each edge and one disk at each vertex, because
    # Region.minkowski_sum with a many-sided polygon took seconds per call.
    pieces = [polygon for polygon in region.each()]
    for polygon in region.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            nx, ny = -dy / length * radius, dx / length * radius
            pieces.append(db.Polygon([
                db.Point(round(edge.p1.x + nx), round(edge.p1.y + ny)),
                db.Point(round(edge.p2.x + nx), round(edge.p2.y + ny)),
                db.Point(round(edge.p2.x - nx), round(edge.p2.y - ny)),
                db.Point(round(edge.p1.x - nx), round(edge.p1.y - ny))]))
            pieces.append(disk(edge.p1, radius))
    return db.Region(pieces).merged()


def uncovered(area, ties, radius):
    return area - grown(ties, radius)


def tie_distance(regions, dbu):
    """Largest distance from N+ Activ in PWell to the nearest pSD-PWell tie."""
    # Terms as the deck derives them: N+ is Activ without pSD or nSD.block,
    # PWell is everything outside NWell and PWell.block. The deck's 1 nm
    # DigiSub outline only splits substrate nets, so it is left out here.
    # The distance is taken at the farthest point of every N+ area, as the
    # rule text reads. The kit deck flags an area only when its nearest point
    # is out of reach, so a long strip can pass there and fail here.
    activ = regions["Activ"]
    wells = regions["NWell"] + regions["PWell.block"]
    nplus = (activ - regions["pSD"] - regions["nSD.block"]) - wells
    ties = (activ & regions["pSD"]) - wells

    figures = {"lub_nplus_count": nplus.count(), "lub_tie_count": ties.count()}
    if nplus.is_empty():
        return figures
    if ties.is_empty():
        figures.update(lub_max_um=math.inf, lub_limit_um=LU_B_UM, lub_margin_um=-math.inf)
        return figures

    # bracket, then bisect to one database unit
    low, high = 0, max(1, round(1.0 / dbu))
    rest = uncovered(nplus, ties, high)
    worst = rest
    span = nplus.bbox() + ties.bbox()
    while not rest.is_empty():
        low, worst = high, rest
        high *= 2
        if high > 4 * (span.width() + span.height()):
            raise LayoutError("LU.b bracket did not close")
        rest = uncovered(nplus, ties, high)
    if low == 0:
        worst = nplus
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, worst = middle, rest

    centre = worst.bbox().center() if not worst.is_empty() else nplus.bbox().center()
    distance = high * dbu
    figures.update(lub_max_um=distance, lub_limit_um=LU_B_UM,
                   lub_margin_um=LU_B_UM - distance,
                   lub_worst_x_um=centre.x * dbu, lub_worst_y_um=centre.y * dbu)
    return figures


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------
def wide_spacing(prefix, metal, exclude, wider, run, space, dbu):
    """Smallest space beside the wide part of a metal over a run above the limit."""
    base = metal - exclude
    half = round(wider / 2 / dbu)
    # Shrinking by half the limit removes every part exactly at or below it,
    # growing back restores the rest (an opening), clipped to the drawn metal.
    wide = base.sized(-half).sized(half) & base

    figures = {f"{prefix}_wide_count": wide.count()}
    if wide.is_empty():
        return figures

    # Shielding is off because the wide part's edges lie on the metal's own
    # edges, and with it on they hid every space between two wide lines.
    window = round(WINDOW_FACTOR * space / dbu)
    pairs = metal.separation_check(
        wide, window, False, db.Metrics.Projection, None, round(run / dbu) + 1, None, False)
    figures[f"{prefix}_runs"] = pairs.count()
    figures[f"{prefix}_window_um"] = window * dbu
    if pairs.is_empty():
        return figures

    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    centre = nearest.bbox().center()
    measured = nearest.distance() * dbu
    figures.update({
        f"{prefix}_space_um":    measured,
        f"{prefix}_required_um": space,
        f"{prefix}_margin_um":   measured - space,
        f"{prefix}_at_x_um":     centre.x * dbu,
        f"{prefix}_at_y_um":     centre.y * dbu,
    })
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def measure(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    regions = read_layers(layout, top)

    figures = tie_distance(regions, dbu)
    for prefix, _rule, layer, wider, run, space in WIDE_CLASSES:
        # TM2.bR is not checked inside IND (inductor) regions
        exclude = regions["IND"] if layer == "TopMetal2" else db.Region()
        figures.update(wide_spacing(prefix, regions[layer], exclude, wider, run, space, dbu))
    return figures


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when a margin is negative")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {format_figure(value)}")

    failed = [name for name, value in figures.items()
              if name.endswith("_margin_um") and value < 0]
    if args.check and failed:
        print("layout_rules: negative margin: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
