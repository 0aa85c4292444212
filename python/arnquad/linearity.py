"""In-band compression and third-order intercept"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnquad.irr import complex_if
from arnquad.records import RecordError, Window, load, project, whole_periods

SETTINGS = "linearity.txt"
RECORD = "linearity.dat"
REQUIRED = ("if_hz_1", "if_hz_2", "tones", "pin_dbm", "settle_s", "window_s", "half_source_v")
SOURCE_OHMS = 100
COMPRESSION_DB = 1.0
THIRD_ORDER = 3.0

# A residue 15 dB under a product moves it by 1.7 dB at most, and its IIP3 by 0.9 dB
FLOOR_MARGIN_DB = 15.0

# Wide enough for the floor's residue and a little fifth order, narrow enough to refuse a product
# that the floor (1 dB per dB) or the fifth order (5 dB per dB) rules
SLOPE_TOLERANCE = 0.5


class LinearityError(ValueError):
    pass


@dataclass
class Point:
    """One run's I + jQ at the tones, the third-order products and the floor, peak volts."""
    pin_dbm: float
    tones: int
    half_source_v: float
    window_s: float
    first: float
    second: float = 0.0
    low_product: float = 0.0
    high_product: float = 0.0
    floor: float = 0.0

    @property
    def gain_db(self):
        return db(self.first / self.half_source_v)

    @property
    def iip3_low_dbm(self):
        """This level's intercept from the +3 MHz product against the tone beside it."""
        return self.pin_dbm + db(self.first / self.low_product) / 2

    @property
    def iip3_high_dbm(self):
        """This level's intercept from the +6 MHz product against the tone beside it."""
        return self.pin_dbm + db(self.second / self.high_product) / 2


