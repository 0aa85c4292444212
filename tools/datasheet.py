"""Arnquad datasheet"""

import argparse
import csv
import datetime
import functools
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")
SOURCES = {
    frozenset(): "schematic",
    frozenset({"ppf"}): "extracted filter",
    frozenset({"mixer_core"}): "extracted switch core",
    frozenset({"ppf", "mixer_core"}): "extracted core",
}
CONFIGS = ("arnquad", "ppf", "mixer_core", "lna")
PLOTS = ("gain_if.png", "irr_band.png", "irr_draws.png", "lna_band.png")
FLOOR_MARGIN_DB = 10.0
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

TITLES = {
    "irr_typical": "Image rejection, no mismatch",
    "irr_mismatch": "Image rejection, worst mismatch sample",
    "conversion_gain": "Conversion gain at 4 MHz IF",
    "conversion_gain_300": "Conversion gain, LO at 300 MHz",
    "conversion_gain_930": "Conversion gain, LO at 930 MHz",
    "if_bandwidth": "IF bandwidth, -3 dB",
    "phase_margin": "Phase margin, worst of four loops",
    "power_up": "Power-up settling, every output within 20 mV of VCM's final value, from the start of a 1 us "
                "supply ramp (the later of that and a start with outputs at VDD)",
    "supply_rejection": "Supply rejection at 1 MHz, worst sample",
    "supply_current": "Supply current, LO at 915 MHz",
    "noise_figure": "Noise figure, double sideband, an estimate",
    "model_agreement": "Model image rejection less the transistors'",
    "lo_phase_gap": "LO phase gap at the switch threshold, 930 MHz",
    "output_offset": "Output offset, worst sample",
    "ppf_rejection": "Filter wrong-sequence rejection, 300 to 930 MHz",
    "iq_spread": "Switch core I/Q on-resistance spread",
    "irr_floor_margin_typical": "Image-rejection floor less the figure, no mismatch",
    "irr_floor_margin": "Image-rejection floor less the figure, worst sample",
    "model_floor_margin": "Model and transistors below their floors, least",
    "erf_abs": "Model RF quadrature error, magnitude",
    "noise_budget_typical": "Noise figure, double sideband, an estimate, budget at tt",
    "noise_budget": "Noise figure, double sideband, an estimate, budget at every corner",
    "receiver_nf": "Receiver noise figure, LNA and down-converter, an estimate",
    "receiver_irr": "Receiver image rejection, LNA and down-converter",
    "receiver_irr_floor_margin": "Receiver image-rejection floor less the figure",
    "lna_s11": "LNA input match S11, 300 to 930 MHz",
    "lna_nf": "LNA noise figure, high gain, 300 to 930 MHz, at tt",
    "lna_nf_corners": "LNA noise figure, high gain, 300 to 930 MHz",
    "lna_gain": "LNA gain into the down-converter, high gain",
    "lna_gain_receiver": "LNA gain less the receiver's need",
    "lna_step": "LNA gain step between modes",
    "lna_step_dc": "LNA drains' DC change between modes",
    "lna_balance": "LNA output amplitude balance",
    "lna_balance_phase": "LNA output phase balance",
    "lna_iip3": "LNA IIP3, low gain",
    "lna_cm_margin": "LNA common-mode loop phase margin",
    "lna_startup": "LNA power-up settling",
    "lna_current": "LNA supply current",
}

# Commands that make each input in its default folder
COMMANDS = {
    "arnquad": "signoff run signoff/arnquad.toml -j 8",
    "ppf": "signoff run signoff/ppf.toml",
    "mixer_core": "signoff run signoff/mixer_core.toml",
    "lna": "signoff run signoff/lna.toml",
    "schematic": "signoff sim signoff/arnquad.toml irr conversion psrr current stability startup noise lo_drive "
                 "--schematic -j 8 --out build/signoff/datasheet-schematic",
    "schematic-ppf": "signoff sim signoff/ppf.toml rejection --schematic --out build/signoff/datasheet-schematic-ppf",
    "schematic-mixer_core": "signoff sim signoff/mixer_core.toml ron --schematic --out build/signoff/datasheet-schematic-mixer_core",
    "conversion": "signoff sim signoff/arnquad.toml conversion --corner tt --at temp=27 --at flo=433.92e6 "
                  "--out build/signoff/datasheet-conversion",
    "band": "signoff sim signoff/arnquad.toml irr --corner tt,ss_cold,ff_hot --samples 0 "
            "--at flo=300e6,433.92e6,930e6 -j 2 --out build/signoff/datasheet-band",
    "lo_load": "signoff sim signoff/arnquad.toml lo_drive --corner tt,ss_cold,ff_hot --at flo=915e6 "
               "--out build/signoff/datasheet-lo",
    "harmonic": "signoff sim signoff/arnquad.toml receiver_h3 --corner tt --out build/signoff/datasheet-harmonic",
    "model": "make model",
}
RECORD = "record.json"
RECORD_KEYS = {"commit": str, "clean": bool, "command": str, "started": str, "finished": str, "exit_status": int}
LO_LOAD_HZ = 915e6

SCHEMATIC_ROLES = {
    "arnquad": "whole circuit, drawn cells from their schematics",
    "ppf": "polyphase filter from its schematic",
    "mixer_core": "switch core from its schematic",
}

LNA_PORTS = {
    "VDD": ("supply", "As the down-converter's"),
    "VSS": ("supply", "Ground"),
    "RFIN": ("input", "Single-ended RF from a 50 ohm antenna match, 300 to 930 MHz, AC-coupled on chip"),
    "OUTP": ("output", "Differential RF to RFP, in phase with RFIN at low frequency"),
    "OUTN": ("output", "Differential RF to RFN"),
    "IREF": ("input", "Reference current, 10 uA into the pin, its own"),
    "HG": ("input", "Gain mode: high gain at VDD, low gain at VSS"),
}

# Rows that the model also predicts: the model file and its column
MODEL_FIGURES = {
    "irr_typical": ("band", "irr_model_db"),
    "irr_mismatch": ("draws", "irr_model_db"),
    "noise_figure": ("band", "nf_dsb_estimate_db"),
    "noise_budget_typical": ("band", "nf_dsb_estimate_db"),
    "noise_budget": ("band", "nf_dsb_estimate_db"),
}

PORTS = {
    "VDD": ("supply", "1.62 to 1.98 V, shared with the microcontroller's digital core"),
    "VSS": ("supply", "Ground"),
    "RFP": ("input", "RF, positive side, 300 to 930 MHz, AC-coupled on chip"),
    "RFN": ("input", "RF, negative side"),
    "LO0": ("input", "LO phase 0, rail to rail, 25% duty cycle"),
    "LO90": ("input", "LO phase 90, a quarter period after LO0"),
    "LO180": ("input", "LO phase 180, half a period after LO0"),
    "LO270": ("input", "LO phase 270, three quarters of a period after LO0"),
    "IREF": ("input", "Reference current, 10 uA into the pin"),
    "IP": ("output", "In-phase IF, positive side, common mode VCM (0.45 V at 1.8 V)"),
    "IN": ("output", "In-phase IF, negative side"),
    "QP": ("output", "Quadrature IF, positive side"),
    "QN": ("output", "Quadrature IF, negative side"),
}


class InputError(Exception):
    pass


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.replace(",", " ").split()[0]

    @property
    def conditions(self):
        return self.where[len(self.corner):].lstrip(" ,")

    @property
    def folder(self):
        # signoff names each run's folder after its point in this way
        return re.sub(r"[^\w.+-]", "_", self.where)


