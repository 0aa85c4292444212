"""Crossed-corner runs

Runs each block's shortest bench once at every crossed corner, for each configuration given, with the
temperature pinned to the corner's own, and writes the table of rows and plan rules into the
design note on crossed corners between its table markers.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

START = "<!-- crossed table: written by tools/crossed.py -->"
END = "<!-- end of crossed table -->"

# Figures that no row judges but a rule of the plan bounds: bench, figure, bound, limit
RULES = [
    ("stability", "tail_margin_mv", "min", 100.0),
    ("lo_drive", "rise_ps", "max", 80.0),
]


def read_config(path, seen=None):
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return {"corner": [], "spec": [], "bench": []}
    seen.add(path)
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, seen)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def meets(value, spec):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def printed_figures(text):
    """Figures that each bench printed, as {(bench, where): {name: value}}."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\S+(?: \S+=\S+)*): (.*)$", line)
        if not match or "=" not in match.group(3):
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, number = item.partition("=")
            try:
                values[name.strip()] = float(number)
            except ValueError:
                continue
        figures[(match.group(1), match.group(2))] = values
    return figures


def run_crossing(config, corner, benches, pins, out):
    command = ["signoff", "sim", str(config), *benches, "--corner", corner["name"],
               "--at", f"temp={corner['temp']}", "-j", "1", "--out", str(out)]
    for pin in pins:
        command += ["--at", pin]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{corner['name']}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr)

        # Keep a crossing whose rows were all measured, so a missed row reaches the table
        if not (out / "spec" / "values.csv").is_file() or "not measured" in result.stdout:
            raise SystemExit(f"error: signoff sim failed at {corner['name']}")
        print(f"a row missed at {corner['name']}, kept for the table", flush=True)
    return result.stdout


def pinned_away(spec, pins):
    """True where a pinned parameter takes a row off the values it names."""
    for pin in pins:
        name, _, value = pin.partition("=")
        named = spec.get("at", {}).get(name)
        if named is None:
            continue
        named = named if isinstance(named, list) else [named]
        if all(abs(float(item) - float(value)) > 1e-9 * abs(float(value)) for item in named):
            return True
    return False


def table_rows(config_data, crossing, stdout, values_csv, pins):
    specs = {spec["name"]: spec for spec in config_data["spec"]}
    rows = []
    if not values_csv.is_file():
        raise SystemExit(f"error: {values_csv} is missing")
    with values_csv.open() as handle:
        for record in csv.DictReader(handle):
            spec = specs.get(record["row"])
            if spec is None:
                raise SystemExit(f"error: row {record['row']} is not in the configuration")
            if pinned_away(spec, pins):
                continue
            value = float(record["value"])
            bench = spec["figure"].split(".")[0]
            rows.append((crossing, bench, spec["figure"].split(".", 1)[1] + f" ({record['row']})",
                         f"{value:.4g} {record['unit']}", limit_text(spec),
                         "met" if meets(value, spec) else "missed"))
    figures = printed_figures(stdout)
    for bench, name, bound, limit in RULES:
        found = [values[name] for (printed_bench, _), values in figures.items()
                 if printed_bench == bench and name in values]
        if not found:
            continue
        value = min(found) if bound == "min" else max(found)
        ok = value >= limit if bound == "min" else value <= limit
        rows.append((crossing, bench, f"{name} (plan rule)", f"{value:.4g}",
                     f"at {'least' if bound == 'min' else 'most'} {limit:g}", "met" if ok else "missed"))
    return rows


def write_table(note, rows, command):
    lines = [START, "",
             f"Written by `{command}`.", "",
             "| Crossing | Bench | Figure | Value | Limit | Result |",
             "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", END]
    text = note.read_text() if note.is_file() else ""
    if START in text and END in text:
        head, rest = text.split(START, 1)
        tail = rest.split(END, 1)[1]
        text = head + "\n".join(lines) + tail
    else:
        text = text + ("\n" if text else "") + "\n".join(lines) + "\n"
    note.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", type=Path, help="the file that holds the crossed corners")
    parser.add_argument("--run", nargs="+", action="append", required=True, metavar="CONFIG BENCHES",
                        help="a configuration, its benches with commas between them, and any NAME=VALUE to pin")
    parser.add_argument("--only", help="crossed corners to run, with commas between them")
    parser.add_argument("--out", type=Path, default=Path("build/crossed"))
    parser.add_argument("--note", type=Path, default=Path("doc/notes/crossed-corners.md"))
    parser.add_argument("-j", dest="cores", type=int, default=2)
    arguments = parser.parse_args(argv)

    crossings = tomllib.loads(arguments.corners.read_text()).get("corner", [])
    if arguments.only:
        wanted = arguments.only.split(",")
        crossings = [corner for corner in crossings if corner["name"] in wanted]
    if not crossings:
        raise SystemExit("error: no crossed corners to run")

    # Run every crossing and configuration as its own single-threaded job
    jobs = []
    for corner in crossings:
        for index, (config, benches, *pins) in enumerate(arguments.run):
            out = arguments.out / f"{Path(config).stem}_{index}" / corner["name"]
            jobs.append((Path(config), corner, benches.split(","), pins, out))
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        outputs = list(pool.map(lambda job: run_crossing(*job), jobs))

    # Read each configuration once for its rows and limits
    configs = {config: read_config(config) for config, *_ in jobs}
    rows = []
    for (config, corner, _, pins, out), stdout in zip(jobs, outputs):
        crossing = f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, " \
                   f"RC {corner.get('res', 'typical')})"
        rows += table_rows(configs[config], crossing, stdout, out / "spec" / "values.csv", pins)

    missed = [row for row in rows if row[-1] == "missed"]
    command = "python3 tools/crossed.py " + " ".join(argv if argv is not None else sys.argv[1:])
    write_table(arguments.note, rows, command)
    print(f"{len(rows)} figures at {len(crossings)} crossed corners, {len(missed)} missed")
    for row in missed:
        print("missed:", " | ".join(row))


if __name__ == "__main__":
    main()
