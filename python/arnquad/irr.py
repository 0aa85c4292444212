"""Image-rejection extractor"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnquad.records import RecordError, Window, on_grid, project, read_required, read_wrdata, tone_amplitude, whole_periods


@dataclass
class Rejection:
    irr_db: float
    floor_db: float
    wanted: complex
    leak: complex


def complex_if(time, i_wave, q_wave, window):
    """I + jQ on the uniform grid."""
    if len(i_wave) != len(q_wave):
        raise RecordError(f"I has {len(i_wave)} samples and Q {len(q_wave)}")
    grid, i_grid = on_grid(time, i_wave, window)
    _, q_grid = on_grid(time, q_wave, window)
    return grid, i_grid + 1j * q_grid


def rejection(wanted, image, window, if_hz):
    """Rejection of one wanted/image pair, each given as (time, I, Q): both tones' output at +IF."""
    whole_periods(window, if_hz)
    grid, z_wanted = complex_if(*wanted, window)
    image_grid, z_image = complex_if(*image, window)
    main = project(grid, z_wanted, if_hz)
    leak = project(image_grid, z_image, if_hz)
    if abs(main) == 0:
        raise RecordError("the wanted tone is absent from I + jQ")

    # Take the floor from the empty bins either side of +IF in both records
    bin_hz = 1 / window.window_s
    empty = [project(g, z, if_hz + side * bin_hz) for g, z in ((grid, z_wanted), (image_grid, z_image)) for side in (-1, 1)]
    worst_empty = max(abs(value) for value in empty)
    floor_db = math.inf if worst_empty == 0 else 20 * math.log10(abs(main) / worst_empty)
    irr_db = math.inf if abs(leak) == 0 else 20 * math.log10(abs(main) / abs(leak))
    return Rejection(irr_db, floor_db, main, leak)


def output_offset(time, i_wave, q_wave, window, if_hz):
    """DC of I and of Q over the window, the one larger in magnitude, signed."""
    whole_periods(window, if_hz)
    _, i_grid = on_grid(time, i_wave, window)
    _, q_grid = on_grid(time, q_wave, window)
    i_dc, q_dc = float(np.mean(i_grid)), float(np.mean(q_grid))
    return i_dc if abs(i_dc) >= abs(q_dc) else q_dc


def worst(rejections):
    """The lowest rejection of several records, with the lowest floor among them."""
    if not rejections:
        raise RecordError("no records")
    lowest = min(rejections, key=lambda each: each.irr_db)
    return Rejection(lowest.irr_db, min(each.floor_db for each in rejections), lowest.wanted, lowest.leak)


def floor_margin_db(result):
    """How far the rejection sits below its floor. Under 10 dB the figure is only a lower bound."""
    return result.floor_db - result.irr_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Image rejection of I + jQ from wanted and image runs")
    parser.add_argument("folder", type=Path, help="run folder with irr.txt and the wrdata records")
    parser.add_argument("pairs", nargs="*", default=["wanted.dat:image.dat"],
                        help="wanted:image record pairs, the worst taken (default wanted.dat:image.dat)")
    arguments = parser.parse_args(argv)

    try:
        settings = read_required(arguments.folder / "irr.txt", ("if_hz", "settle_s", "window_s", "half_source_v"))
        window = Window(settings["settle_s"], settings["window_s"])
        if_hz = settings["if_hz"]
        results, gains, offsets = [], [], []
        for pair in arguments.pairs:
            names = pair.split(":")
            if len(names) != 2:
                raise RecordError(f"{pair!r} is not wanted:image")
            print(f"reading {names[0]} and {names[1]}", file=sys.stderr)
            wanted, image = (read_wrdata(arguments.folder / name, ["i", "q"]) for name in names)
            results.append(rejection((wanted.time, wanted.columns["i"], wanted.columns["q"]),
                                     (image.time, image.columns["i"], image.columns["q"]), window, if_hz))
            gains.append(tone_amplitude(wanted.time, wanted.columns["i"], window, if_hz) / settings["half_source_v"])
            offsets.append(output_offset(wanted.time, wanted.columns["i"], wanted.columns["q"], window, if_hz))
    except RecordError as error:
        print(f"error: {error}")
        return 1

    # Print the worst pair
    result = worst(results)
    print(f"irr_db = {result.irr_db:.4f}")
    print(f"irr_floor_db = {result.floor_db:.4f}")
    print(f"floor_margin_db = {floor_margin_db(result):.4f}")
    print(f"gain_db = {20 * math.log10(min(gains)):.4f}")
    print(f"offset_mv = {1e3 * max(abs(value) for value in offsets):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