@dataclass
class Row:
    name: str
    config: str
    about: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False
    locked: bool = False
    reason: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def title(self):
        if self.name in TITLES:
            return TITLES[self.name]
        return re.split(r" \(|, ", self.about or self.name)[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: list
    decks: dict


@dataclass
class Run:
    label: str
    role: str
    folder: Path
    command: str
    values: list = None
    report: dict = None
    record: dict = None

    @property
    def ran(self):
        return self.values is not None


# Reading the sign-off outputs

def read_values(path):
    """Read a spec/values.csv that signoff wrote, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != VALUES_HEADER:
        raise InputError(f"{path}:1: the header must read {','.join(VALUES_HEADER)}")
    values = []
    for number, words in enumerate(lines[1:], 2):
        if not words:
            continue
        if len(words) != len(VALUES_HEADER):
            raise InputError(f"{path}:{number}: {len(words)} fields where {len(VALUES_HEADER)} were expected")
        row, where, text, unit, netlist = (word.strip() for word in words)
        if not row or not where:
            raise InputError(f"{path}:{number}: a row name and a point are needed")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: value {text!r} is not a number") from None
        if math.isnan(value):
            raise InputError(f"{path}:{number}: value is not a number")
        if netlist not in NETLISTS:
            raise InputError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file; the folder must be the output of a whole signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "version"):
        if key not in report:
            raise InputError(f"{path}: no {key!r}")
    return report


def read_record(folder):
    """The record that tools/datasheet.py runs left beside a run, or None where there is none."""
    path = Path(folder) / RECORD
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise InputError(f"{path}: not a table of keys")
    for key, kind in RECORD_KEYS.items():
        if key not in record:
            raise InputError(f"{path}: no {key!r}")
        if type(record[key]) is not kind:
            raise InputError(f"{path}: {key} is {record[key]!r}, not a {kind.__name__}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", record["commit"]):
        raise InputError(f"{path}: commit {record['commit']!r} is not a commit")

    # Hold the record to the folder it lies in, so a copied record cannot vouch for another run
    out = out_folder(shlex.split(record["command"]))
    if out is None or (ROOT / out).resolve() != Path(folder).resolve():
        raise InputError(f"{path}: the recorded command writes {out or 'no known folder'}, not {rel(folder)}")
    return record


def out_folder(words):
    """The folder that a signoff command writes: its --out, else signoff's default."""
    if "--out" in words[:-1]:
        return words[words.index("--out") + 1]
    if words[:2] in (["signoff", "run"], ["signoff", "sim"]) and len(words) > 2:
        return f"build/signoff/{Path(words[2]).stem}"
    return None


def read_toml(path, seen=None):
    seen = seen if seen is not None else []
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        return []
    seen.append(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    parts = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts += read_toml(include, seen)
    return parts + [(path, data)]


def read_config(path):
    parts = read_toml(path)
    corners = [corner for _, data in parts for corner in data.get("corner", [])]
    names = [corner["name"] for corner in corners]
    rows = []
    for source, data in parts:
        for spec in data.get("spec", []):
            row = Row(spec["name"], Path(path).stem, spec.get("about", ""), spec.get("figure", ""), spec.get("unit", ""),
                      spec.get("min"), spec.get("max"), list(spec.get("corners", [])), spec.get("samples", 0),
                      spec.get("stretch", False), source.name.endswith(".limits.toml"), spec.get("reason", ""))
            if not row.corners:
                row.corners = ["tt"] if row.samples and "tt" in names else list(names)
            rows.append(row)
    decks = {bench["name"]: bench.get("deck") for _, data in parts for bench in data.get("bench", [])}
    return Config(Path(path).stem, Path(path), corners, rows, decks)


def read_pending(path):
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append((key, reason.strip()))
    return items


def read_printed(path):
    """Figures that a bench or its script printed as 'name = number'."""
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def product_share_text(run):
    """The product term's share of the model's leak on the mismatch samples of the whole run."""
    if not run.ran:
        return f"Run {run.label} is missing, so the product term's share on its samples is not shown."
    shares = []
    for folder in sorted((run.folder / "spec" / "model").glob("*_sample_*")):
        printed = read_printed(folder / "command.log")
        if "product_share_pct" not in printed:
            raise InputError(f"{folder}/command.log: the model printed no product_share_pct")
        shares.append(printed["product_share_pct"])
    if not shares:
        return f"Run {run.label} holds no model run on a mismatch sample, so the product term's share is not shown."
    return (f"On the {len(shares)} mismatch samples of run {run.label} the product term is {min(shares):.1f} to "
            f"{max(shares):.1f}% of the leak, the ratio of |eRF eLO / 2| to |eRF eLO / 2 + eMIX|.")


def deck_parameter(deck, name):
    """A parameter's value as the run's deck sets it: the point's own, else the bench's."""
    text = Path(deck).read_text(errors="replace")
    head, _, body = text.partition(".include cells.spice")
    for part in (head, body):
        match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", part)
        if match:
            return float(match.group(1))
    raise InputError(f"{deck}: no .param {name}")


@functools.lru_cache
def extracted_cells(path):
    return frozenset(re.findall(r"(?m)^\* (\w+), extracted", path.read_text(errors="replace")))


def source_of(run, row, value):
    # Read the run's own cell netlist, because the netlist column of values.csv says schematic
    # for every row of a models configuration whose leaf cells have no layout, extracted core or not
    if row.bench == "model":
        return "model, block analyses" if re.search(r"\bwhole=0\b", value.conditions) else "model against transistors"
    cells = run.folder / "spec" / row.bench / value.folder / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells.parent}: no cells.spice, so the netlist of {row.name} at {value.where!r} is unknown")
    drawn = extracted_cells(cells)
    return SOURCES.get(drawn, "extracted " + ", ".join(sorted(drawn)))


# Loading the runs

def load_run(label, role, folder, command, whole, config=None):
    folder = Path(folder)
    run = Run(label, role, folder, command)
    if not folder.exists():
        print(f"run {label}: {folder} is missing, shown as not run")
        return run
    print(f"run {label}: reading {folder}")
    run.values = read_values(folder / "spec" / "values.csv")
    run.record = read_record(folder)
    if run.record:
        print(f"run {label}: recorded at commit {run.record['commit']}: {run.record['command']}")
    elif not whole:
        print(f"run {label}: {folder / RECORD} is missing, so the run is shown without its commit")
    if whole:
        run.report = read_report(folder / "report.json")
        if config and run.report["name"] != config.name:
            raise InputError(f"{folder}/report.json is a run of {run.report['name']}, not of {config.name}")
    if config:
        check_rows(run, config)
    return run


def check_rows(run, config):
    path = run.folder / "spec" / "values.csv"
    strange = sorted({value.row for value in run.values} - {row.name for row in config.rows})
    if strange:
        raise InputError(f"{path}: rows {', '.join(strange)} are not in {config.path.name}")
    corners = {corner["name"] for corner in config.corners}
    for value in run.values:
        if value.corner not in corners:
            raise InputError(f"{path}: {value.row} at {value.where!r} names no corner of {config.path.name}")


def report_items(run):
    """The spec check's items of a whole run, by row name."""
    if not run or not run.report:
        return {}
    spec = run.report["checks"].get("spec", {})
    return {item["name"]: item for item in spec.get("items", [])}


def stale_inputs(run):
    changed = []
    for name, digest in (run.report or {}).get("inputs", {}).items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def written(run):
    path = run.folder / ("report.json" if run.report else "spec/values.csv")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# Judging

def within(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def margin(row, value):
    sides = [value - row.low] if row.low is not None else []
    sides += [row.high - value] if row.high is not None else []
    return min(sides) if sides else 0.0


def worst(row, values):
    return min(values, key=lambda value: margin(row, value.value))


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}{unit}"
    if row.low is not None:
        return f"at least {row.low:g}{unit}"
    if row.high is not None:
        return f"at most {row.high:g}{unit}"
    return "none"


def number(value):
    if math.isinf(value):
        return "infinite"
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}"


def condition_text(conditions):
    words = []
    for part in re.findall(r"sample \d+|\S+=\S+|[^,]+ of \d+ samples", conditions):
        name, _, value = part.partition("=")
        if not value:
            words.append(part.strip())
        elif name == "temp":
            words.append(f"{float(value):g} C")
        elif name == "vdd":
            words.append(f"{float(value):g} V")
        elif name == "flo":
            words.append(f"LO {float(value) / 1e6:g} MHz")
        else:
            words.append(part)
    return ", ".join(words)


def figure_text(row, value, count=1):
    text = f"{number(value.value)} {row.unit}".strip()
    where = condition_text(value.conditions)
    if count > 1 and "sample" in where:
        where += f" of {count}"
    return f"{text} ({where})" if where else text


def floor_text(run, row, value):
    if row.figure != "irr.irr_db":
        return ""
    floor = read_printed(run.folder / "spec" / "irr" / value.folder / "post.log").get("irr_floor_db")
    return f", floor {number(floor)} dB" if floor is not None else ""


def values_of(run, row, corner=None):
    if not run or not run.ran:
        return []
    return [value for value in run.values if value.row == row.name and (corner is None or value.corner == corner)]


# Model files

def read_table(path, required):
    """A model table's lines as (line number, fields by column), and the command that it says made it."""
    made_by, header, entries = "", None, []
    with Path(path).open(newline="") as handle:
        reader = csv.reader(handle)
        for words in reader:
            words = [word.strip() for word in words]
            if not any(words):
                continue
            if words[0].startswith("#"):
                match = re.match(r"#\s*made by:\s*(.*)", ",".join(words))
                made_by = match.group(1).strip() if match else made_by
                continue
            if header is None:
                header = words
                missing = [name for name in required if name not in header]
                if missing:
                    raise InputError(f"{path}:{reader.line_num}: no column {', '.join(missing)}")
                continue
            if len(words) != len(header):
                raise InputError(f"{path}:{reader.line_num}: {len(words)} fields where {len(header)} were expected")
            entries.append((reader.line_num, dict(zip(header, words))))
    if header is None:
        raise InputError(f"{path}: no header")
    if not entries:
        raise InputError(f"{path}: no lines below the header")
    return entries, made_by


