"""Image-rejection extractor tests"""

import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arnquad import irr, records

CASES = Path(__file__).parent / "cases" / "irr"
WINDOW = records.Window(0.2e-6, 0.5e-6)
IF_HZ = 4e6
ERRORS = {"a": (0.02, 1.0), "b": (0.005, 0.3)}


def expected_db(gain_error, phase_deg):
    """Rejection of a Q channel with gain (1 + e) and phase error p: |1 + K|^2 / |1 - K|^2."""
    k = (1 + gain_error) * cmath.exp(1j * math.radians(phase_deg))
    return 20 * math.log10(abs(1 + k) / abs(1 - k))


def pair(label, swap=False):
    found = []
    for kind in ("wanted", "image"):
        record = records.read_wrdata(CASES / f"{kind}_{label}.dat", ["i", "q"])
        i_wave, q_wave = record.columns["i"], record.columns["q"]
        found.append((record.time, q_wave, i_wave) if swap else (record.time, i_wave, q_wave))
    return found


@pytest.mark.parametrize("label", sorted(ERRORS))
def test_known_gain_and_phase_error(label):
    result = irr.rejection(*pair(label), WINDOW, IF_HZ)
    print(f"case {label}: {result.irr_db:.3f} dB against {expected_db(*ERRORS[label]):.3f} dB")
    assert result.irr_db == pytest.approx(expected_db(*ERRORS[label]), abs=0.1)
    assert result.floor_db > result.irr_db + 20


def test_swapping_i_and_q_flips_the_sign():
    straight = irr.rejection(*pair("a"), WINDOW, IF_HZ)
    swapped = irr.rejection(*pair("a", swap=True), WINDOW, IF_HZ)
    print(f"straight {straight.irr_db:.3f} dB, swapped {swapped.irr_db:.3f} dB")
    assert straight.irr_db > 30
    assert swapped.irr_db == pytest.approx(-straight.irr_db, abs=0.1)


def test_worst_of_unequal_records_in_both_orders():
    low = irr.rejection(*pair("a"), WINDOW, IF_HZ)
    high = irr.rejection(*pair("b"), WINDOW, IF_HZ)
    assert high.irr_db > low.irr_db + 5
    assert irr.worst([low, high]).irr_db == low.irr_db
    assert irr.worst([high, low]).irr_db == low.irr_db


def test_command_line_picks_the_worst_in_both_orders(tmp_path, capsys):
    for name in ("irr.txt", "wanted_a.dat", "image_a.dat", "wanted_b.dat", "image_b.dat"):
        shutil.copy(CASES / name, tmp_path)
    for pairs in (["wanted_a.dat:image_a.dat", "wanted_b.dat:image_b.dat"], ["wanted_b.dat:image_b.dat", "wanted_a.dat:image_a.dat"]):
        assert irr.main([str(tmp_path), *pairs]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["irr_db"]) == pytest.approx(expected_db(*ERRORS["a"]), abs=0.1)


def test_floor_margin_is_the_floor_less_the_rejection():
    low = irr.rejection(*pair("a"), WINDOW, IF_HZ)
    high = irr.rejection(*pair("b"), WINDOW, IF_HZ)
    result = irr.worst([high, low])
    print(f"worst {result.irr_db:.3f} dB, floor {result.floor_db:.3f} dB, margin {irr.floor_margin_db(result):.3f} dB")
    assert irr.floor_margin_db(result) == pytest.approx(min(low.floor_db, high.floor_db) - low.irr_db, abs=1e-9)
    assert irr.floor_margin_db(irr.Rejection(70.0, 95.5, 1, 0)) == pytest.approx(25.5)
    assert irr.floor_margin_db(irr.Rejection(89.0, 90.2, 1, 0)) < 10


