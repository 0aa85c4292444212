"""Datasheet table reading"""

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases" / "datasheet"

# Load the generator from tools/, which is not a package
spec = importlib.util.spec_from_file_location("datasheet", HERE.parent / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_known_rows_are_read():
    values = datasheet.read_values(CASES / "values.csv")
    print(f"read {len(values)} values")
    assert len(values) == 6

    typical = values[0]
    assert (typical.row, typical.corner, typical.conditions) == ("irr_typical", "tt", "")
    assert typical.value == pytest.approx(71.0283)
    assert (typical.unit, typical.netlist) == ("dB", "layout")

    sample = values[2]
    assert (sample.row, sample.corner, sample.conditions) == ("irr_mismatch", "ss_cold", "sample 8")
    assert sample.folder == "ss_cold_sample_8"

    band_end = values[4]
    assert band_end.corner == "tt"
    assert datasheet.condition_text(band_end.conditions) == "LO 300 MHz"
    assert datasheet.condition_text(values[3].conditions) == "85 C"


def test_worst_value_is_the_one_nearest_its_limit():
    values = datasheet.read_values(CASES / "values.csv")
    row = datasheet.Row("irr_mismatch", "arnquad", "", "irr.irr_db", "dB", low=35, samples=10)
    found = [value for value in values if value.row == "irr_mismatch"]
    assert datasheet.worst(row, found).value == pytest.approx(44.3)
    assert datasheet.limit_text(row) == "at least 35 dB"
    assert datasheet.within(row, 35.0) and not datasheet.within(row, 34.9)


def test_value_that_is_not_a_number_fails():
    with pytest.raises(datasheet.InputError, match=r"garbled.csv:3: value 'fifty' is not a number"):
        datasheet.read_values(CASES / "garbled.csv")


def test_line_with_a_field_missing_fails():
    with pytest.raises(datasheet.InputError, match=r"short.csv:2: 4 fields where 5 were expected"):
        datasheet.read_values(CASES / "short.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nirr_typical,71.0\n")
    with pytest.raises(datasheet.InputError, match="header"):
        datasheet.read_values(path)


def test_file_without_figures_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.InputError, match="no figures"):
        datasheet.read_values(path)