def read_model_lines(path, corners, required, numbers):
    """Lines of a model table: those that hold every figure, and the failure text of those that failed."""
    entries, made_by = read_table(path, required)
    good, failures = [], []
    for line, entry in entries:
        if entry["corner"] not in corners:
            raise InputError(f"{path}:{line}: corner {entry['corner']!r} is not a corner of the specification")
        if entry.get("failure"):
            failures.append((entry, entry["failure"]))
            continue
        try:
            figures = {name: float(entry[name]) for name in numbers}
        except ValueError:
            raise InputError(f"{path}:{line}: a figure of {', '.join(numbers)} is not a number, "
                             "and the line has no failure text") from None
        if any(math.isnan(value) for value in figures.values()):
            raise InputError(f"{path}:{line}: a figure is nan")
        good.append(entry | figures)
    return good, failures, made_by


def read_band(path, corners):
    points, failed, made_by = read_model_lines(path, corners, ["corner", "flo_hz", "irr_model_db", "nf_dsb_estimate_db"],
                                               ["flo_hz", "irr_model_db", "nf_dsb_estimate_db"])
    failures = []
    for entry, text in failed:
        try:
            where = f"LO {float(entry['flo_hz']) / 1e6:g} MHz"
        except ValueError:
            where = "an unknown LO"
        failures.append(f"{entry['corner']} at {where}: {text}")
    return points, failures, made_by


def read_draws(path, corners):
    """Draws as (corner, seed, irr) with irr None where the draw failed, and the failure texts."""
    good, failed, made_by = read_model_lines(path, corners, ["corner", "seed", "irr_model_db"], ["irr_model_db"])
    draws, failures = [], []
    for entry, text in [(entry, None) for entry in good] + failed:
        try:
            seed = int(entry["seed"])
        except ValueError:
            raise InputError(f"{path}: seed {entry['seed']!r} is not a whole number") from None
        draws.append((entry["corner"], seed, None if text else entry["irr_model_db"]))
        if text:
            failures.append(f"{entry['corner']} seed {seed}: {text}")
    return draws, failures, made_by


def load_model(folder, corners):
    folder = Path(folder)
    model = {"folder": folder, "band": None, "draws": None, "band_failures": [], "failures": [], "summary": None,
             "made_by": []}
    if (folder / "band.csv").is_file():
        print(f"model: reading {folder / 'band.csv'}")
        model["band"], model["band_failures"], made_by = read_band(folder / "band.csv", corners)
        model["made_by"].append(made_by)
    if (folder / "draws.csv").is_file():
        print(f"model: reading {folder / 'draws.csv'}")
        model["draws"], model["failures"], made_by = read_draws(folder / "draws.csv", corners)
        model["made_by"].append(made_by)
    if (folder / "summary.md").is_file():
        model["summary"] = folder / "summary.md"
    for name in ("band.csv", "draws.csv", "summary.md"):
        if not (folder / name).is_file():
            print(f"model: {folder / name} is missing, shown as not run")
    return model


def model_figure(model, row, corner, flo):
    source, column = MODEL_FIGURES[row.name]
    if source == "band":
        if model["band"] is None:
            return "not run"
        found = [point for point in model["band"] if point["corner"] == corner and abs(point["flo_hz"] - flo) < 1e3]
        if not found:
            return f"no point at LO {flo / 1e6:g} MHz"
        return f"{number(found[0][column])} {row.unit}"
    if model["draws"] is None:
        return "not run"
    found = [draw for draw in model["draws"] if draw[0] == corner]
    measured = [draw for draw in found if draw[2] is not None]
    if not measured:
        return "no draw"
    low = min(measured, key=lambda draw: draw[2])
    text = f"{number(low[2])} {row.unit} (seed {low[1]}, worst of {len(measured)})"
    if len(measured) < len(found):
        text += f", {len(found) - len(measured)} failed"
    return text


# Waveform and run-folder figures

def irr_points(run, rows):
    """Each irr run of a folder: corner, LO, rejection, floor, and whether it held mismatch."""
    if not run or not run.ran:
        return []
    names = {row.name: row for row in rows if row.figure == "irr.irr_db"}
    points, seen = [], set()
    for value in run.values:
        if value.row not in names or value.where in seen:
            continue
        seen.add(value.where)
        folder = run.folder / "spec" / "irr" / value.folder
        deck = folder / "run.sp"
        if not deck.is_file():
            raise InputError(f"{folder}: no run.sp for the irr run at {value.where!r}")
        flo = re.search(r"flo=(\S+)", value.conditions)
        flo = float(flo.group(1)) if flo else deck_parameter(deck, "flo")
        printed = read_printed(folder / "post.log")
        points.append({"corner": value.corner, "flo": flo, "irr": value.value, "floor": printed.get("irr_floor_db"),
                       "sample": "sample" in value.where, "source": source_of(run, names[value.row], value), "run": run.label,
                       "offset": printed.get("offset_mv")})
    return points


def conversion_runs(run):
    """Gain of every tone of each conversion run in a folder, from its waveform."""
    from arnquad import conversion, records

    folders = sorted(path for path in (run.folder / "spec" / "conversion").glob("*") if path.is_dir())
    if not folders:
        raise InputError(f"{run.folder}: no conversion run under spec/conversion")
    curves = []
    for folder in folders:
        try:
            settings, record = records.load(folder, "conversion.txt", "conversion.dat", ["i", "q"],
                                            ("settle_s", "window_s", "half_source_v"))
            tones = [value for key, value in settings.items() if key.startswith("if_hz_")]
            window = records.Window(settings["settle_s"], settings["window_s"])
            gains = conversion.gains_db(record.time, record.columns["i"], window, tones, settings["half_source_v"])
            bandwidth = conversion.bandwidth_hz(gains)
        except records.RecordError as error:
            raise InputError(f"{folder}: {error}") from None
        if conversion.GAIN_HZ not in gains:
            raise InputError(f"{folder}: no tone at {conversion.GAIN_HZ / 1e6:g} MHz")

        # Check the waveform's gain against the figure that the run printed
        printed = read_printed(folder / "post.log").get("gain_db")
        if printed is None or abs(printed - gains[conversion.GAIN_HZ]) > 0.01:
            raise InputError(f"{folder}: the waveform gives {gains[conversion.GAIN_HZ]:.4f} dB at 4 MHz "
                             f"and the run printed {printed}")
        head = (folder / "run.sp").read_text(errors="replace").splitlines()[0]
        label = head.lstrip("* ").replace("run at ", "")
        flo = deck_parameter(folder / "run.sp", "flo")
        curves.append({"folder": folder, "label": f"{label}, LO {flo / 1e6:g} MHz", "gains": gains,
                       "gain_4": gains[conversion.GAIN_HZ], "bandwidth": bandwidth})
    return curves


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    figure.clf()
    size = path.stat().st_size
    print(f"writing {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise InputError(f"{path} is {size // 1024} kB, over the 100 kB that the datasheet allows a plot")


def plot_gain(curves, rows, path):
    plt = pyplot()
    from matplotlib import ticker

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for curve in curves:
        tones = sorted(curve["gains"])
        axes.plot([tone / 1e6 for tone in tones], [curve["gains"][tone] for tone in tones], "o-", ms=4,
                  label=f"{curve['label']}: {curve['gain_4']:.1f} dB, {curve['bandwidth'] / 1e6:.1f} MHz")
    gain = next((row for row in rows if row.name == "conversion_gain"), None)
    bandwidth = next((row for row in rows if row.name == "if_bandwidth"), None)
    if gain and gain.low is not None:
        axes.axhline(gain.low, color="0.4", ls="--", lw=1, label=f"gain limit, {gain.low:g} dB")
        lowest = min(value for curve in curves for value in curve["gains"].values())
        axes.set_ylim(bottom=min(gain.low, lowest) - 1)
    if bandwidth and bandwidth.low is not None:
        axes.axvline(bandwidth.low, color="0.4", ls=":", lw=1, label=f"bandwidth limit, {bandwidth.low:g} MHz")
    axes.set_xscale("log")
    ticks = [2, 4, 8, 12, 16, 20, 24, 30]
    axes.set_xticks(ticks)
    axes.set_xticklabels([str(tick) for tick in ticks])
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("Conversion gain of I (dB)")
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)
    plt.close(figure)


def plot_band(model, points, rows, path):
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    corners = list(COLOURS)
    if model["band"]:
        for corner in corners:
            line = sorted((point["flo_hz"], point["irr_model_db"]) for point in model["band"] if point["corner"] == corner)
            if line:
                axes.plot([flo / 1e6 for flo, _ in line], [irr for _, irr in line], "-", color=COLOURS[corner], lw=1.5)
    for point in points:
        bound = point["floor"] is not None and point["irr"] > point["floor"] - FLOOR_MARGIN_DB
        marker = "x" if point["sample"] else "^" if bound else "o"
        filled = point["source"] != "schematic"
        axes.plot(point["flo"] / 1e6, point["irr"], marker, ms=4 if point["sample"] else 6,
                  color=COLOURS.get(point["corner"], "k"),
                  mfc=COLOURS.get(point["corner"], "k") if filled else "none")
    for row in rows:
        if row.figure == "irr.irr_db" and row.low is not None:
            axes.axhline(row.low, color="0.4", ls="--" if row.samples else ":", lw=1)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="k", lw=1.5, label="model, no mismatch"),
                Line2D([], [], color="k", marker="o", ls="", label="extracted, no mismatch"),
                Line2D([], [], color="k", marker="o", mfc="none", ls="", label="schematic, no mismatch"),
                Line2D([], [], color="k", marker="^", ls="", label="within 10 dB of its floor"),
                Line2D([], [], color="k", marker="x", ls="", label="mismatch sample"),
                Line2D([], [], color="0.4", ls=":", label="limit, no mismatch"),
                Line2D([], [], color="0.4", ls="--", label="limit, with mismatch")]
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.set_xlabel("LO (MHz)")
    axes.set_ylabel("Image rejection (dB)")
    axes.set_xlim(280, 950)
    save(figure, path)
    plt.close(figure)