def test_command_line_prints_the_floor_margin_of_the_printed_figures(tmp_path, capsys):
    for name in ("irr.txt", "wanted_a.dat", "image_a.dat", "wanted_b.dat", "image_b.dat"):
        shutil.copy(CASES / name, tmp_path)
    assert irr.main([str(tmp_path), "wanted_b.dat:image_b.dat", "wanted_a.dat:image_a.dat"]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    print(printed)
    assert printed["floor_margin_db"] == pytest.approx(printed["irr_floor_db"] - printed["irr_db"], abs=2e-4)
    assert printed["floor_margin_db"] > 20


def test_gain_of_a_known_tone():
    record = records.read_wrdata(CASES / "wanted_a.dat", ["i", "q"])
    amplitude = records.tone_amplitude(record.time, record.columns["i"], WINDOW, IF_HZ)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


def test_truncated_record_fails(tmp_path, capsys):
    for name in ("irr.txt", "wanted_a.dat"):
        shutil.copy(CASES / name, tmp_path)
    shutil.copy(CASES / "image_truncated.dat", tmp_path / "image_a.dat")
    assert irr.main([str(tmp_path), "wanted_a.dat:image_a.dat"]) == 1
    assert "short of the window" in capsys.readouterr().out


def test_garbled_last_row_fails():
    with pytest.raises(records.RecordError, match="columns"):
        records.read_wrdata(CASES / "image_short_row.dat", ["i", "q"])


def test_unequal_lengths_fail():
    time, i_wave, q_wave = pair("a")[0]
    with pytest.raises(records.RecordError, match="samples"):
        irr.complex_if(time, i_wave, q_wave[:-10], WINDOW)


def test_missing_settings_fail(tmp_path, capsys):
    shutil.copy(CASES / "wanted_a.dat", tmp_path)
    shutil.copy(CASES / "image_a.dat", tmp_path)
    assert irr.main([str(tmp_path), "wanted_a.dat:image_a.dat"]) == 1
    assert "no settings file" in capsys.readouterr().out


def test_window_of_partial_periods_fails():
    with pytest.raises(records.RecordError, match="whole number"):
        irr.rejection(*pair("a"), records.Window(0.2e-6, 0.45e-6), IF_HZ)


@pytest.mark.parametrize("label, expected", [("offset_i", 3e-3), ("offset_q", -4e-3)])
def test_offset_of_a_known_dc(label, expected):
    record = records.read_wrdata(CASES / f"wanted_{label}.dat", ["i", "q"])
    offset = irr.output_offset(record.time, record.columns["i"], record.columns["q"], WINDOW, IF_HZ)
    print(f"case {label}: {offset * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert offset == pytest.approx(expected, abs=2e-5)


def test_offset_without_dc_is_zero():
    record = records.read_wrdata(CASES / "wanted_a.dat", ["i", "q"])
    offset = irr.output_offset(record.time, record.columns["i"], record.columns["q"], WINDOW, IF_HZ)
    assert abs(offset) < 2e-5


def test_command_line_prints_the_worse_offset_of_the_wanted_records(tmp_path, capsys):
    for name in ("irr.txt", "wanted_offset_i.dat", "wanted_offset_q.dat", "image_offset.dat"):
        shutil.copy(CASES / name, tmp_path)
    cases = (["wanted_offset_i.dat:image_offset.dat"], 3.0), (["wanted_offset_q.dat:image_offset.dat"], 4.0), \
        (["wanted_offset_i.dat:image_offset.dat", "wanted_offset_q.dat:image_offset.dat"], 4.0), \
        (["wanted_offset_q.dat:image_offset.dat", "wanted_offset_i.dat:image_offset.dat"], 4.0)
    for pairs, expected in cases:
        assert irr.main([str(tmp_path), *pairs]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["offset_mv"]) == pytest.approx(expected, abs=0.02)


def test_offset_of_a_truncated_wanted_record_fails(tmp_path, capsys):
    shutil.copy(CASES / "irr.txt", tmp_path)
    shutil.copy(CASES / "image_a.dat", tmp_path)
    shutil.copy(CASES / "image_truncated.dat", tmp_path / "wanted_a.dat")
    assert irr.main([str(tmp_path), "wanted_a.dat:image_a.dat"]) == 1
    output = capsys.readouterr().out
    assert "short of the window" in output
    assert "offset_mv" not in output


def test_offset_of_a_missing_wanted_record_fails(tmp_path, capsys):
    shutil.copy(CASES / "irr.txt", tmp_path)
    shutil.copy(CASES / "image_a.dat", tmp_path)
    assert irr.main([str(tmp_path), "wanted_a.dat:image_a.dat"]) == 1
    output = capsys.readouterr().out
    assert "no waveform file" in output
    assert "offset_mv" not in output


def test_offset_over_partial_periods_fails():
    record = records.read_wrdata(CASES / "wanted_offset_i.dat", ["i", "q"])
    with pytest.raises(records.RecordError, match="whole number"):
        irr.output_offset(record.time, record.columns["i"], record.columns["q"], records.Window(0.2e-6, 0.45e-6), IF_HZ)
