# =============================================================================
# test_layout_rules.py : LU.b and wide-line spacing on drawn test layouts
# =============================================================================
import importlib.util
import json
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "layout_rules.py"
SPEC = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def draw(path, shapes, top="top"):
    """Write a GDS holding (layer, box in um) pairs in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, *options, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top, *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def lines(layer, gap, wide_width, narrow_width, wide_left, wide_first, run_length=5.0):
    """A wide and a narrow line side by side, facing over run_length."""
    left_width, right_width = (wide_width, narrow_width) if wide_left else (narrow_width, wide_width)
    left = (layer, (0.0, 0.0, left_width, run_length))
    right = (layer, (left_width + gap, 0.0, left_width + gap + right_width, run_length))
    wide, narrow = (left, right) if wide_left else (right, left)
    return [wide, narrow] if wide_first else [narrow, wide]


# -----------------------------------------------------------------------------
# Layers and values against the kit
# -----------------------------------------------------------------------------
def test_constants_match_kit():
    deck = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    defined = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(
        r"^(\w+) = get_polygons\((\d+), (\d+)\)", (deck / "layers_def.drc").read_text(), re.M)}
    names = {"nSD.block": "nsd_block", "PWell.block": "pwell_block"}
    for name, numbers in layout_rules.LAYERS.items():
        assert defined[names.get(name, name.lower() + "_drw")] == numbers, name

    rules = json.loads((deck / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules["LU_b"] == layout_rules.LU_B_UM
    for _prefix, rule, _layer, wider, run_length, space in layout_rules.WIDE_CLASSES:
        key = re.sub(r"^M[2-5]\.", "Mn_", rule).replace(".", "_")
        assert (rules[key + "_w"], rules[key + "_cr"], rules[key]) == (wider, run_length, space), rule


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("distance, passes", [(19.0, True), (21.0, False)])
def test_tie_distance(tmp_path, distance, passes):
    # Neither the P+ square nor the far N+ square counts, both lie in NWell.
    gds = draw(tmp_path / "lub.gds", [
        (ACTIV, (0.0, 0.0, 0.5, 0.5)),
        (ACTIV, (distance, -50.0, distance + 1.0, 50.0)),
        (PSD, (distance - 0.2, -50.2, distance + 1.2, 50.2)),
        (ACTIV, (5.0, 0.0, 6.0, 1.0)),
        (PSD, (4.8, -0.2, 6.2, 1.2)),
        (NWELL, (4.0, -1.0, 7.0, 2.0)),
        (ACTIV, (-100.0, 0.0, -99.5, 0.5)),
        (NWELL, (-101.0, -1.0, -98.5, 1.5)),
    ])
    assert run(gds)[0].returncode == 0
    result, figures = run(gds, "--check")
    assert figures["lub_nplus_count"] == 1
    assert figures["lub_tie_count"] == 1
    assert figures["lub_max_um"] == pytest.approx(distance, abs=0.005)
    assert figures["lub_margin_um"] == pytest.approx(20.0 - distance, abs=0.005)
    assert result.returncode == (0 if passes else 1)


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer, prefix, wide_width, narrow_width, required, gaps", [
    (METAL1, "m1_e", 0.40, 0.16, 0.22, (0.21, 0.23)),
    (METAL2, "m2_e", 0.45, 0.20, 0.24, (0.23, 0.25)),
])
def test_wide_spacing(tmp_path, layer, prefix, wide_width, narrow_width, required, gaps,
                      wide_left, wide_first):
    # Wide widths sit below twice the limit, so a halved opening is caught.
    other = "m2_e" if prefix == "m1_e" else "m1_e"
    for gap in gaps:
        gds = draw(tmp_path / f"{gap}.gds",
                   lines(layer, gap, wide_width, narrow_width, wide_left, wide_first))
        result, figures = run(gds, "--check")
        assert figures[f"{prefix}_wide_count"] == 1
        assert figures[f"{other}_wide_count"] == 0
        assert figures[f"{prefix}_space_um"] == pytest.approx(gap, abs=1e-6)
        assert figures[f"{prefix}_required_um"] == pytest.approx(required)
        assert result.returncode == (0 if gap > required else 1)


def test_two_wide_lines_and_notch(tmp_path):
    # Spaces between two wide parts, the ones the kit deck's M1.e run missed
    apart = draw(tmp_path / "apart.gds", [
        (METAL1, (0.0, 0.0, 0.5, 5.0)),
        (METAL1, (0.71, 0.0, 1.21, 5.0)),
    ])
    notch = draw(tmp_path / "notch.gds", [
        (METAL1, (0.0, 0.0, 0.5, 5.0)),
        (METAL1, (0.7, 0.0, 1.2, 5.0)),
        (METAL1, (0.0, 0.0, 1.2, 0.5)),
    ])
    for gds, gap in [(apart, 0.21), (notch, 0.20)]:
        result, figures = run(gds, "--check")
        assert figures["m1_e_space_um"] == pytest.approx(gap, abs=1e-6)
        assert result.returncode == 1


def test_short_run_is_not_measured(tmp_path):
    # a 0.9 um run beside a wide line, then two lines just below the width limit
    short = draw(tmp_path / "short.gds", [
        (METAL1, (0.0, 0.0, 0.4, 5.0)),
        (METAL1, (0.6, 2.0, 0.76, 2.9)),
    ])
    result, figures = run(short, "--check")
    assert result.returncode == 0
    assert figures["m1_e_wide_count"] == 1
    assert figures["m1_e_runs"] == 0
    assert "m1_e_space_um" not in figures

    narrow = draw(tmp_path / "narrow.gds", [
        (METAL1, (0.0, 0.0, 0.29, 5.0)),
        (METAL1, (0.49, 0.0, 0.78, 5.0)),
    ])
    result, figures = run(narrow, "--check")
    assert result.returncode == 0
    assert figures["m1_e_wide_count"] == 0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_missing_gds(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert figures == {}


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    result, figures = run(gds)
    assert result.returncode != 0
    assert "garbled.gds" in result.stderr
    assert figures == {}


def test_missing_top_cell_and_foreign_layers(tmp_path):
    gds = draw(tmp_path / "foreign.gds", [((99, 0), (0.0, 0.0, 1.0, 1.0))])
    result, _ = run(gds, top="biquad_hq")
    assert result.returncode != 0
    assert "biquad_hq" in result.stderr

    result, figures = run(gds)
    assert result.returncode != 0
    assert "none of the SG13G2 layers" in result.stderr
    assert figures == {}
