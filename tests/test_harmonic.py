"""Harmonic-response extractor tests"""

import shutil
from pathlib import Path

import pytest

from arnquad import harmonic, irr, records

CASES = Path(__file__).parent / "cases" / "irr"
WINDOW = records.Window(0.2e-6, 0.5e-6)
IF_HZ = 4e6


def run_folder(tmp_path, order):
    shutil.copy(CASES / "wanted_a.dat", tmp_path / "wanted.dat")
    shutil.copy(CASES / "image_a.dat", tmp_path / "harmonic.dat")
    (tmp_path / "harmonic.txt").write_text(f"if_hz {IF_HZ}\nsettle_s {WINDOW.settle_s}\nwindow_s {WINDOW.window_s}\norder {order}\n")
    return tmp_path


def test_response_is_the_rejection_of_the_same_records(tmp_path, capsys):
    folder = run_folder(tmp_path, 3)
    assert harmonic.main([str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = irr.rejection(*(
        (record.time, record.columns["i"], record.columns["q"])
        for record in (records.read_wrdata(folder / name, ["i", "q"]) for name in ("wanted.dat", "harmonic.dat"))
    ), WINDOW, IF_HZ)
    print(f"h3 {printed['h3_db']} dB against {expected.irr_db:.4f} dB")
    assert float(printed["h3_db"]) == pytest.approx(expected.irr_db, abs=1e-3)
    assert float(printed["h3_floor_margin_db"]) == pytest.approx(expected.floor_db - expected.irr_db, abs=1e-3)


@pytest.mark.parametrize("order", ["1", "2.5"])
def test_order_must_be_a_harmonic(tmp_path, capsys, order):
    assert harmonic.main([str(run_folder(tmp_path, order))]) == 1
    assert "is not a harmonic" in capsys.readouterr().out
