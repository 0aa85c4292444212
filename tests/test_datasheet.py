"""Datasheet table reading"""

import importlib.util
import os
import re
import shlex
import shutil
import sys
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


def test_record_gives_commit_and_command():
    record = datasheet.read_record(CASES / "records" / "clean")
    print(f"clean record: {record['command']}")
    assert record["commit"] == "9eae702" and record["clean"] and record["exit_status"] == 0
    assert datasheet.record_text(record, "9eae702") == "commit 9eae702, clean tree"
    assert datasheet.record_text(record, "1b7c88d") == "commit 9eae702, clean tree, not the page's commit 1b7c88d"

    dirty = datasheet.read_record(CASES / "records" / "dirty")
    assert datasheet.record_text(dirty, "9eae702") == "commit 9eae702 with uncommitted changes"


def test_folder_without_record_reads_as_none():
    assert datasheet.read_record(CASES / "records" / "none") is None


def test_record_of_another_folder_fails():
    with pytest.raises(datasheet.InputError, match="writes build/signoff/datasheet-band, not tests/cases/datasheet/records/elsewhere"):
        datasheet.read_record(CASES / "records" / "elsewhere")


def test_record_with_a_wrong_type_fails():
    with pytest.raises(datasheet.InputError, match=r"exit_status is '0', not a int"):
        datasheet.read_record(CASES / "records" / "garbled")


def test_record_that_is_not_json_fails(tmp_path):
    (tmp_path / "record.json").write_text("commit = 9eae702\n")
    with pytest.raises(datasheet.InputError, match="record.json"):
        datasheet.read_record(tmp_path)


def runs_line(folder, tmp_path, head="9eae702"):
    run = datasheet.load_run("D", "a simulation", folder, "signoff sim signoff/arnquad.toml lo_drive --corner tt", False)
    lines = datasheet.runs_table([run], tmp_path, {"made_by": []}, head).splitlines()
    print(lines[2])
    return [cell.strip() for cell in lines[2].strip("|").split(" | ")]


def test_runs_table_shows_the_recorded_command(tmp_path):
    cells = runs_line(CASES / "records" / "clean", tmp_path)
    assert cells[2] == "`signoff sim signoff/arnquad.toml lo_drive --corner tt --out tests/cases/datasheet/records/clean`"
    assert cells[5] == "a simulation, no verdict; exit status 0"
    assert cells[6] == "commit 9eae702, clean tree"


def test_runs_table_shows_a_run_without_record_plainly(tmp_path):
    cells = runs_line(CASES / "records" / "none", tmp_path)
    assert cells[2].endswith("as read from the folder, other options unknown")
    assert cells[6].startswith("no record")
    assert "clean" not in cells[6] and "as in this tree" not in cells[6]


def test_recording_a_command(tmp_path):
    folder = tmp_path / "run"
    make = ("import pathlib, sys; spec = pathlib.Path(sys.argv[2], 'spec'); spec.mkdir(parents=True); "
            "(spec / 'values.csv').write_text('row,where,value,unit,netlist'); sys.exit(3)")
    words = [sys.executable, "-c", make, "--out", str(folder)]
    status = datasheet.record_run(folder, words)
    assert status == 3
    record = datasheet.read_record(folder)
    print(f"recorded: commit {record['commit']}, exit status {record['exit_status']}")
    assert record["exit_status"] == 3
    assert shlex.split(record["command"]) == words
    assert re.fullmatch(r"[0-9a-f]{7,40}", record["commit"])


def test_command_that_writes_no_folder_leaves_no_record(tmp_path):
    folder = tmp_path / "run"
    assert datasheet.record_run(folder, [sys.executable, "-c", "pass", "--out", str(folder)]) == 1
    assert not folder.exists()


def test_older_folder_is_not_recorded_again(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "records" / "clean", folder)
    values = folder / "spec" / "values.csv"
    os.utime(values, (values.stat().st_mtime - 3600,) * 2)
    assert datasheet.record_run(folder, [sys.executable, "-c", "pass", "--out", str(folder)]) == 1
    assert not (folder / "record.json").exists()


