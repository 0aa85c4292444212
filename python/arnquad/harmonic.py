"""Harmonic-response extractor"""

import argparse
import sys
from pathlib import Path

from arnquad.irr import floor_margin_db, rejection
from arnquad.records import RecordError, Window, read_required, read_wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description="How far a tone at a harmonic of the LO sits below the wanted tone in I + jQ")
    parser.add_argument("folder", type=Path, help="run folder with harmonic.txt, wanted.dat and harmonic.dat")
    arguments = parser.parse_args(argv)

    try:
        settings = read_required(arguments.folder / "harmonic.txt", ("if_hz", "settle_s", "window_s", "order"))
        window = Window(settings["settle_s"], settings["window_s"])
        order = int(settings["order"])
        if order != settings["order"] or order < 2:
            raise RecordError(f"order {settings['order']} is not a harmonic")
        print("reading wanted.dat and harmonic.dat", file=sys.stderr)
        wanted, harmonic = (read_wrdata(arguments.folder / name, ["i", "q"]) for name in ("wanted.dat", "harmonic.dat"))
        result = rejection((wanted.time, wanted.columns["i"], wanted.columns["q"]),
                           (harmonic.time, harmonic.columns["i"], harmonic.columns["q"]), window, settings["if_hz"])
    except RecordError as error:
        print(f"error: {error}")
        return 1

    # Print both tones' output at +IF as a rejection, with its floor
    print(f"h{order}_db = {result.irr_db:.4f}")
    print(f"h{order}_floor_db = {result.floor_db:.4f}")
    print(f"h{order}_floor_margin_db = {floor_margin_db(result):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
