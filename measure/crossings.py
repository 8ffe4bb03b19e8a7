"""Crossing-corner tables"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

EXIT_LINE = re.compile(r"^signoff sim exit status (\d+)$")
ROW_LINE = re.compile(r"^row (\w+), (\w[\w ]*?) on the (\w+): (\S+)(?: (\S+))? \((at (?:most|least) [^)]+)\) at (.+)$")
BENCH_LINE = re.compile(r"^(\w+) (\w+(?: \S+)*?): (.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ERROR = re.compile(r"\b(error|failed)\b", re.IGNORECASE)
CLOSING = "Not a sign-off."

CAPACITORS = ("c_unit_a_ff", "c_dac_ff", "c_decouple_ff", "c_wire_ff")
RESISTORS = ("r_rsil_ohm", "r_rppd_ohm", "r_rhigh_ohm")
MATCHED = {"c_unit": ("c_unit_a_ff", "c_unit_b_ff"), "ids_input": ("ids_input_a_ua", "ids_input_b_ua"),
           "ron_switch": ("ron_switch_a_kohm", "ron_switch_b_kohm")}
LEAST_CORNER_SPREAD = 0.01
LEAST_SAMPLE_SPREAD = 1e-4


def progress(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Row:
    name: str
    status: str
    netlist: str
    value: float
    unit: str
    limit: str
    where: str


@dataclass
class Log:
    path: Path
    rows: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    exit_status: int = -1


def figure_list(text):
    """Split 'a=1, b=2..3(sigma 0.1)' into pairs, or None when any part is not a figure."""
    figures = {}
    for part in re.split(r",\s+(?=\w+=)", text):
        found = FIGURE.match(part.replace("(sigma ", "(sigma_"))
        if not found:
            return None
        figures[found[1]] = found[2].replace("(sigma_", " (sigma ")
    return figures


def read_log(path):
    """Read the stdout of one signoff sim call with its exit status line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    log = Log(path)
    closed = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        # classify the line
        if line.startswith(CLOSING):
            closed = True
        elif found := EXIT_LINE.match(line):
            log.exit_status = int(found[1])
        elif line.startswith("row "):
            found = ROW_LINE.match(line)
            if not found:
                raise ValueError(f"{path}:{number}: unparsed row line: {line}")
            log.rows.append(Row(found[1], found[2], found[3], float(found[4]), found[5] or "", found[6], found[7]))
        elif found := BENCH_LINE.match(line):
            figures = figure_list(found[3])
            if figures is None or ERROR.search(found[3]):
                log.failures.append(f"{found[1]} {found[2]}: {found[3]}")
            else:
                log.figures[(found[1], found[2])] = figures
        else:
            raise ValueError(f"{path}:{number}: unparsed line: {line}")

    # check that the call ran to its end
    if log.exit_status < 0:
        raise ValueError(f"{path}: no exit status line")
    if not closed:
        raise ValueError(f"{path}: signoff sim did not reach its closing line")
    if not log.figures and not log.failures:
        raise ValueError(f"{path}: no bench printed a figure")
    missed = [row for row in log.rows if row.status != "met"]
    if log.exit_status != 0 and not missed and not log.failures:
        log.failures.append(f"signoff sim exited with {log.exit_status} while every row printed was met")
    return log


def format_value(value, digits=4):
    return f"{value:.{digits}g}"


def table(logs):
    """Markdown of every judged row, then every figure, and the number of misses and failures."""
    lines = ["| row | corner | figure | limit | status |", "|---|---|---|---|---|"]
    misses = 0
    for log in logs:
        for row in log.rows:
            status = f"{row.status} ({row.netlist})"
            lines.append(f"| {row.name} | {row.where} | {format_value(row.value)} {row.unit} | {row.limit} | {status} |")
            misses += row.status != "met"

    # every figure that a bench printed
    lines += ["", "| bench | corner | figures |", "|---|---|---|"]
    for log in logs:
        for (bench, where), figures in log.figures.items():
            text = ", ".join(f"{name} {value}" for name, value in figures.items())
            lines.append(f"| {bench} | {where} | {text} |")

    # runs that failed
    failures = [f"{log.path.name}: {failure}" for log in logs for failure in log.failures]
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n", misses, len(failures)