def plot_draws(model, rows, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    values = [draw[2] for draw in model["draws"] if draw[2] is not None and math.isfinite(draw[2])]
    low, high = math.floor(min(values)), math.ceil(max(values))
    bins = [low + step for step in range(max(high - low, 1) + 1)]
    for corner in COLOURS:
        found = [draw[2] for draw in model["draws"] if draw[0] == corner and draw[2] is not None and math.isfinite(draw[2])]
        if found:
            axes.hist(found, bins=bins, histtype="step", lw=1.5, color=COLOURS[corner], label=f"{corner}, {len(found)} draws")
    mismatch = next((row for row in rows if row.name == "irr_mismatch"), None)
    if mismatch and mismatch.low is not None:
        axes.axvline(mismatch.low, color="0.4", ls="--", lw=1, label=f"limit with mismatch, {mismatch.low:g} dB")
    axes.set_xlabel("Model image rejection (dB)")
    axes.set_ylabel("Draws in each 1 dB bin")
    axes.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


# Writing the page

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def block_diagram():
    text = (ROOT / "README.md").read_text()
    match = re.search(r"```\n(.*?ppf.*?)```", text, re.S)
    if not match:
        raise InputError("README.md holds no block diagram")
    return match.group(1).rstrip()


def ports():
    text = (ROOT / "netlist" / "arnquad.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+arnquad\s+(.*)$", text)
    if not match:
        raise InputError("netlist/arnquad.spice has no .subckt arnquad")
    names = match.group(1).split()
    unknown = [name for name in names if name not in PORTS]
    gone = [name for name in PORTS if name not in names]
    if unknown or gone:
        raise InputError(f"the ports of netlist/arnquad.spice and the datasheet's differ: {', '.join(unknown + gone)}")
    return [(name, *PORTS[name]) for name in names]


def corner_table(config):
    lines = []
    for corner in config.corners:
        passives = {"high": "high", "low": "low"}.get(corner.get("res"), "typical")
        lines.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      f"{passives} R and C" if passives != "typical" else "typical"))
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def spec_lines(row, runs, schematic_runs, model, config):
    run = runs[row.config]
    item = report_items(run).get(row.name)
    lines = []
    for index, corner in enumerate(row.corners):
        found = values_of(run, row, corner)
        if found:
            low = worst(row, found)
            figure = figure_text(row, low, len(found))
            source = f"{source_of(run, row, low)}, run {run.label}"
            figure += floor_text(run, row, low)
            ok = all(within(row, value.value) for value in found)
            status = "met" if ok else "missed"
            if ok and item and item["status"] != "pass" and not row.stretch:
                status = "open in sign-off"
            if not ok and item and "pending" in item:
                status = "missed, open"
            if row.stretch:
                status += " (stretch)"
        elif run.ran:
            figure, source, status = "missing", f"run {run.label}", "missing, open" if item and "pending" in item else "missing"
        else:
            figure, source, status = "not run", "", "not run"

        plain = []
        for schematic in schematic_runs:
            plain += [value for value in values_of(schematic, row, corner)]
        if plain:
            low = worst(row, plain)
            labels = sorted({schematic.label for schematic in schematic_runs if values_of(schematic, row, corner)})
            owner = next(schematic for schematic in schematic_runs if low in values_of(schematic, row, corner))
            schematic_text = f"{figure_text(row, low, len(plain))}{floor_text(owner, row, low)}, run {', '.join(labels)}"
        else:
            schematic_text = "not run"

        model_text = ""
        if row.name in MODEL_FIGURES:
            model_text = model_figure(model, row, corner, deck_parameter(ROOT / config.decks[row.bench], "flo"))
        title = row.title + ("" if row.locked else " (project)") if index == 0 else ""
        lines.append((title, limit_text(row) if index == 0 else "", corner, figure, source, schematic_text, model_text, status))
    return lines


def open_items(pending, configs, runs):
    rows = {row.name: row for config in configs.values() for row in config.rows}
    lines, listed = [], set()
    for key, reason in pending:
        name = key.split(":")[-1]
        row = rows.get(name)
        if not row:
            lines.append(f"- `{key}`: {reason.rstrip('.')}.")
            continue
        listed.add(name)
        run = runs[row.config]
        found = values_of(run, row)
        if found:
            per_corner = []
            for corner in row.corners:
                at = values_of(run, row, corner)
                if at:
                    per_corner.append(f"{number(worst(row, at).value)} {row.unit} at {corner}")
            figures = f" Run {run.label} gives {', '.join(per_corner)}, against {limit_text(row)}."
        elif run.ran:
            item = report_items(run).get(name)
            figures = f" Run {run.label} holds no figure for it" + (f": {item['text']}." if item else ".")
        else:
            figures = f" Its run ({run.role}) was not run."
        lines.append(f"- {row.title} (`{key}`): {reason.rstrip('.')}.{figures}")

    # Rows missed without a pending row would fail sign-off, so name them too
    for config in configs.values():
        for row in config.rows:
            found = values_of(runs[row.config], row)
            if row.name not in listed and found and not all(within(row, value.value) for value in found):
                low = worst(row, found)
                lines.append(f"- {row.title}: missed with no open item, {number(low.value)} {row.unit} at {low.where} "
                             f"against {limit_text(row)} (run {runs[row.config].label}).")
    return "\n".join(lines)


def layout_table(runs, configs):
    lines = []
    for name in ("ppf", "mixer_core"):
        run = runs[name]
        if not run.ran:
            lines.append((name, "not run", "not run", "not run", "not run", ""))
            continue
        figures = run.report.get("figures", {})
        checks = run.report["checks"]

        def check(key):
            items = [item for item in checks.get(key, {}).get("items", []) if item["name"] == name]
            return f"{items[0]['status']}, {items[0]['text']}" if items else "not in the report"

        area = figures.get(f"{name}.area_um2")
        wiring = figures.get(f"{name}.wiring_fF")
        lines.append((name, f"{area:,.0f} um2" if area is not None else "not in the report",
                      f"{wiring:.0f} fF" if wiring is not None else "not in the report",
                      check("drc"), check("lvs"), f"run {run.label}"))
    return table(["Cell", "Area", "Extracted wiring", "DRC", "LVS", "Run"], lines)


def offset_section(runs, configs):
    row = next((row for row in configs["arnquad"].rows if row.name == "output_offset"), None)
    if row is None:
        return "The specification holds no output-offset row."
    run = runs["arnquad"]
    if not run.ran:
        return f"Run {run.label} ({run.role}) was not run, so no offset is shown."
    plain = {point["corner"]: point["offset"] for point in irr_points(run, configs["arnquad"].rows)
             if not point["sample"] and point["offset"] is not None}
    lines = []
    for corner in row.corners:
        found = values_of(run, row, corner)
        if not found:
            lines.append((corner, f"{number(plain[corner])} mV" if corner in plain else "not run", "0", "missing", "missing"))
            continue
        ordered = sorted(found, key=lambda value: value.value)
        lines.append((corner, f"{number(plain[corner])} mV" if corner in plain else "not run", str(len(found)),
                      f"{number(ordered[0].value)} {row.unit}", figure_text(row, ordered[-1], len(found))))
    text = ("The output offset is the larger in magnitude of the DC of I and of Q over the image-rejection "
            f"bench's window, with the wanted tone applied. It is held to {limit_text(row)}, a tenth of the "
            "differential range that the outputs share with the complex IF filter that follows, so the "
            "filter keeps its headroom and its own offset budget. The samples are the fixed-seed mismatch "
            "samples of the row, and No mismatch is the same figure from the image-rejection run without "
            "mismatch, where the run holds one.\n\n")
    return text + table(["Corner", "No mismatch", "Samples", "Least", "Worst"], lines) + f"\n\nFrom run {run.label}."


def record_text(record, head):
    text = f"commit {record['commit']}" + (", clean tree" if record["clean"] else " with uncommitted changes")
    if head and not (head.startswith(record["commit"]) or record["commit"].startswith(head)):
        text += f", not the page's commit {head}"
    return text