@dataclass
class Intercept:
    iip3_low_dbm: float
    iip3_high_dbm: float
    low_steps: list
    high_steps: list
    low_fit: float
    high_fit: float
    least_margin_db: float
    low_each: list
    high_each: list

    @property
    def iip3_dbm(self):
        return min(self.iip3_low_dbm, self.iip3_high_dbm)


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def half_source_v(pin_dbm):
    """Half the open-circuit amplitude of a 100 ohm source with pin_dbm available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10)) / 2


# One run

def measure(settings, time, i_wave, q_wave):
    """Project I + jQ onto the tones, the third-order products and the bins beyond them."""
    window = Window(settings["settle_s"], settings["window_s"])
    tones = settings["tones"]
    if tones not in (1, 2):
        raise RecordError(f"tones is {tones:g}, where the bench drives one or two")
    grid, signal = complex_if(time, i_wave, q_wave, window)

    def amplitude(frequency_hz):
        whole_periods(window, frequency_hz)
        return abs(project(grid, signal, frequency_hz))

    first_hz, second_hz = settings["if_hz_1"], settings["if_hz_2"]
    point = Point(settings["pin_dbm"], int(tones), settings["half_source_v"], window.window_s, amplitude(first_hz))
    if point.first == 0:
        raise RecordError(f"the tone at {first_hz / 1e6:g} MHz is absent from I + jQ")
    if tones == 1:
        return point

    # Take the floor from one bin beyond each product, away from the tones
    spacing = second_hz - first_hz
    low_hz, high_hz = first_hz - spacing, second_hz + spacing
    point.second = amplitude(second_hz)
    point.low_product = amplitude(low_hz)
    point.high_product = amplitude(high_hz)
    point.floor = max(amplitude(low_hz - spacing), amplitude(high_hz + spacing))
    return point


def read_point(folder):
    settings, record = load(folder, SETTINGS, RECORD, ["i", "q"], REQUIRED)
    return measure(settings, record.time, record.columns["i"], record.columns["q"])


# Compression

def compression(points):
    """Input 1 dB compression point in dBm, and the output amplitude there in volts.

    The lowest level is the small-signal reference, and the point is interpolated linearly
    in dB between the last level above the 1 dB line and the first on or under it.
    """
    points = sorted(points, key=lambda point: point.pin_dbm)
    if len(points) < 2:
        raise LinearityError("compression needs at least two levels")
    target = points[0].gain_db - COMPRESSION_DB
    for below, above in zip(points, points[1:]):
        if above.gain_db <= target:
            share = (below.gain_db - target) / (below.gain_db - above.gain_db)
            pin = below.pin_dbm + share * (above.pin_dbm - below.pin_dbm)
            return pin, half_source_v(pin) * 10 ** (target / 20)
    raise LinearityError(f"the gain falls only {points[0].gain_db - points[-1].gain_db:.2f} dB from {points[0].pin_dbm:g} "
                         f"to {points[-1].pin_dbm:g} dBm, short of {COMPRESSION_DB:g} dB; add higher levels")


# Intercept

def slopes(levels, values):
    """dB per dB between neighbouring levels, and the least-squares slope over them all."""
    steps = [(b - a) / (q - p) for p, q, a, b in zip(levels, levels[1:], values, values[1:])]
    return steps, float(np.polyfit(levels, values, 1)[0])


def intercept(points):
    """IIP3 from each product against its neighbouring tone, the mean over the levels.

    The mean of pin + (tone - product) / 2 is where a line of slope 1 through the tones and
    one of slope 3 through the products, each fitted over the levels, cross.
    """
    points = sorted(points, key=lambda point: point.pin_dbm)
    if len(points) < 2:
        raise LinearityError("the intercept needs at least two levels")
    if len({point.pin_dbm for point in points}) < len(points):
        raise LinearityError("two runs share a level")

    # Refuse any level whose products sit near the floor
    margins = []
    for point in points:
        for name, product in (("+3 MHz", point.low_product), ("+6 MHz", point.high_product)):
            margin = db(product / point.floor) if point.floor > 0 else math.inf
            if margin < FLOOR_MARGIN_DB:
                raise LinearityError(f"at {point.pin_dbm:g} dBm the {name} product sits {margin:.1f} dB over the floor, "
                                     f"under {FLOOR_MARGIN_DB:g} dB; raise the level")
            margins.append(margin)

    levels = [point.pin_dbm for point in points]
    low = [db(point.low_product) for point in points]
    high = [db(point.high_product) for point in points]
    low_each = [point.iip3_low_dbm for point in points]
    high_each = [point.iip3_high_dbm for point in points]
    low_steps, low_fit = slopes(levels, low)
    high_steps, high_fit = slopes(levels, high)
    result = Intercept(float(np.mean(low_each)), float(np.mean(high_each)), low_steps, high_steps, low_fit, high_fit,
                       min(margins), low_each, high_each)

    # Check that both products grow as third-order ones
    for name, steps in (("+3 MHz", low_steps), ("+6 MHz", high_steps)):
        if any(abs(step - THIRD_ORDER) > SLOPE_TOLERANCE for step in steps):
            raise LinearityError(f"the {name} product rises {', '.join(f'{step:.2f}' for step in steps)} dB per dB between "
                                 f"levels, not {THIRD_ORDER:g} +/- {SLOPE_TOLERANCE:g}, so it is not a third-order product alone")
    return result


# Run folders

def run_folders(out, corner):
    """Each run folder of the bench at one corner, by the level in its name (CORNER_NAME_VALUE...)."""
    found = {}
    for place in sorted(Path(out).glob(f"spec/linearity/{corner}_*/")):
        rest = place.name.removeprefix(corner)
        pairs = re.findall(r"_([A-Za-z]\w*?)_([^_]+)", rest)
        if "".join(f"_{name}_{value}" for name, value in pairs) != rest or "pin" not in dict(pairs):
            continue
        try:
            found[float(dict(pairs)["pin"])] = place
        except ValueError:
            continue
    return found


def check_logs(place):
    """Refuse a run that ngspice or the bench's extractor reported as failed."""
    log, post = place / "run.log", place / "post.log"
    if not log.is_file():
        raise LinearityError(f"{place}: no run.log")
    failed = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if re.search(r"\berror\b|abort|too small", line, re.IGNORECASE)]
    if failed:
        raise LinearityError(f"{log}: {failed[0]}")
    if not post.is_file():
        raise LinearityError(f"{place}: no post.log, so the run's extraction did not run")
    failed = [line.strip() for line in post.read_text(errors="replace").splitlines() if line.startswith("error")]
    if failed:
        raise LinearityError(f"{post}: {failed[0]}")


