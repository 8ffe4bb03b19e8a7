"""Results tables of the datasheet"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
RESULTS = ("<!-- results table, written by scripts/results_table.py -->", "<!-- end of results table -->")
MODULATOR = ("<!-- modulator table, written by scripts/results_table.py -->", "<!-- end of modulator table -->")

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

# sources that no transistor netlist lies under
LOGIC_SOURCES = {"RTL", "routed logic"}

# modulator bench figures: name, quantity, unit, and which value is the worst
MODULATOR_FIGURES = [
    ("power_uw", "supply power, vdd and vddd", "uW", "largest"),
    ("clock_power_uw", "vddd: clock generator, switch drivers and comparator", "uW", "largest"),
    ("input_least_fs", "differential input over the record, least", "FS", "least"),
    ("input_largest_fs", "differential input over the record, largest", "FS", "largest"),
    ("vrefp_current_na", "current drawn from vrefp at +0.5 FS", "nA", "largest"),
    ("vrefn_current_na", "current drawn from vrefn at +0.5 FS", "nA", "largest"),
    ("vcm_current_na", "current drawn from vcm at +0.5 FS", "nA", "largest"),
    ("vrefp_charge_fc", "charge from vrefp per clock cycle at +0.5 FS", "fC", "largest"),
    ("vrefn_charge_fc", "charge from vrefn per clock cycle at +0.5 FS", "fC", "largest"),
    ("vcm_charge_fc", "charge from vcm per clock cycle at +0.5 FS", "fC", "largest"),
    ("vinp_current_na", "average current into vinp at +0.5 FS", "nA", "largest"),
    ("vinn_current_na", "average current into vinn at +0.5 FS", "nA", "largest"),
    ("input_charge_rms_fc", "charge into an input pin per cycle at +0.5 FS, rms", "fC", "largest"),
    ("input_charge_largest_fc", "charge into an input pin per cycle at +0.5 FS, largest", "fC", "largest"),
    ("y1_peak", "integrator 1 output at the end of p2, largest differential", "V", "largest"),
    ("y2_peak", "integrator 2 output at the end of p2, largest differential", "V", "largest"),
    ("y1_side_high", "integrator 1 output at the end of p2, highest single side", "V", "largest"),
    ("clk_to_dout_least_ns", "clk to dout, least delay", "ns", "least"),
    ("clk_to_dout_largest_ns", "clk to dout, largest delay", "ns", "largest"),
]

# where the bench's loads and peaks were taken
MODULATOR_LEVEL = ("The bench records 64 cycles centred on the positive peak of the -6 dBFS sine, where the input is "
                   "+0.5 FS. At the negative peak vrefp and vrefn swap their figures, because the circuit is symmetric.")

STATUSES = {"pass": "met", "fail": "missed", "error": "no value"}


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
            value = number(record["value"], f"{path}: row {record['row']} at {record['where']}")
            corner = corner_of(record["where"])
            values.setdefault(record["row"], {"unit": record["unit"], "netlist": record.get("netlist", "")})
            values[record["row"]].setdefault(corner, []).append(value)
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} is not finite: {text!r}")
    return value


def read_statuses(path):
    """Status of every row from signoff's report.json: met, missed, pending or stretch."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no spec check with items and notes ({error})") from None

    # rows that gate, then the stretch rows, which signoff lists among its notes
    statuses = {}
    for item in items:
        name, status = item.get("name"), item.get("status")
        if not name or status not in STATUSES:
            raise ValueError(f"{path}: spec item {item!r} has no name or an unknown status")
        statuses[name] = "pending" if status == "fail" and item.get("pending") else STATUSES[status]
    for note in notes:
        match = re.match(r"stretch row (\w+),", note)
        if match:
            statuses[match.group(1)] = "stretch"
    return statuses, report.get("verdict", "")


def cell(figures):
    """One corner's figure, or the range of its samples and conditions."""
    if not figures:
        return "not run"
    low, high = min(figures), max(figures)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def table(values, limits, statuses, extracted=""):
    """The results table; extracted names the drawn blocks that the transistor rows simulate as their extraction."""
    unknown = sorted(set(values) - set(statuses))
    if unknown:
        raise ValueError(f"rows with figures but no status in the report: {', '.join(unknown)}")
    lines = ["| row | limit | unit | source | " + " | ".join(CORNERS) + " | status |", "|---" * (5 + len(CORNERS)) + "|"]
    rows = list(values) + [row for row in statuses if row not in values]
    for row in rows:
        figures = values.get(row, {"unit": "", "netlist": ""})
        source = SOURCES.get(row, figures["netlist"] or "schematic")
        if extracted and source not in LOGIC_SOURCES:
            source = f"{source}, {extracted} extracted"
        corners = [cell(figures.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row} | {limits.get(row, '')} | {figures['unit']} | {source} | " + " | ".join(corners)
                     + f" | {statuses[row]} |")
    return "\n".join(lines)