def lo_section(run, config):
    text = ("Each LO pin drives the input of its own lo_driver and nothing else. Capacitance is the charge that "
            "the pin draws in each period divided by VDD, which is what a rail-to-rail LO buffer switches, and "
            "drive power is that charge times VDD times the LO frequency, which such a buffer spends from its own "
            "supply. Both are the worst of the four pins. The drive power comes from the LO source, not from VDD, "
            "so the supply current in the specification below does not include it. The same runs give the switch "
            "threshold at which the LO phase gap below is read, VCM plus the threshold voltage of a switch at its "
            "bias, taken from each corner's own operating point.\n\n")
    if not run.ran:
        return text + f"Not run: run {run.label} (`{rel(run.folder)}`) is missing, so the LO pins' load is not shown."
    lines, seen = [], set()
    corners = {corner["name"]: corner for corner in config.corners}
    for value in run.values:
        if value.where in seen:
            continue
        seen.add(value.where)
        folder = run.folder / "spec" / "lo_drive" / value.folder
        printed = read_printed(folder / "run.log")
        missing = [name for name in ("lo_cin_ff", "lo_power_uw", "vth_sw_v") if name not in printed]
        if missing:
            raise InputError(f"{folder}/run.log: the lo_drive run at {value.where!r} printed no {', '.join(missing)}")
        flo = re.search(r"flo=(\S+)", value.conditions)
        flo = float(flo.group(1)) if flo else deck_parameter(folder / "run.sp", "flo")
        if abs(flo - LO_LOAD_HZ) > 1e3:
            raise InputError(f"{folder}: the LO runs at {flo / 1e6:g} MHz, not {LO_LOAD_HZ / 1e6:g} MHz")
        supply = corners[value.corner]["vdd"]
        lines.append((value.corner, f"{supply:g} V", f"{printed['lo_cin_ff']:.0f} fF", f"{printed['lo_power_uw']:.0f} uW",
                      f"{4 * printed['lo_power_uw'] / 1000:.2f} mW", f"{printed['vth_sw_v']:.3f} V"))
    header = ["Corner", "Supply", "Capacitance, each pin", f"Drive power at {LO_LOAD_HZ / 1e6:g} MHz, each pin", "Four pins",
              "Switch threshold"]
    return text + table(header, lines) + f"\n\nFrom run {run.label}."


def read_curves(path, names):
    """A wrdata record of curves over frequency: the frequency, then each named curve."""
    from arnquad import records

    try:
        record = records.read_wrdata(path, names)
    except records.RecordError as error:
        raise InputError(str(error)) from None
    return {"freq": list(record.time), **{name: list(record.columns[name]) for name in names}}


def lna_band(run):
    """S11, gain and noise figure over the band at each corner, from the LNA's whole run."""
    if not run.ran:
        return {}
    corners = sorted({value.corner for value in run.values if value.row == "lna_s11"},
                     key=lambda name: list(COLOURS).index(name) if name in COLOURS else len(COLOURS))
    curves = {}
    for corner in corners:
        for mode in (1, 0):
            curves[corner, mode] = read_curves(run.folder / "spec" / "lna_ac" / f"{corner}_hg_{mode}" / "lna_ac_band.dat",
                                             ["s11", "gain"])
        curves[corner, "nf"] = read_curves(run.folder / "spec" / "lna_noise" / corner / "lna_noise_band.dat", ["nf"])
    return curves


def plot_lna(curves, rows, path):
    plt = pyplot()
    limits = {row.name: row for row in rows}
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2))
    corners = list(dict.fromkeys(key[0] for key in curves))
    for corner in corners:
        colour = COLOURS.get(corner, "0.3")
        for mode, style, word in ((1, "-", "high"), (0, "--", "low")):
            band = curves[corner, mode]
            freq = [value / 1e6 for value in band["freq"]]
            axes[0].plot(freq, band["s11"], style, color=colour, lw=1.2, label=f"{corner}, {word} gain")
            axes[1].plot(freq, band["gain"], style, color=colour, lw=1.2, label=f"{corner}, {word} gain")
        noise = curves[corner, "nf"]
        axes[2].plot([value / 1e6 for value in noise["freq"]], noise["nf"], "-", color=colour, lw=1.2, label=corner)
    if "lna_s11" in limits and limits["lna_s11"].high is not None:
        axes[0].axhline(limits["lna_s11"].high, color="0.4", ls=":", lw=1, label="limit")
    if "lna_gain" in limits and limits["lna_gain"].low is not None:
        axes[1].plot([433.92], [limits["lna_gain"].low], "kv", ms=5, label="limit at 433.92 MHz")
    for name, style in (("lna_nf", ":"), ("lna_nf_corners", "-.")):
        if name in limits and limits[name].high is not None:
            axes[2].axhline(limits[name].high, color="0.4", ls=style, lw=1,
                            label=f"limit, {', '.join(limits[name].corners) if len(limits[name].corners) == 1 else 'every corner'}")
    for axis, label in zip(axes, ("S11 (dB)", "Gain into the down-converter (dB)", "Noise figure, high gain (dB)")):
        axis.set_xlabel("RF (MHz)")
        axis.set_ylabel(label)
        axis.legend(fontsize=6)
    save(figure, path)
    plt.close(figure)


def printed_at(run, bench, folder, names, log="run.log"):
    path = run.folder / "spec" / bench / folder / log
    printed = read_printed(path)
    missing = [name for name in names if name not in printed]
    if missing:
        raise InputError(f"{path}: the {bench} run printed no {', '.join(missing)}")
    return printed


def lna_section(run, curves, config, plot_link):
    text = ("The LNA is a noise-cancelling balun in front of the down-converter, a leaf of its own with its own "
            "configuration (`signoff/lna.toml`). A common-gate stage matches the 50 ohm antenna, and a cascoded "
            "common-source stage senses the same input node, so that the common-gate device's channel noise "
            "cancels in the differential output. Load resistors to VDD with PMOS sources under slow common-mode "
            "loops hold the drains, and a deep n-well follower on each side drives RFP and RFN. In low gain a "
            "resistor in series with a MIM capacitor shunts each drain, so the drains' DC does not move with the "
            "mode. Every LNA bench drives RFIN from 50 ohm through an estimate of the pad and the ESD diode pair "
            "(about 240 fF), and loads the outputs with the down-converter's input: the extracted polyphase filter "
            "with a follower's gate on each output.\n\n")
    lna_ports = [(name, *LNA_PORTS[name]) for name in LNA_PORTS]
    text += table(["Port", "Direction", "Description"], lna_ports) + "\n\n"
    if not run.ran:
        return text + f"Not run: run {run.label} (`{rel(run.folder)}`) is missing."
    if curves:
        text += f"![LNA S11, gain and noise figure over the band]({plot_link})\n\n"
    lines = []
    for corner in [corner["name"] for corner in config.corners]:
        high = printed_at(run, "lna_ac", f"{corner}_hg_1", ["s11_db", "gain_db", "gain_300_db", "gain_930_db"])
        low = printed_at(run, "lna_ac", f"{corner}_hg_0", ["s11_db", "gain_db"])
        noise = printed_at(run, "lna_noise", corner, ["nf_db", "nf_434_db"])
        step = printed_at(run, "lna_step", corner, ["step_db", "idd_ma"])
        lines.append((corner, f"{max(high['s11_db'], low['s11_db']):.1f} dB",
                      f"{high['gain_300_db']:.1f} / {high['gain_db']:.1f} / {high['gain_930_db']:.1f} dB",
                      f"{low['gain_db']:.1f} dB", f"{step['step_db']:.1f} dB",
                      f"{noise['nf_434_db']:.2f} dB", f"{noise['nf_db']:.2f} dB", f"{step['idd_ma']:.2f} mA"))
    text += table(["Corner", "S11, worst of band and modes", "Gain, high, 300 / 433.92 / 930 MHz", "Gain, low, 433.92 MHz",
                   "Step", "NF at 433.92 MHz", "NF, worst of band", "Supply current"], lines)
    text += (f"\n\nFrom run {run.label}. Gain is OUTP - OUTN over half the source's open-circuit voltage, the voltage at "
             "a matched input. The noise figure is that of a 50 ohm source at 290 K, and the plot's curves are those of "
             "the same run. The rows of the LNA are in the specification table above.")
    return text