def lo_config():
    corners = [{"name": "tt", "vdd": 1.8}, {"name": "ss_cold", "vdd": 1.62}, {"name": "ff_hot", "vdd": 1.98}]
    return datasheet.Config("arnquad", Path("signoff/arnquad.toml"), corners, [], {})


def test_lo_load_is_read_from_the_run():
    run = datasheet.load_run("I", "LO drive at 915 MHz", CASES / "lo", "", False)
    text = datasheet.lo_section(run, lo_config())
    print(text.splitlines()[-3])
    assert "| tt | 1.8 V | 168 fF | 499 uW | 2.00 mW | 1.235 V |" in text


def test_lo_run_without_its_figures_fails(tmp_path):
    folder = tmp_path / "lo"
    shutil.copytree(CASES / "lo", folder)
    log = folder / "spec" / "lo_drive" / "tt_flo_915000000.0" / "run.log"
    log.write_text(log.read_text().replace("lo_cin_ff", "other"))
    run = datasheet.load_run("I", "LO drive at 915 MHz", folder, "", False)
    with pytest.raises(datasheet.InputError, match="printed no lo_cin_ff"):
        datasheet.lo_section(run, lo_config())


def test_missing_lo_run_is_shown_as_not_run(tmp_path):
    run = datasheet.load_run("I", "LO drive at 915 MHz", tmp_path / "lo", "", False)
    assert "Not run: run I" in datasheet.lo_section(run, lo_config())


def test_a_failed_simulation_names_the_rows_it_misses():
    floor = datasheet.Row("irr_floor_margin_typical", "arnquad", "", "irr.floor_margin_db", "dB", low=10)
    noise = datasheet.Row("noise_figure", "arnquad", "", "noise.nf_dsb_db", "dB", high=20, stretch=True)
    run = datasheet.Run("D", "schematic", Path("unused"), "signoff sim")
    run.values = [datasheet.Value("irr_floor_margin_typical", "tt", 9.7577, "dB", "schematic"),
                  datasheet.Value("noise_figure", "ff_hot", 30.8, "dB", "schematic")]
    rows = {row.name: row for row in (floor, noise)}
    assert datasheet.outside_text(run, rows) == "; outside its limit here: irr_floor_margin_typical 9.76 dB at tt"
    run.values = run.values[1:]
    assert datasheet.outside_text(run, rows) == ""


def test_linearity_figures_are_read():
    text = datasheet.linearity_section(CASES / "linearity")
    print(text)
    assert "| tt | 14.5 dB | -5.2 dBm | 1164 mV | 11.6 dBm | 11.2 dBm | 11.2 dBm |" in text
    assert "| ss_cold | 14.9 dB | -6.8 dBm | 1012 mV |" in text
    assert "commit abc1234)" in text


def test_missing_linearity_is_shown_as_not_run(tmp_path):
    assert "Not run:" in datasheet.linearity_section(tmp_path)


def test_linearity_figure_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "results.csv").write_text((CASES / "linearity" / "results.csv").read_text().replace("-5.190", "nan?"))
    with pytest.raises(datasheet.InputError, match="not a number"):
        datasheet.linearity_section(tmp_path)


def test_band_curves_are_read_and_a_short_line_refused(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 3.0e+08 -1.26e+01  3.0e+08  2.86e+01 \n 9.3e+08 -1.10e+01  9.3e+08  2.05e+01 \n")
    curves = datasheet.read_curves(good, ["s11", "gain"])
    print(f"read {len(curves['freq'])} points")
    assert curves["freq"] == [3.0e8, 9.3e8]
    assert curves["s11"] == [-12.6, -11.0]
    assert curves["gain"] == [28.6, 20.5]

    short = tmp_path / "short.dat"
    short.write_text(" 3.0e+08 -1.26e+01  3.0e+08 \n")
    with pytest.raises(datasheet.InputError, match="3 columns where 4 were expected"):
        datasheet.read_curves(short, ["s11", "gain"])
    with pytest.raises(datasheet.InputError, match="no waveform file"):
        datasheet.read_curves(tmp_path / "missing.dat", ["nf"])
