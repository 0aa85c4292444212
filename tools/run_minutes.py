"""CPU minutes of each bench in a sign-off run

Each run of a bench is one single-threaded ngspice process (a command bench runs its
decks one after another) in a folder of its own, so
the time from its command file to the last file it wrote is its CPU time, give or
take the machine's load.
"""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    # A deck's run starts with run.log.cmd, a command bench's with command.log.cmd
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).is_file()]
    if not starts:
        raise SystemExit(f"error: {folder} has neither run.log.cmd nor command.log.cmd")
    start = starts[0]
    return max(path.stat().st_mtime for path in folder.iterdir()) - start.stat().st_mtime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="a sign-off output folder, such as build/signoff/arnquad")
    arguments = parser.parse_args(argv)

    benches = sorted(path for path in (arguments.out / "spec").iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"error: no bench folders under {arguments.out / 'spec'}")
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    total = 0.0
    for bench in benches:
        runs = [run_seconds(point) for point in sorted(bench.iterdir()) if point.is_dir()]
        total += sum(runs)
        print(f"| {bench.name} | {len(runs)} | {sum(runs) / 60:.1f} |")
    print(f"| all | | {total / 60:.1f} |")


if __name__ == "__main__":
    sys.exit(main())