def receiver_section(run, harmonic_run, config):
    text = ("The receiver's noise figure is an estimate, as the down-converter's is: the noise bench's RF side fed "
            "from the LNA in high gain and a 50 ohm antenna source, combined with the amplifier's noise at 4 MHz, "
            "referred to the 50 ohm source at the corner's temperature. Image rejection and the third-harmonic "
            "response come from the whole chain in transistors at tt, without mismatch.\n\n")
    if not run.ran:
        return text + f"Not run: run {run.label} (`{rel(run.folder)}`) is missing."
    lines = []
    for corner in [corner["name"] for corner in config.corners]:
        folder = run.folder / "spec" / "receiver_noise" / corner
        if not folder.is_dir():
            continue
        printed = printed_at(run, "receiver_noise", corner, ["nf_db", "nf_915_db", "nf_lna_db", "lna_share_pct", "lna_gain_db"])
        lines.append((corner, f"{printed['nf_db']:.2f} dB", f"{printed['nf_915_db']:.2f} dB", f"{printed['nf_lna_db']:.2f} dB",
                      f"{printed['lna_gain_db']:.1f} dB", f"{printed['lna_share_pct']:.0f}%"))
    if not lines:
        raise InputError(f"{run.folder}/spec/receiver_noise: no runs")
    text += table(["Corner", "NF, LO 433.92 MHz", "NF, LO 915 MHz", "LNA alone, 433.92 MHz", "LNA gain, 433.92 MHz",
                   "LNA's share of the excess noise"], lines)
    text += f"\n\nFrom run {run.label}."
    irr_values = [value for value in run.values if value.row == "receiver_irr"]
    if irr_values:
        printed = printed_at(run, "receiver_irr", irr_values[0].folder, ["irr_db", "floor_margin_db"], "post.log")
        text += (f" The chain's image rejection at tt is {printed['irr_db']:.1f} dB, {printed['floor_margin_db']:.1f} dB "
                 "below the floor of its own projection.")
    if not harmonic_run.ran:
        return text + f" Not run: the third-harmonic response, run {harmonic_run.label} (`{rel(harmonic_run.folder)}`)."
    folders = sorted((harmonic_run.folder / "spec" / "receiver_h3").iterdir())
    if not folders:
        raise InputError(f"{harmonic_run.folder}/spec/receiver_h3: no runs")
    printed = printed_at(harmonic_run, "receiver_h3", folders[0].name, ["h3_db", "h3_floor_margin_db"], "post.log")
    text += (f" With the LO at 300 MHz a tone at 904 MHz reaches +4 MHz {printed['h3_db']:.1f} dB below the wanted tone "
             f"at 304 MHz (run {harmonic_run.label}, {folders[0].name}, its floor {printed['h3_floor_margin_db']:.1f} dB "
             "further down), against a goal of 60 dB that no row gates.")
    return text


LINEARITY_COLUMNS = ("corner", "gain_db", "p1db_dbm", "out_mv", "iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "commit", "clean")


def linearity_section(folder, link=None):
    """In-band compression and intercept from the figures that make linearity writes."""
    link = link or rel
    path = folder / "results.csv"
    text = ("One tone at LO + 4 MHz gives the input 1 dB compression point, and two equal tones at LO + 4 and "
            "LO + 5 MHz give the third-order intercept from the products at +3 and +6 MHz in I + jQ. Both are "
            "transient figures of the whole circuit with the extracted filter and switch core, LO at 433.92 MHz, "
            "without mismatch, in available power of one tone from the 100 ohm source.\n\n")
    if not path.is_file():
        return text + f"Not run: `{rel(path)}` is missing (`make linearity`)."
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != LINEARITY_COLUMNS:
            raise InputError(f"{path}: the header is not {','.join(LINEARITY_COLUMNS)}")
        entries = list(reader)
    if not entries:
        raise InputError(f"{path}: no corner")
    lines, commits = [], set()
    for entry in entries:
        try:
            figures = {name: float(entry[name]) for name in LINEARITY_COLUMNS[1:7]}
        except (TypeError, ValueError):
            raise InputError(f"{path}: a figure at {entry.get('corner')!r} is not a number") from None
        commits.add((entry["commit"], entry["clean"] == "true"))
        lines.append((entry["corner"], f"{figures['gain_db']:.1f} dB", f"{figures['p1db_dbm']:.1f} dBm",
                      f"{figures['out_mv']:.0f} mV", f"{figures['iip3_low_dbm']:.1f} dBm", f"{figures['iip3_high_dbm']:.1f} dBm",
                      f"{figures['iip3_dbm']:.1f} dBm"))
    header = ["Corner", "Small-signal gain", "Input P1dB", "Output at P1dB, peak differential", "IIP3, +3 MHz product",
              "IIP3, +6 MHz product", "IIP3, the worse"]
    stamp = "; ".join(f"commit {head}" + ("" if clean else " with uncommitted changes") for head, clean in sorted(commits))
    return (text + table(header, lines) + f"\n\nFrom `make linearity` ({stamp}); its page, "
            f"[In-band linearity]({link(folder / 'README.md')}), gives the levels, the slope check and the floor.")


def outside_text(run, rows):
    """The gating rows that a simulation's figures miss, each at its worst point."""
    missed = []
    for name in dict.fromkeys(value.row for value in run.values):
        row = rows.get(name)
        if row is None or row.stretch:
            continue
        found = [value for value in run.values if value.row == name and not within(row, value.value)]
        if found:
            value = worst(row, found)
            missed.append(f"{name} {number(value.value)} {row.unit} at {value.where}".replace("  ", " "))
    return "; outside its limit here: " + ", ".join(missed) if missed else ""


def runs_table(runs, model_folder, model, head=None, rows=None):
    rows = rows or {}
    lines = []
    for run in runs:
        if not run.ran:
            lines.append((run.label, run.role, f"`{run.command}`" if run.command else "", f"`{rel(run.folder)}`", "not run", "", ""))
            continue
        command = f"`{run.record['command'] if run.record else run.command}`"
        if run.report:
            verdict = f"{run.report['verdict']} (signoff {run.report['version']})"
            changed = stale_inputs(run)
            inputs = ("as in this tree, by signoff's digests" if not changed
                      else "changed since: " + ", ".join(f"`{name}`" for name in changed))
            if run.record:
                inputs = f"{record_text(run.record, head)}; {inputs}"
        elif run.record:
            verdict = f"a simulation, no verdict; exit status {run.record['exit_status']}{outside_text(run, rows)}"
            inputs = record_text(run.record, head)
        else:
            verdict = "a simulation, no verdict"
            inputs = f"no record: no `{RECORD}`, so the commit is unknown"
            command += ", as read from the folder, other options unknown"
        lines.append((run.label, run.role, command, f"`{rel(run.folder)}`", written(run), verdict, inputs))
    files = [name for name in ("band.csv", "draws.csv", "summary.md") if (model_folder / name).is_file()]
    made_by = [command for command in dict.fromkeys(model["made_by"]) if command] or [COMMANDS["model"]]
    lines.append(("model", "the model of I/Q errors", "<br>".join(f"`{command}`" for command in made_by), f"`{rel(model_folder)}`",
                  "files " + ", ".join(files) if files else "not run", "", ""))
    return table(["Run", "What it is", "Command", "Folder", "Written", "Verdict", "Inputs"], lines)


def rel(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def git(*words):
    return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout.rstrip("\n")


def head_commit():
    try:
        return git("rev-parse", "--short", "HEAD")
    except (OSError, subprocess.CalledProcessError):
        return None


def record_run(folder, words):
    """Run one command and leave its record in the folder that it writes."""
    folder = Path(folder)
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain").splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git cannot give the commit, so {shlex.join(words)} is not run: {error}") from None
    (folder / RECORD).unlink(missing_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"running {shlex.join(words)}", flush=True)
    status = subprocess.run(words, cwd=ROOT).returncode
    finished = datetime.datetime.now(datetime.timezone.utc)

    # Record only a folder that this run wrote, never the figures of an older one
    outputs = [folder / "spec" / "values.csv", folder / "report.json"]
    if not any(path.is_file() and path.stat().st_mtime >= started.timestamp() - 1 for path in outputs):
        print(f"error: {shlex.join(words)} wrote neither spec/values.csv nor report.json in {folder}, so it has no record")
        return status or 1

    # Write the record last, so that a run stopped part way leaves none
    record = {"commit": head, "clean": not changed, "changed": [line[3:] for line in changed],
              "command": shlex.join(words), "started": started.isoformat(timespec="seconds"),
              "finished": finished.isoformat(timespec="seconds"), "exit_status": status}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"writing {folder / RECORD}: commit {head}{'' if not changed else ' with uncommitted changes'}, exit status {status}")
    return status


def make_runs(names):
    """Each simulation that the page reads, in its default folder with a record beside it."""
    simulations = {name: command for name, command in COMMANDS.items() if command.startswith("signoff sim ")}
    unknown = [name for name in names if name not in simulations]
    if unknown:
        raise InputError(f"no simulation named {', '.join(unknown)}; the names are {', '.join(simulations)}")
    failed = []
    for name in names or simulations:
        words = shlex.split(simulations[name])
        if record_run(ROOT / out_folder(words), words):
            failed.append(name)
    if failed:
        print(f"error: {', '.join(failed)} exited with a failure; each record holds its exit status")
        return 1
    return 0


