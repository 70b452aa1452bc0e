# =============================================================================
# layout_png.py : picture of a GDS layout for the documents
# =============================================================================
"""Draw a GDS file into a PNG with KLayout's LayoutView, without a window.

Run with KLayout's Python, for example
$PYTHON_EXE tools/layout_png.py build/layout/biquad_hq.gds doc/biquad_hq_layout.png
"""
import argparse
import pathlib
import struct
import sys
import zlib

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing; run with $PYTHON_EXE")

# -----------------------------------------------------------------------------
# layers drawn, bottom first
# -----------------------------------------------------------------------------
# GDS layer, datatype, fill colour, frame colour, name
LAYERS = [
    (31, 0, 0xD8D8A0, 0x909060, "NWell"),
    (1, 0, 0x40A040, 0x207020, "Activ"),
    (5, 0, 0xD04040, 0xA02020, "GatPoly"),
    (128, 0, 0x9040C0, 0x602090, "PolyRes"),
    (8, 0, 0x4060D0, 0x2040A0, "Metal1"),
    (10, 0, 0xC0C040, 0x909020, "Metal2"),
    (30, 0, 0x40C0C0, 0x209090, "Metal3"),
    (50, 0, 0xC060C0, 0x903090, "Metal4"),
    (67, 0, 0xA0A0A0, 0x707070, "Metal5"),
    (36, 0, 0xE08030, 0xB05010, "MIM"),
    (126, 0, 0xE0C080, 0xB09050, "TopMetal1"),
]


def add_comment(path, text):
    """Put a tEXt chunk naming the generator right after the PNG header."""
    data = path.read_bytes()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: no GDS file {args.gds}; run 'make layout' first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    # each drawn layer with a light fill, so that the stack stays readable
    view.clear_layers()
    for layer, datatype, fill, frame, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    add_comment(args.png, f"{top.name} from {args.gds}, drawn by tools/layout_png.py")
    print(f"layout_png: {args.png} from {args.gds}, {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    main()
