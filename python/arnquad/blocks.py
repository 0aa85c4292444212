"""Block analyses of the I/Q error model"""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arnquad.records import read_required, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
IRR_DECK = ROOT / "benches" / "irr.sp"

# One amplifier input transistor, printed by every deck to show that all drew the same mismatch
PROBE = "@m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]"

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"can't evaluate|undefined parameter|unable to open|no such command|too (few|many) parameters", re.I | re.M)
PRINTED = re.compile(r"^(\S+) = (\S+?)(?:,(\S+))?\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Noise groups by the instance that holds the device, in the top level or inside xdut
GROUPS = {"xport": "source", "xppf": "filter", "xsf0": "followers", "xsf90": "followers", "xsf180": "followers",
          "xsf270": "followers", "xbias": "bias", "xmix": "switches", "xtiai": "amplifiers", "xtiaq": "amplifiers"}
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")

# Amplifier inputs and LO phases, as the decks name them
OUTPUTS = ("ip", "in", "qp", "qn")
PHASES = (0, 90, 180, 270)


class BlockError(RuntimeError):
    pass


@dataclass
class Sample:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    seed: str
    temp_c: float
    flo_hz: float
    whole: bool
    mixer: bool = True

    @classmethod
    def from_environment(cls, environment=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set; run the model bench through signoff sim")
        try:
            temp_c = float(environment["SIGNOFF_TEMP"])
            flo_hz = float(environment.get("SIGNOFF_FLO") or 433.92e6)
            whole = float(environment.get("SIGNOFF_WHOLE") or 1) != 0
            mixer = float(environment.get("SIGNOFF_MIXER") or 1) != 0
        except ValueError as error:
            raise BlockError(f"a SIGNOFF_ setting is not a number: {error}") from None
        return cls(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                   environment["SIGNOFF_CORNER"], environment.get("SIGNOFF_SEED", ""), temp_c, flo_hz, whole, mixer)


@dataclass
class Run:
    name: str
    folder: Path
    log: Path
    values: dict
    cpu_s: float

    def value(self, name):
        found = self.values.get(name.lower())
        if not found:
            raise BlockError(f"the {self.name} deck printed no {name}; see {self.log}")
        return found[-1]

    def real(self, name):
        value = self.value(name)
        if value.imag != 0:
            raise BlockError(f"the {self.name} deck printed {name} as complex; see {self.log}")
        return value.real

    def phasors(self, prefix, nodes=PHASES):
        return np.array([self.value(f"{prefix}{node}") for node in nodes])

    @property
    def probes(self):
        return [value.real for value in self.values.get(PROBE.lower(), [])]


@dataclass
class Noise:
    groups: dict
    total: float


@dataclass
class Held:
    image_r: np.ndarray
    image_m: np.ndarray
    wanted_r: np.ndarray
    wanted_m: np.ndarray
    vcm: float
    vth: float


@dataclass
class Switches:
    conductance: dict
    source_z: complex
    rf_noise: Noise


@dataclass
class Amplifier:
    transimpedance: complex
    noise: Noise


@dataclass
class Waves:
    time: np.ndarray
    columns: dict


@dataclass
class Mix:
    wanted: Waves
    image: Waves
    if_hz: float
    settle_s: float
    window_s: float
    amplitude_v: float


@dataclass
class Blocks:
    """Every block run of one sample, with the CPU each took."""

    runs: list = field(default_factory=list)

    @property
    def cpu_s(self):
        return sum(run.cpu_s for run in self.runs)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def irr_source_level():
    """The irr bench's open-circuit differential tone, vrf."""
    found = re.search(r"(?im)^\.param\b.*\bvrf=(\S+)", IRR_DECK.read_text())
    if not found:
        raise BlockError(f"{IRR_DECK} sets no vrf")
    return spice_number(found[1])


def parse_printed(text, where):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            value = complex(float(match[2]), float(match[3] or 0))
        except ValueError:
            raise BlockError(f"{where}: {line.strip()!r} is garbled") from None
        values.setdefault(match[1].lower(), []).append(value)
    return values


def render(deck, sample, params):
    """The deck with the sample's header and netlist, and the model's settings last, since ngspice keeps the last .param."""
    text = (DECKS / f"{deck}.sp").read_text()
    for key, value in (("$SIGNOFF_HEADER", sample.header), ("$SIGNOFF_NETLIST", sample.netlist), ("$ROOT", ROOT)):
        text = text.replace(key, str(value))
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BlockError(f"{DECKS / deck}.sp does not end with .end")
    return "\n".join(lines[:-1] + [f".param {name}={value:.12g}" for name, value in params.items()] + [".end", ""])


def simulate(name, text, folder):
    """Run one deck with ngspice in batch mode in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {name} in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    print(f"{name} took {cpu_s:.1f} CPU s", flush=True)
    failed = FAILURE.search(text)
    if failed:
        line = text[text.rfind("\n", 0, failed.start()) + 1:].split("\n", 1)[0].strip()
        raise BlockError(f"ngspice failed on the {name} deck: {line}; see {log}")
    if done.returncode != 0:
        raise BlockError(f"ngspice exited with {done.returncode} on the {name} deck; see {log}")
    return Run(name, folder, log, parse_printed(text, log), cpu_s)


def read_noise(path):
    """Noise density by group from 'print all' of a noise plot, V^2/Hz, with the total as a check."""
    if not path.is_file():
        raise BlockError(f"{path}: no noise listing")
    values = {name: value.real for name, (value, *_) in parse_printed(path.read_text(), path).items()}
    if "onoise_spectrum" not in values:
        raise BlockError(f"{path}: no onoise_spectrum")
    groups = {}
    for name, density in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or PART.search(name):
            continue
        parts = name[len("onoise") + 1:].split(".")
        instance = parts[0] if len(parts) < 3 else parts[2] if parts[1] == "xdut" else parts[1]
        group = GROUPS.get(instance, "other")
        groups[group] = groups.get(group, 0) + density ** 2
    total = values["onoise_spectrum"] ** 2
    if not math.isclose(sum(groups.values()), total, rel_tol=1e-3):
        raise BlockError(f"{path}: the contributions add up to {sum(groups.values()):.4g} V^2/Hz, not the total {total:.4g}")
    return Noise(groups, total)


def read_waves(path):
    record = read_wrdata(path, list(OUTPUTS))
    return Waves(record.time, record.columns)


def held(sample, blocks):
    run = simulate("held", render("held", sample, {"flo": sample.flo_hz}), sample.folder / "held")
    blocks.runs.append(run)
    return Held(run.phasors("image_r"), run.phasors("image_m"), run.phasors("wanted_r"), run.phasors("wanted_m"),
                run.real("v(xdut.vcm)"), run.real("@m.xdut.xdrv0.xmn1.msky130_fd_pr__nfet_01v8[vth]"))


def switches(sample, blocks):
    run = simulate("switches", render("switches", sample, {"flo": sample.flo_hz}), sample.folder / "switches")
    blocks.runs.append(run)
    conductance = {(output, phase): run.real(f"g_{output}_{phase}") for output in OUTPUTS for phase in PHASES}
    if not all(value > 0 for value in conductance.values()):
        raise BlockError(f"a switch reads a conductance of zero or less; see {run.log}")
    return Switches(conductance, run.value("source_z"), read_noise(run.folder / "switches_noise.txt"))


def amplifier(sample, blocks, path_ohms):
    run = simulate("amplifier", render("amplifier", sample, {"rpath": path_ohms}), sample.folder / "amplifier")
    blocks.runs.append(run)
    return Amplifier(run.value("transimpedance"), read_noise(run.folder / "amplifier_noise.txt"))


def lo(sample, blocks):
    run = simulate("lo", render("lo", sample, {"flo": sample.flo_hz}), sample.folder / "lo")
    blocks.runs.append(run)
    record = read_wrdata(run.folder / "lo.dat", [str(phase) for phase in PHASES])
    return Waves(record.time, {phase: record.columns[str(phase)] for phase in PHASES})


def mix(sample, blocks, gate_level_v):
    run = simulate("mix", render("mix", sample, {"flo": sample.flo_hz, "gate_level": gate_level_v}), sample.folder / "mix")
    blocks.runs.append(run)
    settings = read_required(run.folder / "mix.txt", ("if_hz", "settle_s", "window_s", "amplitude_v"))
    return Mix(read_waves(run.folder / "mix_wanted.dat"), read_waves(run.folder / "mix_image.dat"),
               settings["if_hz"], settings["settle_s"], settings["window_s"], settings["amplitude_v"])


def whole_deck(sample):
    """benches/irr.sp with its includes replaced, and a last block that prints the probe."""
    text = IRR_DECK.read_text()
    includes = [".include ../netlist/arnquad.spice", ".include instruments.spice"]
    if any(line not in text.split("\n") for line in includes):
        raise BlockError(f"{IRR_DECK} no longer includes {' and '.join(includes)}")
    text = text.replace(includes[0], "\n".join([f".include {sample.header}", f".include {sample.netlist}",
                                                f".include {ROOT / 'netlist' / 'arnquad.spice'}"]))
    text = text.replace(includes[1], f".include {ROOT / 'benches' / 'instruments.spice'}")
    lines = text.rstrip().split("\n")
    probe = [".control", f"print {PROBE}", ".endc"]
    return "\n".join(lines[:-1] + probe + [f".param flo={sample.flo_hz:.12g}", ".end", ""])


def whole(sample, blocks):
    run = simulate("irr", whole_deck(sample), sample.folder / "whole")
    blocks.runs.append(run)
    settings = read_required(run.folder / "irr.txt", ("if_hz", "settle_s", "window_s", "half_source_v"))
    records = {}
    for kind in ("wanted", "image"):
        record = read_wrdata(run.folder / f"{kind}.dat", ["i", "q"])
        records[kind] = (record.time, record.columns["i"], record.columns["q"])
    return settings, records, run


def check_probes(blocks):
    """Every deck must print the same device parameter, or the draws differ."""
    seen = {run.name: run.probes for run in blocks.runs}
    empty = [name for name, values in seen.items() if not values]
    if empty:
        raise BlockError(f"the {', '.join(empty)} deck printed no {PROBE}")
    values = {value for found in seen.values() for value in found}
    if len(values) != 1:
        listing = ", ".join(f"{name} {' '.join(f'{value:.10g}' for value in found)}" for name, found in seen.items())
        raise BlockError(f"the decks drew different mismatch, {PROBE} reads {listing}")
    return values.pop()

