"""Results table of the datasheet"""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
BEGIN = "<!-- results table, written by scripts/results_table.py -->"
END = "<!-- end of results table -->"

# rows whose figure is not a plain transient or .ac of the schematic
SOURCES = {
    "sndr": "model",
    "sndr_stretch": "model",
    "model_agreement": "model and schematic",
    "noise": "estimate",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_setup": "routed logic",
    "flow_hold": "routed logic",
    "flow_violations": "routed logic",
}


def progress(message):
    print(f"results_table: {message}", file=sys.stderr, flush=True)


def corner_of(where):
    """The corner that a place such as 'tt', 'tt sample 3' or 'slow_cold vincm=0.5' starts with."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where.startswith(corner):
            return corner
    raise ValueError(f"no known corner in {where!r}")


def read_values(path):
    """Figures by row and corner from signoff's values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        values = {}
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has no number: {record['value']!r}")
            corner = corner_of(record["where"])
            values.setdefault(record["row"], {"unit": record["unit"], "netlist": record.get("netlist", "")})
            values[record["row"]].setdefault(corner, []).append(value)
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def cell(figures):
    """One corner's figure, or the range of its samples and conditions."""
    if not figures:
        return "not run"
    low, high = min(figures), max(figures)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


# sources that no transistor netlist lies under
LOGIC_SOURCES = {"RTL", "routed logic"}


def table(values, limits, extracted=""):
    """The Markdown table; extracted names the drawn blocks that the transistor rows simulate as their extraction."""
    lines = ["| row | limit | unit | source | " + " | ".join(CORNERS) + " |", "|---" * (4 + len(CORNERS)) + "|"]
    for row, figures in values.items():
        source = SOURCES.get(row, figures["netlist"] or "schematic")
        if extracted and source not in LOGIC_SOURCES:
            source = f"{source}, {extracted} extracted"
        corners = [cell(figures.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row} | {limits.get(row, '')} | {figures['unit']} | {source} | " + " | ".join(corners) + " |")
    return "\n".join(lines)


def read_limits(path):
    """Limits by row from the specification's limits file."""
    limits = {}
    for block in re.split(r"\n\[\[spec\]\]\n", Path(path).read_text())[1:]:
        name = re.search(r'^name = "([^"]+)"', block, re.M)
        if not name:
            continue
        parts = []
        for key, word in (("min", "at least"), ("max", "at most")):
            match = re.search(rf"^{key} = ([-0-9.eE+]+)", block, re.M)
            if match:
                parts.append(f"{word} {match.group(1)}")
        limits[name.group(1)] = ", ".join(parts)
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/results_table.py", description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("limits", type=Path, nargs="+", help="the limits file and the configuration with the project rows")
    parser.add_argument("--document", type=Path, required=True, help="Markdown file with the table's markers")
    parser.add_argument("--run", required=True, help="words naming the run, written above the table")
    parser.add_argument("--extracted", default="", help="the drawn blocks that the benches simulate as their extraction")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.values)
        text = arguments.document.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise ValueError(f"{arguments.document}: the table's two markers are missing or out of order")
        body = f"{BEGIN}\nFigures from {arguments.run}.\n\n{table(values, {name: limit for path in arguments.limits for name, limit in read_limits(path).items()}, arguments.extracted)}\n{END}"
        head, rest = text.split(BEGIN)
        arguments.document.write_text(head + body + rest.split(END)[1])
    except (ValueError, OSError) as error:
        progress(f"error: {error}")
        return 1
    progress(f"wrote {len(values)} rows into {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
