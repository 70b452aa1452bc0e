# =============================================================================
# test_values_table.py : sign-off figures into the datasheet's table
# =============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import values_table  # noqa: E402

CSV = """row,where,value,unit,netlist
loop_f3db,tt,1.995,MHz,extracted
loop_f3db,slow,1.759,MHz,extracted
loop_drift,cold,-0.13,%/C,extracted
"""


def test_corners_fall_in_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    text = values_table.table(values_table.read_values(path), ["loop_f3db", "loop_drift"])
    lines = text.splitlines()
    assert lines[0] == "| Row | tt | slow | fast | cold |"
    assert lines[2] == "| loop_f3db | 1.995 | 1.759 |  |  |"
    assert lines[3] == "| loop_drift |  |  |  | -0.13 |"


def test_missing_row_or_file_or_garbled_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    with pytest.raises(KeyError):
        values_table.table(values_table.read_values(path), ["loop_startup"])
    with pytest.raises(FileNotFoundError):
        values_table.read_values(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        values_table.read_values(garbled)