def commit(outputs=()):
    # Leave the page's own files out, because it may overwrite them
    excluded = [f":!{rel(path)}" for path in outputs]
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--", ".", *excluded)
    except (OSError, subprocess.CalledProcessError):
        return None
    return head + " with uncommitted changes" * bool(dirty)


def write_datasheet(arguments, argv):
    configs = {name: read_config(ROOT / "signoff" / f"{name}.toml") for name in CONFIGS}
    corner_names = [corner["name"] for corner in configs["arnquad"].corners]
    for name in CONFIGS:
        if [corner["name"] for corner in configs[name].corners] != corner_names:
            raise InputError(f"signoff/{name}.toml has other corners than signoff/arnquad.toml")
    seen = {}
    for config in configs.values():
        for row in config.rows:
            if row.name in seen:
                raise InputError(f"row {row.name} is in both {seen[row.name]} and {config.path.name}")
            seen[row.name] = config.path.name

    # Read the runs
    letters = iter("ABCDEFGHIJKLMNOPQRSTUVWXYZ")
    runs = {
        "arnquad": load_run(next(letters), "whole circuit, extracted core", arguments.arnquad,
                            "signoff run signoff/arnquad.toml", True, configs["arnquad"]),
        "ppf": load_run(next(letters), "polyphase filter, extracted", arguments.ppf,
                        "signoff run signoff/ppf.toml", True, configs["ppf"]),
        "mixer_core": load_run(next(letters), "switch core, extracted with wire resistance", arguments.mixer_core,
                               "signoff run signoff/mixer_core.toml", True, configs["mixer_core"]),
        "lna": load_run(next(letters), "LNA, the extracted filter as its load", arguments.lna,
                        "signoff run signoff/lna.toml", True, configs["lna"]),
    }
    every_row = [row for config in configs.values() for row in config.rows]
    schematic_runs = []
    for folder in arguments.schematic:
        command = default_command(folder)
        named = re.search(r"signoff/(\w+)\.toml", command)
        run = load_run(next(letters), SCHEMATIC_ROLES.get(named and named.group(1), "drawn cells from their schematics"),
                       folder, command, False)
        if run.ran:
            owners = {seen.get(value.row) for value in run.values}
            if None in owners or len(owners) != 1:
                raise InputError(f"{folder}/spec/values.csv: its rows belong to no single configuration")
            config = configs[owners.pop().removesuffix(".toml")]
            run.role = SCHEMATIC_ROLES[config.name]
            check_rows(run, config)
            run.command = sim_command(run, config)
            rows = {row.name: row for row in config.rows}
            wrong = [value for value in run.values if source_of(run, rows[value.row], value) != "schematic"]
            if wrong:
                raise InputError(f"{folder}: {wrong[0].row} at {wrong[0].where!r} simulated an extracted cell; "
                                 "run it with --schematic")
        schematic_runs.append(run)
    conversion_run = load_run(next(letters), "conversion run for the gain against IF", arguments.conversion,
                              default_command(arguments.conversion), False, configs["arnquad"])
    if conversion_run.ran:
        conversion_run.command = sim_command(conversion_run, configs["arnquad"])
    band_runs = []
    for folder in arguments.irr:
        run = load_run(next(letters), "irr runs across the band", folder, default_command(folder), False, configs["arnquad"])
        if run.ran:
            run.command = sim_command(run, configs["arnquad"])
        band_runs.append(run)
    # No row names the harmonic bench, so its values.csv holds no figure and its post log is read instead
    harmonic_run = Run(next(letters), "receiver's third-harmonic response at tt", Path(arguments.harmonic), COMMANDS["harmonic"])
    if (harmonic_run.folder / "spec" / "receiver_h3").is_dir():
        print(f"run {harmonic_run.label}: reading {harmonic_run.folder}")
        harmonic_run.values = []
        harmonic_run.record = read_record(harmonic_run.folder)
    else:
        print(f"run {harmonic_run.label}: {harmonic_run.folder} is missing, shown as not run")
    lo_run = load_run(next(letters), "LO drive at 915 MHz, for the LO pins' load", arguments.lo,
                      default_command(arguments.lo), False, configs["arnquad"])
    if lo_run.ran:
        lo_run.command = sim_command(lo_run, configs["arnquad"])
    model = load_model(arguments.model, corner_names)

    # Draw the plots
    plots = Path(arguments.plots)
    for name in PLOTS:
        (plots / name).unlink(missing_ok=True)
    page = Path(arguments.output)
    link = lambda path: os.path.relpath(path, page.parent)

    curves = conversion_runs(conversion_run) if conversion_run.ran else []
    if curves:
        plot_gain(curves, configs["arnquad"].rows, plots / "gain_if.png")
    points = []
    for run in [runs["arnquad"], *band_runs, *schematic_runs]:
        points += irr_points(run, configs["arnquad"].rows)
    if points or model["band"]:
        plot_band(model, points, configs["arnquad"].rows, plots / "irr_band.png")
    if model["draws"] and any(draw[2] is not None for draw in model["draws"]):
        plot_draws(model, configs["arnquad"].rows, plots / "irr_draws.png")
    lna_curves = lna_band(runs["lna"])
    if lna_curves:
        plot_lna(lna_curves, configs["lna"].rows, plots / "lna_band.png")

    # Write the page
    out = []
    add = out.append
    add("# Arnquad datasheet\n")
    stamp = commit((arguments.output, plots))
    add("This page is generated by `tools/datasheet.py` (`make datasheet`) from the runs listed under Runs below"
        + (f", at commit {stamp}" if stamp else "") + ". Edit the generator or rerun the runs, not the page.\n")
    add("Arnquad is a double-quadrature down-converter for the sub-GHz receiver of a wireless microcontroller, "
        "on SKY130, with a wideband LNA of its own in front. The LNA takes single-ended RF at 300 to 930 MHz from a "
        "50 ohm antenna match and drives the down-converter differentially. You feed the down-converter that RF and a four-phase LO, "
        "and it delivers a complex low IF, I + jQ, whose image rejection is designed to hold without trim over "
        "corners and mismatch. An RC polyphase filter splits the RF into four phases, source followers buffer them into a "
        "sixteen-switch passive mixer driven by a 25% four-phase LO, and two fully differential "
        "transimpedance amplifiers sum the mixer's currents. Because both the RF and the LO are in quadrature, "
        "their phase errors multiply rather than add. The polyphase filter and the switch core are drawn, and "
        "every figure of the whole circuit below is simulated on their extraction unless it says otherwise.\n")
    add("```\n" + block_diagram() + "\n```\n")
    add("The wanted tone at LO + 4 MHz appears at +4 MHz in I + jQ, and the image at LO - 4 MHz at -4 MHz.\n")

    add("## Ports\n")
    add(table(["Port", "Direction", "Description"], ports()) + "\n")
    add("The ports are those of the subcircuit `arnquad` in the top-cell netlist, in its order. No pin carries "
        "ESD protection, so Arnquad must connect to on-chip nets only, never to a pad.\n")

    add("## Operating conditions\n")
    add("The rows of the specification are judged at these corners.\n")
    add(corner_table(configs["arnquad"]) + "\n")
    add(table(["Condition", "Value"], [
        ("LO", "300 to 930 MHz, four phases of 25% duty cycle, rail to rail"),
        ("IF", "4 MHz, wanted tone above the LO"),
        ("RF source", "100 ohm differential, -40 dBm available"),
        ("IF load", "20 kohm across each output pair and 1 pF from each output to VSS, a stand-in for the complex IF filter"),
        ("Reference current", "10 uA into IREF"),
    ]) + "\n")
    add("You must drive LO90 a quarter period after LO0, and LO180 and LO270 likewise. The benches add a "
        "further 2 degrees of lag to LO90 and LO270 and 60 ps edges, so the figures below include that "
        "much LO error.\n")

    add("## LO inputs\n")
    add(lo_section(lo_run, configs["arnquad"]) + "\n")

    add("## Specification\n")
    add("Each row is shown at every corner at which it is specified. Figure is the worst value at that corner "
        "from the run named in Source, with the point that gave it. Schematic is the same row with the drawn "
        "cells simulated from their schematics, and Model is the Python model's prediction where it makes one. "
        "Rows marked (project) are the project's own, beside the specification's locked rows. An image "
        f"rejection within {FLOOR_MARGIN_DB:g} dB of its own floor is a lower bound.\n")
    lines = []
    for row in every_row:
        lines += spec_lines(row, runs, schematic_runs, model, configs[row.config])
    add(table(["Row", "Limit", "Corner", "Figure", "Source", "Schematic", "Model", "Status"], lines) + "\n")
    notes = [f"{row.title}: specified at {', '.join(row.corners)} alone, because {row.reason}."
             for row in every_row if row.reason]
    notes += [f"{row.title}: a stretch row, printed but gating nothing." for row in every_row if row.stretch]
    add("\n".join(f"- {note}" for note in notes) + "\n")

    add("## Output offset\n")
    add(offset_section(runs, configs) + "\n")

    add("## Conversion gain against IF\n")
    if curves:
        add(f"![Conversion gain against IF]({link(plots / 'gain_if.png')})\n")
        add(table(["Run point", "Gain at 4 MHz", "-3 dB bandwidth"],
                  [(curve["label"], f"{curve['gain_4']:.1f} dB", f"{curve['bandwidth'] / 1e6:.1f} MHz") for curve in curves]) + "\n")
        add(f"The gains are read from the I waveform of run {conversion_run.label}, one tone at a time, against "
            "half the source's open-circuit voltage. The bandwidth is where the gain first falls 3 dB below "
            "that of the 2 MHz tone.\n")
    else:
        add(f"Not run: run {conversion_run.label} (`{rel(conversion_run.folder)}`) is missing.\n")

    add("## Linearity\n")
    add(linearity_section(ROOT / "doc" / "linearity", link) + "\n")

    add("## LNA\n")
    add(lna_section(runs["lna"], lna_curves, configs["lna"], link(plots / "lna_band.png")) + "\n")

    add("## Receiver\n")
    add(receiver_section(runs["arnquad"], harmonic_run, configs["arnquad"]) + "\n")

    add("## Image rejection\n")
    add("### Model\n")
    add("The model gives the image rejection as 4 / |eRF eLO / 2 + eMIX|^2, with complex errors taken from block "
        "analyses of the same netlist at the same corner and on the same mismatch draw. With mismatch the product "
        "term eRF eLO / 2 is a few percent of the leak, so the agreement row mostly compares the direct term eMIX, a "
        "short transient of the followers, switches, drivers and amplifiers, with the whole circuit. "
        + product_share_text(runs["arnquad"]) + "\n")
    add("### Across the band\n")
    if points or model["band"]:
        add(f"![Image rejection across the band]({link(plots / 'irr_band.png')})\n")
    said = []
    if model["band"] is None:
        said.append(f"The model line is not run (`{rel(Path(arguments.model) / 'band.csv')}` is missing).")
    else:
        said.append(f"The lines are the model without mismatch, from `{rel(Path(arguments.model) / 'band.csv')}`.")
    sources = sorted({point["run"] for point in points})
    if sources:
        said.append(f"The points are the transistor-level irr runs of run {', '.join(sources)}, "
                    "filled for the extracted core and hollow for the schematics.")
    else:
        said.append("No transistor-level irr run is available.")
    if model["band_failures"]:
        said.append("The model gave no figure at " + "; ".join(model["band_failures"]) + ".")
    missing_band = [run for run in band_runs if not run.ran]
    if missing_band:
        said.append("Not run: the irr runs across the band (" + ", ".join(f"`{rel(run.folder)}`" for run in missing_band) + ").")
    add(" ".join(said) + "\n")

    add("### Over mismatch\n")
    if model["draws"] and any(draw[2] is not None for draw in model["draws"]):
        add(f"![Model image rejection over mismatch draws]({link(plots / 'irr_draws.png')})\n")
        counts = []
        for corner in corner_names:
            found = [draw for draw in model["draws"] if draw[0] == corner and draw[2] is not None]
            if found:
                low = min(found, key=lambda draw: draw[2])
                counts.append(f"{corner} {len(found)} draws, worst {number(low[2])} dB (seed {low[1]})")
        add(f"The histogram is the model's image rejection over its mismatch draws, from "
            f"`{rel(Path(arguments.model) / 'draws.csv')}`: {'; '.join(counts)}.\n")
        if model["failures"]:
            count = len(model["failures"])
            add(f"{count} draw{'s' * (count > 1)} gave no figure and {'are' if count > 1 else 'is'} left out of the histogram:\n")
            add("\n".join(f"- {failure}" for failure in model["failures"]) + "\n")
    else:
        add(f"Not run: `{rel(Path(arguments.model) / 'draws.csv')}` is missing.\n")
    if model["summary"]:
        title = model["summary"].read_text().splitlines()[0].lstrip("# ").strip()
        add(f"The model's own account is in [{title}]({link(model['summary'])}).\n")

    add("## Layout\n")
    add(layout_table(runs, configs) + "\n")
    for name, words in (("ppf", "Polyphase filter"), ("mixer_core", "Switch core")):
        picture = ROOT / "doc" / f"layout_{name}.png"
        if picture.is_file():
            add(f"![{words} layout]({link(picture)})\n")
        else:
            add(f"The picture of the {words.lower()} layout is missing (`make pictures`).\n")

    add("## Open items\n")
    add("These stand in the project's list of open items, with the figures of the runs above.\n")
    add(open_items(read_pending(ROOT / "signoff" / "pending"), configs, runs) + "\n")

    add("## Runs\n")
    command = "python3 tools/datasheet.py" + "".join(f" {word}" for word in argv)
    add(f"This page was written by `{command}`, which `make datasheet` runs, from these runs.\n")
    add(runs_table([*runs.values(), *schematic_runs, conversion_run, *band_runs, lo_run, harmonic_run], Path(arguments.model), model,
                   head_commit(), {row.name: row for row in every_row}) + "\n")
    add(f"Each simulation's command, commit and exit status come from the record (`{RECORD}`) that `make datasheet-runs` "
        "writes beside it. A folder without a record shows only the benches and corners that it holds, and its "
        "commit is unknown. The whole runs are judged against this tree by the digests of their inputs that "
        "signoff keeps. A run that is missing is shown as not run. To remake every input in its default folder, "
        "run these from the top of the project, then `make datasheet`:\n")
    add("```\nmake signoff\nmake model\nmake datasheet-runs\n```\n")
    add("`make signoff` makes the whole runs, and `make datasheet-runs` runs these simulations, each with its record:\n")
    add("```\n" + "\n".join(command for command in COMMANDS.values() if command.startswith("signoff sim ")) + "\n```\n")

    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text("\n".join(out))
    print(f"writing {page}")


