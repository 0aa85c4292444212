"""Compression and intercept extractor tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arnquad import linearity, records

ROOT = Path(__file__).resolve().parents[1]
SETTLE_S = 0.2e-6
SAMPLES = 6000


def record_time(window_s):
    # Warp the steps as a variable-step transient would
    even = np.linspace(0, 1, SAMPLES)
    return (SETTLE_S + window_s) * (even + 0.3 * np.sin(2 * math.pi * 7 * even) / (2 * math.pi * 7))


def write_run(folder, pin_dbm, tones, components, window_s, half_source_v=None, title="tt, 1.8 v, 27 c"):
    """A run folder as signoff sim leaves it, with I + jQ the sum of exp(j 2 pi f t) weighted by components."""
    folder.mkdir(parents=True, exist_ok=True)
    time = record_time(window_s)
    signal = sum(amplitude * np.exp(2j * math.pi * frequency * time) for frequency, amplitude in components.items())
    with open(folder / linearity.RECORD, "w") as out:
        for t, value in zip(time, signal):
            out.write(f" {t: .8e} {value.real: .8e}  {t: .8e} {value.imag: .8e}\n")
    settings = {"if_hz_1": 4e6, "if_hz_2": 5e6, "tones": tones, "pin_dbm": pin_dbm, "settle_s": SETTLE_S,
                "window_s": window_s, "half_source_v": half_source_v or linearity.half_source_v(pin_dbm)}
    (folder / linearity.SETTINGS).write_text("".join(f"{key} {value:g}\n" for key, value in settings.items()))
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(f"Circuit: * run at {title}\n\nNo. of Data Rows : {SAMPLES}\n")
    (folder / "post.log").write_text("gain_db = 14\n")
    (folder / "cells.spice").write_text("* The cells of bench linearity\n* ppf, extracted by Magic\n"
                                        "* mixer_core, extracted by the project\n* mixer_core\n* ota\n")


def one_tone(folder, pin_dbm, gain_db, window_s=0.5e-6):
    amplitude = linearity.half_source_v(pin_dbm) * 10 ** (gain_db / 20)
    write_run(folder, pin_dbm, 1, {4e6: amplitude, 0: 3e-3, -4e6: amplitude * 1e-3}, window_s)


def two_tone(folder, pin_dbm, gain_db, iip3_low, iip3_high, floor=1e-8, title="tt, 1.8 v, 27 c"):
    """Products placed for the given IIP3s, each against its neighbouring tone, and a residue at +2 and +7 MHz."""
    tone = linearity.half_source_v(pin_dbm) * 10 ** (gain_db / 20)
    low = tone * 10 ** (-(iip3_low - pin_dbm) / 10)
    high = tone * 10 ** (-(iip3_high - pin_dbm) / 10)
    write_run(folder, pin_dbm, 2, {4e6: tone, 5e6: tone, 3e6: low, 6e6: high, 2e6: floor, 7e6: floor / 2,
                                   -13e6: low / 3}, 1e-6, title=title)


# Projection of one run

def test_projection_finds_tones_products_and_floor(tmp_path):
    write_run(tmp_path, -24, 2, {4e6: 0.2, 5e6: 0.19j, 3e6: 2e-5, 6e6: -3e-5, 2e6: 4e-7, 7e6: 1e-7, 0: 5e-3, -4e6: 1e-4}, 1e-6)
    point = linearity.read_point(tmp_path)
    print(f"tones {point.first:.6g} {point.second:.6g} V, products {point.low_product:.4g} {point.high_product:.4g} V, "
          f"floor {point.floor:.3g} V")
    assert point.tones == 2 and point.pin_dbm == -24
    assert point.first == pytest.approx(0.2, rel=1e-4)
    assert point.second == pytest.approx(0.19, rel=1e-4)
    assert point.low_product == pytest.approx(2e-5, rel=1e-2)
    assert point.high_product == pytest.approx(3e-5, rel=1e-2)
    assert point.floor == pytest.approx(4e-7, rel=0.1)


def test_gain_is_against_half_the_source(tmp_path):
    one_tone(tmp_path, -40, 14.5)
    point = linearity.read_point(tmp_path)
    print(f"gain {point.gain_db:.4f} dB at {point.pin_dbm:g} dBm, half source {point.half_source_v * 1e3:.4f} mV")
    assert point.half_source_v == pytest.approx(4.472e-3, rel=1e-3)
    assert point.gain_db == pytest.approx(14.5, abs=1e-3)


def test_two_tones_need_whole_periods_of_the_products(tmp_path):
    write_run(tmp_path, -24, 2, {4e6: 0.2, 5e6: 0.2}, 0.5e-6)
    with pytest.raises(records.RecordError, match="whole number"):
        linearity.read_point(tmp_path)


def test_unknown_tone_count_is_refused(tmp_path):
    write_run(tmp_path, -24, 3, {4e6: 0.2}, 1e-6)
    with pytest.raises(records.RecordError, match="one or two"):
        linearity.read_point(tmp_path)


# Compression

def points(gains):
    return [linearity.Point(pin, 1, linearity.half_source_v(pin), 0.5e-6, linearity.half_source_v(pin) * 10 ** (gain / 20))
            for pin, gain in gains.items()]


def test_compression_is_interpolated_between_the_levels_that_bracket_it():
    pin, swing = linearity.compression(points({-40: 14.5, -20: 14.5, -10: 14.3, -8: 13.8, -6: 13.0}))
    print(f"P1dB {pin:.3f} dBm, output {swing * 1e3:.1f} mV")
    assert pin == pytest.approx(-8 + 2 * 0.3 / 0.8)
    assert swing == pytest.approx(linearity.half_source_v(pin) * 10 ** (13.5 / 20))


def test_compression_takes_the_first_crossing_in_any_order():
    gains = {-40: 10.0, -12: 10.2, -9: 8.5, -7: 9.5, -5: 7.0}
    pin, _ = linearity.compression(list(reversed(points(gains))))
    assert pin == pytest.approx(-12 + 3 * 1.2 / 1.7)


def test_compression_short_of_1_db_fails():
    with pytest.raises(linearity.LinearityError, match="short of 1 dB"):
        linearity.compression(points({-40: 14.5, -20: 14.4, -10: 13.7}))


# Intercept

def cubic(levels, iip3_low, iip3_high, gain_db=14.5, floor_dbc=-120, low_slope=3.0):
    found = []
    for pin in levels:
        tone = linearity.half_source_v(pin) * 10 ** (gain_db / 20)
        low = tone * 10 ** (((low_slope - 1) * pin - (low_slope - 1) * iip3_low) / 20)
        high = tone * 10 ** ((2 * pin - 2 * iip3_high) / 20)
        found.append(linearity.Point(pin, 2, linearity.half_source_v(pin), 1e-6, tone, tone, low, high,
                                     tone * 10 ** (floor_dbc / 20)))
    return found


def test_intercept_of_a_pure_cubic():
    result = linearity.intercept(cubic([-28, -24, -20], 11.0, 12.5))
    print(f"IIP3 {result.iip3_low_dbm:.3f} and {result.iip3_high_dbm:.3f} dBm, slopes {result.low_steps} {result.high_steps}")
    assert result.iip3_low_dbm == pytest.approx(11.0)
    assert result.iip3_high_dbm == pytest.approx(12.5)
    assert result.iip3_dbm == pytest.approx(11.0)
    assert result.low_steps == pytest.approx([3, 3]) and result.high_steps == pytest.approx([3, 3])
    assert result.low_fit == pytest.approx(3) and result.high_fit == pytest.approx(3)
    assert result.low_each == pytest.approx([11.0] * 3) and result.high_each == pytest.approx([12.5] * 3)


def test_intercept_refuses_a_product_near_the_floor():
    with pytest.raises(linearity.LinearityError, match="over the floor"):
        linearity.intercept(cubic([-40, -30], 11.0, 11.0, floor_dbc=-110))


def test_intercept_refuses_a_product_that_is_not_third_order():
    with pytest.raises(linearity.LinearityError, match="not 3"):
        linearity.intercept(cubic([-28, -24, -20], 11.0, 11.0, low_slope=2.2))


def test_intercept_needs_two_distinct_levels():
    with pytest.raises(linearity.LinearityError, match="two levels"):
        linearity.intercept(cubic([-24], 11.0, 11.0))
    with pytest.raises(linearity.LinearityError, match="share a level"):
        linearity.intercept(cubic([-24, -24], 11.0, 11.0))


# Summary from run folders

COMPRESSION = {-40: 14.5, -20: 14.49, -10: 14.2, -8: 13.9, -6: 13.1, -4: 12.0}
INTERCEPT = [-28, -24, -20]
CORNERS = {"tt": ("tt, 1.8 v, 27 c", 0.0), "ss_cold": ("ss, 1.62 v, -40 c, res high, cap high", -1.5)}


def sweep(base):
    """signoff sim folders of both sweeps at two corners, the second compressing earlier."""
    for corner, (title, shift) in CORNERS.items():
        for pin, gain in COMPRESSION.items():
            place = base / "compression" / "spec" / "linearity" / f"{corner}_pin_{pin:.1f}"
            amplitude = linearity.half_source_v(pin) * 10 ** ((gain + (gain - 14.5) * -shift) / 20)
            write_run(place, pin, 1, {4e6: amplitude}, 0.5e-6, title=title)
        for pin in INTERCEPT:
            place = base / "intercept" / "spec" / "linearity" / f"{corner}_pin_{pin:.1f}_tones_2.0_window_1u"
            two_tone(place, pin, 14.5, 11.0 + shift, 12.0 + shift, title=title)


def summary_arguments(base, out):
    return ["summary", "--compression", str(base / "compression"), "--intercept", str(base / "intercept"),
            "--corners=tt,ss_cold", "--compression-levels=" + ",".join(f"{pin:g}" for pin in COMPRESSION),
            "--intercept-levels=" + ",".join(f"{pin:g}" for pin in INTERCEPT),
            "--command", "make linearity", "--root", str(ROOT), "--out", str(out)]


def test_summary_writes_the_page(tmp_path, capsys):
    sweep(tmp_path)
    assert linearity.main(summary_arguments(tmp_path, tmp_path / "page")) == 0
    printed = capsys.readouterr().out
    print(printed)
    page = (tmp_path / "page" / "README.md").read_text()
    assert page.startswith("# In-band linearity\n")
    assert "| tt | tt, 1.8 V, 27 °C | 14.50 dB |" in page
    assert "| 11.00 dBm | 12.00 dBm | 11.00 dBm |" in page
    assert "| 9.50 dBm | 10.50 dBm | 9.50 dBm |" in page
    assert "mixer_core and ppf from their extraction" in page
    assert "make linearity" in page and "at commit " in page
    assert "3.00, 3.00 dB/dB" in page
    assert (tmp_path / "page" / "linearity.png").is_file()
    figures = (tmp_path / "page" / "results.csv").read_text().splitlines()
    assert figures[0] == "corner,gain_db,p1db_dbm,out_mv,iip3_low_dbm,iip3_high_dbm,iip3_dbm,commit,clean"
    assert figures[1].startswith("tt,14.500,") and ",11.000,12.000,11.000," in figures[1]
    assert len(figures) == 3


def refused(base, out, capsys, says):
    status = linearity.main(summary_arguments(base, out))
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert says in printed
    assert not (out / "README.md").exists()
    assert not (out / "linearity.png").exists()
    assert not (out / "results.csv").exists()


def test_summary_refuses_a_missing_run(tmp_path, capsys):
    sweep(tmp_path)
    shutil.rmtree(tmp_path / "intercept" / "spec" / "linearity" / "ss_cold_pin_-24.0_tones_2.0_window_1u")
    refused(tmp_path, tmp_path / "page", capsys, "no run of the linearity bench at ss_cold and -24 dBm")


def test_summary_refuses_a_run_that_ngspice_failed(tmp_path, capsys):
    sweep(tmp_path)
    place = tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-8.0"
    (place / "run.log").write_text("Circuit: * run at tt, 1.8 v, 27 c\ndoAnalyses: TRAN:  Timestep too small\n")
    refused(tmp_path, tmp_path / "page", capsys, "Timestep too small")


def test_summary_refuses_a_run_without_its_extraction(tmp_path, capsys):
    sweep(tmp_path)
    (tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-6.0" / "post.log").unlink()
    refused(tmp_path, tmp_path / "page", capsys, "no post.log")


def test_summary_refuses_an_unparsed_line(tmp_path, capsys):
    sweep(tmp_path)
    record = tmp_path / "intercept" / "spec" / "linearity" / "tt_pin_-20.0_tones_2.0_window_1u" / linearity.RECORD
    with open(record, "a") as out:
        out.write(" 1.3e-06 0.1 1.3e-06\n")
    refused(tmp_path, tmp_path / "page", capsys, "columns where 4 were expected")


def test_summary_refuses_products_under_the_floor(tmp_path, capsys):
    sweep(tmp_path)
    two_tone(tmp_path / "intercept" / "spec" / "linearity" / "tt_pin_-28.0_tones_2.0_window_1u", -28, 14.5, 11.0, 12.0, floor=1e-4)
    refused(tmp_path, tmp_path / "page", capsys, "at -28 dBm the +3 MHz product sits")


def test_summary_refuses_a_sweep_that_never_compresses(tmp_path, capsys):
    sweep(tmp_path)
    one_tone(tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-4.0", -4, 14.3)
    one_tone(tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-6.0", -6, 14.4)
    refused(tmp_path, tmp_path / "page", capsys, "tt: the gain falls only")


def test_summary_leaves_an_older_page_alone_when_it_fails(tmp_path, capsys):
    sweep(tmp_path)
    (tmp_path / "page").mkdir()
    (tmp_path / "page" / "README.md").write_text("# In-band linearity\n\nolder\n")
    shutil.rmtree(tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-40.0")
    assert linearity.main(summary_arguments(tmp_path, tmp_path / "page")) == 1
    assert "no run of the linearity bench at tt and -40 dBm" in capsys.readouterr().out
    assert (tmp_path / "page" / "README.md").read_text().endswith("older\n")


def test_summary_refuses_a_source_that_does_not_match_its_level(tmp_path, capsys):
    sweep(tmp_path)
    place = tmp_path / "compression" / "spec" / "linearity" / "tt_pin_-20.0"
    write_run(place, -20, 1, {4e6: 0.5}, 0.5e-6, half_source_v=2 * linearity.half_source_v(-20))
    refused(tmp_path, tmp_path / "page", capsys, "the source's half amplitude")


def test_run_folders_read_the_level_among_other_parameters(tmp_path):
    base = tmp_path / "spec" / "linearity"
    for name in ("tt_pin_-26.0_settle_0.5u_tones_2.0_window_1u", "tt_pin_-20.0", "ss_cold_pin_-23.0_tones_2.0",
                 "tt_tones_2.0", "tt_pin_high"):
        (base / name).mkdir(parents=True)
    assert sorted(linearity.run_folders(tmp_path, "tt")) == [-26.0, -20.0]
    assert sorted(linearity.run_folders(tmp_path, "ss_cold")) == [-23.0]
    assert linearity.run_folders(tmp_path, "ss") == {}


def test_bench_prints_the_run_figures(tmp_path, capsys):
    two_tone(tmp_path, -24, 14.5, 11.0, 12.0)
    assert linearity.main(["bench", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["gain_db"]) == pytest.approx(14.5, abs=1e-3)
    assert float(printed["iip3_low_dbm"]) == pytest.approx(11.0, abs=0.01)
    assert float(printed["iip3_high_dbm"]) == pytest.approx(12.0, abs=0.01)
    assert float(printed["im3_low_dbc"]) == pytest.approx(-2 * (11.0 + 24), abs=0.02)


def test_bench_fails_on_a_run_without_records(tmp_path, capsys):
    assert linearity.main(["bench", str(tmp_path)]) == 1
    assert "no settings file" in capsys.readouterr().out