def corner_conditions(place):
    """The process, supply and temperature from the title that signoff gives the run."""
    for line in (place / "run.log").read_text(errors="replace").splitlines():
        if line.startswith("Circuit: * run at "):
            text = line.removeprefix("Circuit: * run at ").strip()
            text = re.sub(r"(-?[\d.]+) v\b", r"\1 V", text)
            return re.sub(r"(-?[\d.]+) c\b", r"\1 °C", text)
    raise LinearityError(f"{place / 'run.log'}: no 'Circuit: * run at' line")


def extracted_cells(place):
    """The cells that the run simulated from their extraction."""
    path = place / "cells.spice"
    if not path.is_file():
        raise LinearityError(f"{place}: no cells.spice")
    return sorted(re.findall(r"^\* (\w+), extracted by ", path.read_text(), re.MULTILINE))


@dataclass
class Sweep:
    points: list
    conditions: str
    extracted: list
    seconds: float


def read_sweep(out, corner, levels, tones):
    """Every level asked for, or an error naming the first run that is missing or failed."""
    found = run_folders(out, corner)
    points, conditions, extracted, seconds = [], set(), set(), 0.0
    for level in levels:
        if level not in found:
            raise LinearityError(f"{out}: no run of the linearity bench at {corner} and {level:g} dBm")
        place = found[level]
        check_logs(place)
        try:
            point = read_point(place)
        except RecordError as error:
            raise LinearityError(f"{place}: {error}") from None
        if point.tones != tones or point.pin_dbm != level:
            raise LinearityError(f"{place}: the run holds {point.tones} tones at {point.pin_dbm:g} dBm, not {tones} at {level:g} dBm")
        if abs(point.half_source_v / half_source_v(level) - 1) > 1e-4:
            raise LinearityError(f"{place}: the source's half amplitude is {point.half_source_v:.6g} V, where "
                                 f"{level:g} dBm available from 100 ohm gives {half_source_v(level):.6g} V")
        points.append(point)
        conditions.add(corner_conditions(place))
        extracted.add(tuple(extracted_cells(place)))
        seconds += run_seconds(place)
    if len(conditions) > 1 or len(extracted) > 1:
        raise LinearityError(f"{out}: the runs at {corner} differ in their conditions or extracted cells")
    return Sweep(points, conditions.pop(), list(extracted.pop()), seconds)


def run_seconds(place):
    """From the run's command file to the last file it wrote: its CPU time, as ngspice runs on one thread."""
    start = place / "run.log.cmd"
    if not start.is_file():
        raise LinearityError(f"{place}: no run.log.cmd")
    return max(path.stat().st_mtime for path in place.iterdir()) - start.stat().st_mtime


def commit_state(root, own_files):
    """The commit, and whether the tree is clean apart from the page's own files."""
    try:
        git = lambda *words: subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True).stdout.strip()
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", ".", *(f":!{path}" for path in own_files))
    except (OSError, subprocess.CalledProcessError) as error:
        raise LinearityError(f"git cannot give the commit: {error}") from None
    return head, not changed


# Page

