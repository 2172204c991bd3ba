# ============================================================================
# test_datasheet_tables.py  sign-off tables for the datasheet
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,\n" for r, w, v in rows))


def test_corner_values_and_state(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("bandwidth", "typ", 262.2), ("bandwidth", "fast_cold", 271.0),
                          ("testmode_amplitude", "typ sample 1", 89.0),
                          ("testmode_amplitude", "typ sample 2", 101.0)])
    lines = tables.corner_table("signoff/channel.toml", values)
    bandwidth = next(line for line in lines if line.startswith("| bandwidth "))
    cells = [cell.strip() for cell in bandwidth.split("|")]
    assert cells[3:7] == ["262.2", "", "", "271"]
    assert cells[-2] == "missed"
    amplitude = next(line for line in lines if line.startswith("| testmode_amplitude "))
    assert "89 to 101" in amplitude and "missed" in amplitude
    assert any(line.startswith("| noise ") and line.endswith("not run |") for line in lines)


def test_state_both_sides_of_a_window():
    row = {"min": 230, "max": 270}
    assert tables.state(row, [231, 269]) == "met"
    assert tables.state(row, [229, 250]) == "missed"
    assert tables.state(row, [250, 271]) == "missed"
    assert tables.state({"min": 46, "stretch": True}, [45.0]) == "missed (stretch)"


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nbandwidth,typ,26x\n")
    with pytest.raises(ValueError, match="26x"):
        tables.corner_table("signoff/channel.toml", values)
    values.write_text("name,value\nbandwidth,262\n")
    with pytest.raises(ValueError, match="columns"):
        tables.read_values(values)


def test_missing_markers_fail():
    with pytest.raises(ValueError, match="markers"):
        tables.replace_tables("no tables here", ["| a |"], "x")