def bench_names(run):
    return sorted(path.name for path in (run.folder / "spec").iterdir() if path.is_dir())


def default_command(folder):
    """The command that makes an input, where it is given its default folder."""
    for command in COMMANDS.values():
        if command.endswith(f"--out {folder}"):
            return command
    return ""


def sim_command(run, config):
    """What a simulation folder shows of the command that made it."""
    corners = sorted({value.corner for value in run.values}, key=[corner["name"] for corner in config.corners].index)
    rows = {row.name: row for row in config.rows}
    plain = all(source_of(run, rows[value.row], value) == "schematic" for value in run.values)
    return (f"signoff sim signoff/{config.name}.toml {' '.join(bench_names(run))}"
            + " --schematic" * plain + f" --corner {','.join(corners)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    os.chdir(ROOT)

    # Make the page's simulations, or record one signoff command, in place of writing the page
    try:
        if argv[:1] == ["runs"]:
            return make_runs(argv[1:])
        if argv[:1] == ["record"]:
            words = argv[2:] if argv[1:2] == ["--"] else argv[1:]
            folder = out_folder(words)
            if folder is None:
                raise InputError("record needs a signoff run or signoff sim command, as in: record -- signoff sim ...")
            return record_run(ROOT / folder, words)
    except InputError as error:
        print(f"error: {error}")
        return 1

    parser = argparse.ArgumentParser(description="Write the Arnquad datasheet and its plots, or with 'runs [NAME ...]' "
                                     "make its simulations, or with 'record -- COMMAND' run one signoff command with a record")
    parser.add_argument("--arnquad", default="build/signoff/arnquad", help="out folder of signoff run signoff/arnquad.toml")
    parser.add_argument("--ppf", default="build/signoff/ppf", help="out folder of signoff run signoff/ppf.toml")
    parser.add_argument("--mixer-core", default="build/signoff/mixer_core", help="out folder of signoff run signoff/mixer_core.toml")
    parser.add_argument("--lna", default="build/signoff/lna", help="out folder of signoff run signoff/lna.toml")
    parser.add_argument("--schematic", action="append", help="out folder of a signoff sim --schematic run (repeat for more)")
    parser.add_argument("--conversion", default="build/signoff/datasheet-conversion", help="out folder with conversion runs")
    parser.add_argument("--irr", action="append", help="out folder of irr runs across the band (repeat for more)")
    parser.add_argument("--lo", default="build/signoff/datasheet-lo", help="out folder of the lo_drive runs at 915 MHz")
    parser.add_argument("--harmonic", default="build/signoff/datasheet-harmonic", help="out folder of the receiver_h3 run")
    parser.add_argument("--model", default="doc/model", help="folder with band.csv, draws.csv and summary.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    arguments = parser.parse_args(argv)
    if arguments.schematic is None:
        arguments.schematic = ["build/signoff/datasheet-schematic", "build/signoff/datasheet-schematic-ppf",
                               "build/signoff/datasheet-schematic-mixer_core"]
    if arguments.irr is None:
        arguments.irr = ["build/signoff/datasheet-band"]

    try:
        write_datasheet(arguments, argv)
    except InputError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