def number(figures, name, where):
    if name not in figures:
        raise ValueError(f"{where}: no figure {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise ValueError(f"{where}: {name} '{figures[name]}' is not a number") from None


def corner_figures(log, corner):
    key = ("passives", corner)
    if key not in log.figures:
        raise ValueError(f"{log.path}: the passives bench printed nothing at {corner}")
    return log.figures[key]


def sample_figures(folder):
    """Each mismatch sample's figures, read from the lines that the deck echoed."""
    runs = sorted(Path(folder).glob("spec/passives/*_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(runs) < 2:
        raise ValueError(f"{folder}: {len(runs)} mismatch samples, at least 2 are needed")
    samples = []
    names = set(CAPACITORS) | set(RESISTORS) | {name for pair in MATCHED.values() for name in pair}
    for run in runs:
        figures = {}
        for line in run.read_text().splitlines():
            found = re.match(r"^(\w+) = (\S+)$", line.strip())
            if found and found[1] in names:
                if found[1] in figures:
                    raise ValueError(f"{run}: {found[1]} printed twice")
                figures[found[1]] = found[2]
        missing = names - figures.keys()
        if missing:
            raise ValueError(f"{run}: no figure {', '.join(sorted(missing))}")
        samples.append((run.parent.name, {name: number(figures, name, run) for name in names}))
    return samples


def spread(values):
    middle = sum(values) / len(values)
    return (max(values) - min(values)) / abs(middle) if middle else float("inf")


def passives(log, folder, typical, wcs, bcs, pairs):
    """Check that the passives follow their corner and that mismatch moves capacitors and transistors."""
    faults = []
    corners = [typical, wcs, bcs] + [corner for pair in pairs for corner in pair]
    values = {corner: corner_figures(log, corner) for corner in dict.fromkeys(corners)}

    # capacitors: wcs above typical above bcs
    lines = ["| figure | " + " | ".join(values) + " |", "|---|" + "---|" * len(values)]
    for name in CAPACITORS + RESISTORS + ("ids_input_a_ua",):
        lines.append(f"| {name} | " + " | ".join(format_value(number(figures, name, corner), 5) for corner, figures in values.items()) + " |")
    for name in CAPACITORS:
        high, middle, low = (number(values[corner], name, corner) for corner in (wcs, typical, bcs))
        if not high > middle > low:
            faults.append(f"{name}: {wcs} {high:.4g}, {typical} {middle:.4g}, {bcs} {low:.4g} are not in falling order")
        for large, small in pairs:
            if not number(values[large], name, large) > number(values[small], name, small):
                faults.append(f"{name}: {large} is not above {small}")

    # resistors: typical between the ends, and the ends apart
    for name in RESISTORS:
        ends = [number(values[corner], name, corner) for corner in (wcs, bcs)]
        middle = number(values[typical], name, typical)
        if not min(ends) < middle < max(ends) or spread(ends) < LEAST_CORNER_SPREAD:
            faults.append(f"{name}: {wcs} {ends[0]:.4g}, {typical} {middle:.4g}, {bcs} {ends[1]:.4g} do not follow the corner")
        for first, second in pairs:
            pair = [number(values[corner], name, corner) for corner in (first, second)]
            if spread(pair) < LEAST_CORNER_SPREAD:
                faults.append(f"{name}: {first} and {second} differ by less than {LEAST_CORNER_SPREAD:.0%}")

    # mismatch samples
    samples = sample_figures(folder)
    names = [name for pair in MATCHED.values() for name in pair] + list(RESISTORS)
    lines += ["", "| sample | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for sample, figures in samples:
        lines.append(f"| {sample} | " + " | ".join(format_value(figures[name], 5) for name in names) + " |")
    for group, pair in MATCHED.items():
        for name in pair:
            if spread([figures[name] for _, figures in samples]) < LEAST_SAMPLE_SPREAD:
                faults.append(f"{name}: mismatch samples do not move it")
        if not any(spread([figures[pair[0]], figures[pair[1]]]) >= LEAST_SAMPLE_SPREAD for _, figures in samples):
            faults.append(f"{group}: the two devices of a pair never differ within a sample")
    return "\n".join(lines) + "\n", faults


def write(text, out):
    if out:
        Path(out).write_text(text)
        progress(f"wrote {out}")
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings", description="Tables of the crossing-corner runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    table_command = commands.add_parser("table", help="every row and figure of signoff sim logs")
    table_command.add_argument("logs", nargs="+")
    table_command.add_argument("--out")
    passive_command = commands.add_parser("passives", help="passive corners and mismatch samples")
    passive_command.add_argument("log", help="signoff sim log of the passives bench at its corners")
    passive_command.add_argument("samples", help="signoff sim output folder of the mismatch samples")
    passive_command.add_argument("--typical", default="tt")
    passive_command.add_argument("--wcs", default="passives_wcs")
    passive_command.add_argument("--bcs", default="passives_bcs")
    passive_command.add_argument("--pair", action="append", metavar="WCS:BCS",
                                 help="corners alike but for their passives (default slow_cold:slow_cold_bcs and fast_hot_wcs:fast_hot)")
    passive_command.add_argument("--out")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "table":
            logs = []
            for path in arguments.logs:
                progress(f"reading {path}")
                logs.append(read_log(path))
            text, misses, failures = table(logs)
            write(text, arguments.out)
            progress(f"{misses} rows missed, {failures} runs failed")
            return 1 if misses or failures else 0

        pairs = [tuple(pair.split(":")) for pair in arguments.pair or ["slow_cold:slow_cold_bcs", "fast_hot_wcs:fast_hot"]]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError("a pair is written WCS:BCS")
        log = read_log(arguments.log)
        if log.failures:
            raise ValueError(f"{arguments.log}: {'; '.join(log.failures)}")
        text, faults = passives(log, arguments.samples, arguments.typical, arguments.wcs, arguments.bcs, pairs)
        write(text, arguments.out)
        for fault in faults:
            progress(f"passives: {fault}")
        progress(f"passives: {len(faults)} faults")
        return 1 if faults else 0
    except ValueError as error:
        progress(f"crossings: error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