def plot(results, path):
    """Output against input power at each corner: the tone and both products, with the fits."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(results), figsize=(4.4 * len(results), 3.8), sharey=True, squeeze=False)
    for axis, (corner, result) in zip(axes[0], results.items()):
        single, double, iip3 = result["compression"].points, result["intercept"].points, result["iip3"]
        axis.plot([point.pin_dbm for point in single], [db(point.first) for point in single], "o-", ms=4, color="C0",
                  label="tone, one-tone sweep")
        axis.plot([point.pin_dbm for point in double], [db(point.first) for point in double], "s", ms=5, mfc="none",
                  color="C0", label="tone at +4 MHz, two tones")
        axis.plot([point.pin_dbm for point in double], [db(point.low_product) for point in double], "v", color="C3",
                  label="product at +3 MHz")
        axis.plot([point.pin_dbm for point in double], [db(point.high_product) for point in double], "^", color="C1",
                  label="product at +6 MHz")

        # Draw the fits of slope 1 and 3 out to the intercepts
        span = np.array([single[0].pin_dbm, max(iip3.iip3_low_dbm, iip3.iip3_high_dbm) + 3])
        tone = np.mean([db(point.first) - point.pin_dbm for point in double])
        axis.plot(span, tone + span, ":", color="C0", lw=1)
        for attribute, color in (("low_product", "C3"), ("high_product", "C1")):
            offset = np.mean([db(getattr(point, attribute)) - THIRD_ORDER * point.pin_dbm for point in double])
            axis.plot(span, offset + THIRD_ORDER * span, ":", color=color, lw=1)
        axis.axvline(result["p1db"], color="grey", lw=0.8)
        axis.set_title(f"{corner}: P1dB {result['p1db']:.1f} dBm, IIP3 {iip3.iip3_dbm:.1f} dBm", fontsize=9)
        axis.set_xlabel("available power per tone (dBm)")
        axis.set_ylim(min(db(point.low_product) for point in double) - 10, tone + span[1] + 5)
        axis.grid(True, lw=0.3)
    axes[0][0].set_ylabel("differential output amplitude (dBV)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def listing(values, unit=""):
    return ", ".join(f"{value:g}" for value in values) + unit


def results_csv(results, head, clean):
    """The page's figures, one corner a line, for the datasheet."""
    lines = ["corner,gain_db,p1db_dbm,out_mv,iip3_low_dbm,iip3_high_dbm,iip3_dbm,commit,clean"]
    for corner, result in results.items():
        iip3 = result["iip3"]
        lines.append(f"{corner},{result['compression'].points[0].gain_db:.3f},{result['p1db']:.3f},{1e3 * result['swing']:.1f},"
                     f"{iip3.iip3_low_dbm:.3f},{iip3.iip3_high_dbm:.3f},{iip3.iip3_dbm:.3f},{head},{str(clean).lower()}")
    return "\n".join(lines) + "\n"