def read_bench_figures(folder):
    """Modulator bench figures by corner from the deck's run.log and the post script's post.log.

    A corner without a run folder did not run the bench, and a figure that
    neither log prints is left out, while a figure printed without a number fails.
    A run without the input level is of an earlier deck and fails.
    """
    names = {name for name, *_ in MODULATOR_FIGURES}
    figures = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        if not run.is_dir():
            continue
        if not (run / "run.log").is_file():
            raise ValueError(f"{run / 'run.log'}: no such file")

        printed = {}
        for log in (run / "run.log", run / "post.log"):
            if not log.is_file():
                continue
            for line in log.read_text(errors="replace").splitlines():
                match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
                if match and match.group(1) in names:
                    printed[match.group(1)] = number(match.group(2), f"{log}: {match.group(1)}")

        # a run without the input level recorded another part of the sine
        if "input_largest_fs" not in printed:
            raise ValueError(f"{run / 'run.log'}: no input_largest_fs, so not a run of the bench at the positive peak")
        figures[corner] = printed
    if not figures:
        raise ValueError(f"{folder}: the modulator bench ran at no corner")
    return figures


def worst(values, rule):
    if rule == "least":
        return min(values)
    return max(values, key=abs)


def modulator_table(figures):
    """Power, loads, integrator peaks and clk-to-dout delay of the modulator bench at every corner, with the worst of them."""
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " | worst |", "|---" * (3 + len(CORNERS)) + "|"]
    for name, quantity, unit, rule in MODULATOR_FIGURES:
        found = [figures[corner][name] for corner in CORNERS if name in figures.get(corner, {})]
        corners = []
        for corner in CORNERS:
            if corner not in figures:
                corners.append("not run")
            elif name not in figures[corner]:
                corners.append("no figure")
            else:
                corners.append(f"{figures[corner][name]:.4g}")
        extreme = f"{worst(found, rule):.4g}" if found else "none"
        lines.append(f"| {quantity} | {unit} | " + " | ".join(corners) + f" | {extreme} |")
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


def replace(text, markers, body, document):
    begin, end = markers
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"{document}: the markers {begin} and {end} are missing or out of order")
    head, rest = text.split(begin)
    return head + f"{begin}\n{body}\n{end}" + rest.split(end)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/results_table.py", description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of a signoff run, with spec/values.csv and the modulator runs in spec/modulator beside it")
    parser.add_argument("limits", type=Path, nargs="+", help="the limits file and the configuration with the project rows")
    parser.add_argument("--document", type=Path, required=True, help="Markdown file with the tables' markers")
    parser.add_argument("--run", required=True, help="words naming the run, written above the tables")
    parser.add_argument("--extracted", default="", help="the drawn blocks that the benches simulate as their extraction")
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="report.json of another configuration whose rows join the results table")
    arguments = parser.parse_args(argv)
    try:
        statuses, verdict = read_statuses(arguments.report)
        values = read_values(arguments.report.parent / "spec" / "values.csv")

        # add the rows of the other configurations, which must not repeat a row
        for report in arguments.also:
            more_statuses, more_verdict = read_statuses(report)
            repeated = sorted(set(more_statuses) & set(statuses))
            if repeated:
                raise ValueError(f"{report}: rows already in {arguments.report}: {', '.join(repeated)}")
            statuses |= more_statuses
            values |= read_values(report.parent / "spec" / "values.csv")
            verdict += f", and {report.parent.name} ended SIGNOFF {more_verdict}"
        limits = {name: limit for path in arguments.limits for name, limit in read_limits(path).items()}
        bench = read_bench_figures(arguments.report.parent / "spec" / "modulator")
        ended = f", which ended SIGNOFF {verdict}" if verdict else ""

        # write both tables between their markers
        text = arguments.document.read_text()
        text = replace(text, RESULTS, f"Figures from {arguments.run}{ended}.\n\n"
                       f"{table(values, limits, statuses, arguments.extracted)}", arguments.document)
        text = replace(text, MODULATOR, f"Figures of the modulator bench from {arguments.run}. {MODULATOR_LEVEL}\n\n"
                       f"{modulator_table(bench)}", arguments.document)
        arguments.document.write_text(text)
    except (ValueError, OSError) as error:
        progress(f"error: {error}")
        return 1
    progress(f"wrote {len(statuses)} rows and the modulator table into {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