def page_text(results, arguments, extracted, head, clean, seconds, runs, drawn):
    corners = list(results)
    cells = " and ".join(extracted) if extracted else "no cell"
    lines = ["# In-band linearity", "",
             "These are transient figures of the whole down-converter in transistors at 433.92 MHz, without mismatch. "
             f"The runs simulate {cells} from {'their' if len(extracted) > 1 else 'its'} extraction (capacitance only) and "
             "every other cell from its schematic. The source is 100 ohm differential, every input power is the available "
             "power of one tone, and the conversion gain is that of I + jQ at the tone's IF over half the source's "
             "open-circuit amplitude, as in the conversion bench.", "",
             "| Corner | Conditions | Small-signal gain | Input P1dB | Output at P1dB | IIP3, +3 MHz product | IIP3, +6 MHz product | IIP3 |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        iip3 = result["iip3"]
        lines.append(f"| {corner} | {result['compression'].conditions} | {result['compression'].points[0].gain_db:.2f} dB | "
                     f"{result['p1db']:.2f} dBm | {1e3 * result['swing']:.0f} mV | {iip3.iip3_low_dbm:.2f} dBm | "
                     f"{iip3.iip3_high_dbm:.2f} dBm | {iip3.iip3_dbm:.2f} dBm |")
    lines += ["", "The output at P1dB is the peak differential amplitude of I (and of Q) at the tone's IF. "
              "IIP3 is the worse of the two products' figures.", "",
              "## Method", "",
              f"Compression is measured with one tone at LO + 4 MHz at {listing(arguments.compression_levels, ' dBm')}. "
              f"I + jQ is projected onto +4 MHz over {results[corners[0]]['compression'].points[0].window_s * 1e6:g} us "
              f"after 0.2 us of settling. The gain at {arguments.compression_levels[0]:g} dBm is the small-signal "
              "reference, and the 1 dB point is interpolated linearly in dB between the two levels that bracket it.", "",
              f"The intercept is measured with two tones at LO + 4 and LO + 5 MHz, at {listing(arguments.intercept_levels, ' dBm')} "
              f"each. I + jQ is projected over {results[corners[0]]['intercept'].points[0].window_s * 1e6:g} us after 0.2 us "
              "of settling onto the tones and onto the third-order products at +3 MHz (taken against the tone at +4 MHz) and "
              "+6 MHz (against the tone at +5 MHz). Each product's IIP3 is the mean of pin + (tone - product) / 2 over the "
              "levels, which is where the fitted lines of slope 1 and 3 cross. The floor is the larger of the bins at +2 and "
              f"+7 MHz, and every product must sit at least {FLOOR_MARGIN_DB:g} dB above it. Those bins also hold the "
              "fifth-order products, which can only raise the estimate.", "",
              "## Slope check", "",
              f"Both products must rise by {THIRD_ORDER:g} +/- {SLOPE_TOLERANCE:g} dB per dB between neighbouring levels. "
              "The fitted slope is the least-squares slope over all levels, and the IIP3 of each level is "
              "pin + (tone - product) / 2 at that level alone.", "",
              "| Corner | +3 MHz product, between levels | +6 MHz product, between levels | Fitted slopes | "
              "IIP3 of each level, +3 MHz product | IIP3 of each level, +6 MHz product | Least floor margin |",
              "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        iip3 = result["iip3"]
        steps = lambda values: ", ".join(f"{value:.2f}" for value in values)
        lines.append(f"| {corner} | {steps(iip3.low_steps)} dB/dB | {steps(iip3.high_steps)} dB/dB | "
                     f"{iip3.low_fit:.2f} and {iip3.high_fit:.2f} dB/dB | {steps(iip3.low_each)} dBm | "
                     f"{steps(iip3.high_each)} dBm | {iip3.least_margin_db:.1f} dB |")
    lines += ["", "Where a fitted slope is under 3, that product's IIP3 grows with the level, as the IIP3 of each level "
              "shows, so the figures hold for these levels and not beyond them. Lower levels would bring the products "
              "closer to the floor, whose residue scales with the tones.", "", "## Gain at each level", "",
              "| Corner | " + " | ".join(f"{level:g} dBm" for level in arguments.compression_levels) + " |",
              "|---|" + "---|" * len(arguments.compression_levels)]
    for corner, result in results.items():
        points = result["compression"].points
        lines.append(f"| {corner} | " + " | ".join(f"{point.gain_db - points[0].gain_db:+.2f} dB" for point in points) + " |")
    if drawn:
        lines += ["", "![Output against input power](linearity.png)", "",
                  "The dotted lines are the fits of slope 1 and 3, and the grey line marks the input P1dB."]
    lines += ["", "## How it was made", "",
              f"`python3 -m arnquad.linearity summary` wrote this page from {runs} runs of the linearity bench, "
              f"{seconds / 60:.1f} CPU minutes of simulation, at commit {head} "
              f"{'with a clean tree' if clean else 'with uncommitted changes in the tree'}. `make linearity` makes it again "
              "with these commands:", "",
              "```", *arguments.commands, "```", ""]
    return "\n".join(lines)


def summary(arguments):
    root = Path(arguments.root).resolve()
    out = Path(arguments.out)
    results, extracted = {}, set()
    for corner in arguments.corners:
        print(f"reading the runs at {corner}", flush=True)
        single = read_sweep(arguments.compression, corner, arguments.compression_levels, 1)
        double = read_sweep(arguments.intercept, corner, arguments.intercept_levels, 2)
        try:
            p1db, swing = compression(single.points)
            iip3 = intercept(double.points)
        except LinearityError as error:
            raise LinearityError(f"{corner}: {error}") from None
        results[corner] = {"compression": single, "intercept": double, "p1db": p1db, "swing": swing, "iip3": iip3}
        extracted |= {tuple(single.extracted), tuple(double.extracted)}
        print(f"{corner}: p1db_dbm = {p1db:.2f}, out_mv = {1e3 * swing:.1f}, iip3_low_dbm = {iip3.iip3_low_dbm:.2f}, "
              f"iip3_high_dbm = {iip3.iip3_high_dbm:.2f}, slopes {iip3.low_fit:.2f} and {iip3.high_fit:.2f} dB/dB")
    if len(extracted) > 1:
        raise LinearityError("the sweeps differ in the cells they simulate from extraction")
    seconds = sum(result[name].seconds for result in results.values() for name in ("compression", "intercept"))
    runs = sum(len(result[name].points) for result in results.values() for name in ("compression", "intercept"))

    # Write the plot and page only once every figure is in hand
    page, picture, figures = out / "README.md", out / "linearity.png", out / "results.csv"
    own_files = [path.resolve().relative_to(root) if path.resolve().is_relative_to(root) else path
                 for path in (page, picture, figures)]
    head, clean = commit_state(root, own_files)
    out.mkdir(parents=True, exist_ok=True)
    try:
        import matplotlib  # noqa: F401
        drawn = True
    except ImportError:
        print("matplotlib is not installed, so the page has no plot")
        drawn = False
    picture.unlink(missing_ok=True)
    if drawn:
        plot(results, picture)
    figures.write_text(results_csv(results, head, clean))
    page.write_text(page_text(results, arguments, list(extracted.pop()), head, clean, seconds, runs, drawn))
    print(f"wrote {page}, {figures}" + (f" and {picture}" if drawn else ""))
    return 0


# Command line

def bench(folder):
    """Figures of one run, for signoff's table."""
    point = read_point(folder)
    print(f"gain_db = {point.gain_db:.4f}")
    print(f"out_mv = {1e3 * point.first:.4f}")
    if point.tones == 2:
        print(f"im3_low_dbc = {db(point.low_product / point.first):.4f}")
        print(f"im3_high_dbc = {db(point.high_product / point.second):.4f}")
        print(f"iip3_low_dbm = {point.iip3_low_dbm:.4f}")
        print(f"iip3_high_dbm = {point.iip3_high_dbm:.4f}")
        print(f"floor_margin_db = {db(min(point.low_product, point.high_product) / point.floor):.4f}")
    return 0


def levels(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of levels with commas between them") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band compression and intercept of the linearity bench")
    commands = parser.add_subparsers(dest="command", required=True)
    bench_parser = commands.add_parser("bench", help="figures of one run, as the bench's post script")
    bench_parser.add_argument("folder", type=Path, help="run folder with linearity.txt and linearity.dat")
    summary_parser = commands.add_parser("summary", help="the page from a one-tone sweep and two-tone runs")
    summary_parser.add_argument("--compression", type=Path, required=True, help="signoff sim folder of the one-tone sweep")
    summary_parser.add_argument("--intercept", type=Path, required=True, help="signoff sim folder of the two-tone runs")
    summary_parser.add_argument("--corners", type=lambda text: text.split(","), required=True, help="with commas between them")
    summary_parser.add_argument("--compression-levels", type=levels, required=True, help="dBm, with commas between them")
    summary_parser.add_argument("--intercept-levels", type=levels, required=True, help="dBm, with commas between them")
    summary_parser.add_argument("--command", dest="commands", action="append", default=[], help="a command that made the runs")
    summary_parser.add_argument("--root", default=".", help="the project's root, for its commit")
    summary_parser.add_argument("--out", type=Path, required=True, help="folder of the page")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            return bench(arguments.folder)
        return summary(arguments)
    except (RecordError, LinearityError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
