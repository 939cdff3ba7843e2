# Offset and crossing records

import argparse
import csv
import dataclasses
import math
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from datetime import datetime
from pathlib import Path

OUTPUTS = {"offset": "doc/offset_record.rst", "crossings": "doc/crossings_record.rst"}
LAST_LINE = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ("row", "where", "value", "unit")


class RecordError(Exception):
    pass


class SimParser(argparse.ArgumentParser):
    def error(self, message):
        raise RecordError(f"{self.prog}: {message}")


@dataclasses.dataclass
class Run:
    log: Path
    command: str
    started: str
    status: int
    output: list
    options: argparse.Namespace
    netlists: str = ""
    folder: Path = None


@dataclasses.dataclass
class Offset:
    bench: str
    row: dict
    values: list = dataclasses.field(default_factory=list)
    problems: list = dataclasses.field(default_factory=list)


def progress(message):
    print(f"okarange.record: {message}", file=sys.stderr)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not a finite number")
    return value


def sim_options(command, log):
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"]:
        raise RecordError(f"{log}: {command!r} is not a signoff sim command")
    parser = SimParser(prog=f"{log}: signoff sim", add_help=False)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int)
    parser.add_argument("--out")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", type=int)
    options = parser.parse_args(words[2:])
    if "," in options.corner:
        raise RecordError(f"{log}: a record takes one corner a run, not {options.corner}")
    return options


def read_run(path):
    # The make target writes the command and start time above signoff's output, and its exit
    # status below, so the log alone says which run a record comes from.
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3 or not lines[0].startswith("command: ") or not lines[1].startswith("started: "):
        raise RecordError(f"{path}: expected 'command: ...' and 'started: ...' as the first two lines")
    status = re.fullmatch(r"exit status: (\d+)", lines[-1])
    if not status:
        raise RecordError(f"{path}: the last line is not 'exit status: N', so the run did not finish")
    started = lines[1].removeprefix("started: ")
    try:
        datetime.strptime(started, "%Y-%m-%d %H:%M UTC")
    except ValueError:
        raise RecordError(f"{path}: start time {started!r} is not 'YYYY-MM-DD HH:MM UTC'") from None
    command = lines[0].removeprefix("command: ")
    run = Run(path, command, started, int(status.group(1)), lines[2:-1], sim_options(command, path))
    said = [match for match in map(LAST_LINE.match, run.output) if match]
    if said:
        run.netlists, run.folder = said[-1].group(1), Path(said[-1].group(2))
    return run


def read_config(path):
    # follow includes, adding lists and tables up as signoff does
    try:
        with open(path, "rb") as stream:
            settings = tomllib.load(stream)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    included = settings.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(name).items():
            if isinstance(value, list):
                settings[key] = settings.get(key, []) + value
            elif isinstance(value, dict):
                settings[key] = value | settings.get(key, {})
            else:
                settings.setdefault(key, value)
    return settings


def drawn_cells(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def read_values(path):
    if not path.is_file():
        raise RecordError(f"{path} not found")
    entries = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise RecordError(f"{path}: no column {', '.join(missing)}")
        for line in reader:
            where = f"{path} line {reader.line_num}"
            if None in line or None in line.values():
                raise RecordError(f"{where} does not have the {len(reader.fieldnames)} fields of the header")
            entries.append((line["row"], line["where"], number(line["value"], where)))
    return entries


def read_table(path):
    # signoff's table.md: a header, a rule, then one row a line
    if not path.is_file():
        raise RecordError(f"{path} not found")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) < 3 or cells[0] or cells[-1]:
            raise RecordError(f"{path} line {index} is not a Markdown table row")
        cells = cells[1:-1]
        if index == 1 and cells != TABLE_HEADER:
            raise RecordError(f"{path}: the columns are {', '.join(cells)}, not {', '.join(TABLE_HEADER)}")
        if index == 2 and not all(re.fullmatch(r":?-{3,}:?", cell) for cell in cells):
            raise RecordError(f"{path} line 2 is not the rule under the header")
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path} line {index} has {len(cells)} cells, not {len(TABLE_HEADER)}")
        if index > 2:
            rows.append(cells)
    if not rows:
        raise RecordError(f"{path} has no rows")
    return rows


def sample_values(folder, bench, corner, quantity):
    # read the one figure that each sample's ngspice log prints
    pattern = re.compile(rf"^\s*{re.escape(quantity)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    samples = {}
    for sample in (folder / bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", sample.name)
        if match:
            samples[int(match.group(1))] = sample / "run.log"
    values, problems = [], []
    for index in sorted(samples):
        log = samples[index]
        if not log.is_file():
            problems.append(f"{bench} sample {index}: {log} not found")
            continue
        found = [match.group(1) for match in map(pattern.match, log.read_text(errors="replace").splitlines())
                 if match]
        if len(found) != 1:
            problems.append(f"{log}: expected one line '{quantity} = number', found {len(found)}")
            continue
        try:
            values.append(number(found[0], f"{log}: {quantity}"))
        except RecordError as error:
            problems.append(str(error))
    return values, problems


def mean_sigma(values):
    return statistics.fmean(values), statistics.stdev(values)


def offset_row(config, bench):
    rows = [row for row in config.get("spec", [])
            if row.get("figure", "").rpartition(".")[0] == bench and row.get("samples")]
    if len(rows) != 1:
        raise RecordError(f"expected one [[spec]] row with samples on bench {bench}, found {len(rows)}")
    if rows[0].get("statistic") != "3sigma":
        raise RecordError(f"the [[spec]] row {rows[0]['name']} is not judged on its 3 sigma")
    return rows[0]


def check_offset(run, offset, asked, entries):
    row, corner = offset.row, run.options.corner
    quantity = row["figure"].rpartition(".")[2]
    values, problems = sample_values(run.folder, offset.bench, corner, quantity)
    offset.values = values
    offset.problems += problems
    if len(values) < asked:
        offset.problems.append(f"{offset.bench}: {len(values)} of the {asked} samples asked for gave a value")
    if len(values) < 2:
        return
    if entries is None:
        offset.problems.append(f"{offset.bench}: not compared with signoff's mean and 3 sigma")
        return

    # compare with signoff's own mean and 3 sigma
    where = f"{corner}, 3sigma of {asked} samples"
    band = sorted(value for name, place, value in entries if name == row["name"] and place == where)
    if len(band) != 2:
        verdicts = [line for line in run.output if line.startswith(f"row {row['name']},")]
        offset.problems.append(f"values.csv has no mean and 3 sigma of row {row['name']} at '{where}'"
                               + "".join(f"; signoff said: {line}" for line in verdicts))
        return
    mean, sigma = mean_sigma(values)
    theirs = ((band[0] + band[1]) / 2, (band[1] - band[0]) / 6)
    if not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9) for a, b in zip((mean, sigma), theirs)):
        offset.problems.append(f"{offset.bench}: the sample logs give mean {mean:.6g} and sigma {sigma:.6g}, "
                               f"values.csv {theirs[0]:.6g} and {theirs[1]:.6g}")


def failed_runs(run):
    # signoff prints a bench's figures after its label, or else why its runs failed
    benches = tuple(f"{bench} " for bench in run.options.benches)
    lines = []
    for line in run.output:
        label, colon, text = line.partition(": ")
        if line.startswith("SIGNOFF ERROR") or (
                line.startswith(benches) and colon and not re.match(r"[\w.]+=", text)):
            lines.append(line)
    return lines


def run_problems(run):
    problems = []
    if run.status:
        problems.append(f"signoff exited with status {run.status}")
    problems += failed_runs(run)
    if run.folder is None:
        problems.append("signoff named no run folder")
    elif not run.folder.is_dir():
        problems.append(f"{run.folder} not found")
    return problems


def escape(text):
    text = re.sub(r"([\\`*|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def rst_table(header, rows):
    cells = [[escape(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *map(line, cells[1:]), rule]


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_sentence(run, drawn):
    if not run.netlists:
        return "signoff did not say which netlists it simulated."
    if run.netlists == "Configured netlists" and drawn:
        return (f"{words(drawn)} {'was' if len(drawn) == 1 else 'were'} simulated from the "
                "netlists that the configuration gives, extracted from the layouts.")
    if not run.netlists.startswith("Schematic of "):
        return f"signoff says: {run.netlists}."
    plain = run.netlists.removeprefix("Schematic of ").split(", ")
    extracted = [cell for cell in drawn if cell not in plain]
    schematic = f"{words(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}"
    if not extracted:
        return f"Every block was simulated from its schematic: {schematic}."
    return f"{words(extracted)} was simulated from its extracted layout, and {schematic}."


def paragraph(text):
    return textwrap.wrap(text, 100, break_long_words=False, break_on_hyphens=False) + [""]


def bullets(problems):
    return [f"- {escape(problem)}" for problem in problems]


def header_lines(argv, title):
    command = shlex.join(["python3", "-m", "okarange.record", *argv])
    return [f".. Generated by {command}; do not edit.", "", title, "=" * len(title), ""]


def judge(offset, asked):
    # figures in mV, and whether mean and 3 sigma meet the row's limits
    if len(offset.values) < 2:
        return ["no value"] * 6, "not judged"
    mean, sigma = mean_sigma(offset.values)
    lower, upper = mean - 3 * sigma, mean + 3 * sigma
    figures = [f"{value:.2f}" for value in (mean, sigma, lower, upper, min(offset.values), max(offset.values))]
    if offset.problems or len(offset.values) < asked:
        return figures, "not judged"
    low, high = offset.row.get("min"), offset.row.get("max")
    met = (low is None or lower >= low) and (high is None or upper <= high)
    return figures, "met" if met else "missed"


def offset_page(argv, run, config, offsets, problems):
    asked = run.options.samples
    lines = header_lines(argv, "Offset across mismatch")
    lines += paragraph(
        "This page holds the last mismatch record of the differential output offset at the typical "
        "corner. You make it with ``make offset-record``, which is not part of CI. Repeat it after a "
        "change to the core, the post-stage or the offset loop.")
    lines += paragraph(
        f"The run ``{run.command}`` started on {run.started}"
        + (f" and left its results in ``{run.folder}``. " if run.folder else ". ")
        + netlist_sentence(run, drawn_cells(config))
        + f" Each of the {asked} samples is one operating point with its own mismatch seed. Sigma is "
        "the sample standard deviation (n - 1), and all figures are in mV.")
    if problems:
        lines += ["**The run did not pass:**", "", *bullets(problems), ""]
    else:
        lines += paragraph(f"Every bench gave all {asked} samples, and signoff's mean and 3 sigma agree "
                           "with the samples' own logs.")

    rows = []
    for offset in offsets:
        figures, verdict = judge(offset, asked)
        limit = " to ".join(f"{bar:g}" for bar in (offset.row.get("min"), offset.row.get("max")) if bar is not None)
        rows.append([offset.bench, f"{len(offset.values)} of {asked}", *figures, limit, verdict])
    lines += rst_table(["bench", "samples", "mean", "sigma", "mean - 3 sigma", "mean + 3 sigma", "least",
                        "greatest", "limit", "mean and 3 sigma"], rows)
    return lines


def record_offset(argv, log):
    run = read_run(log)
    if not run.options.samples:
        raise RecordError(f"{log}: the run asked for no --samples")
    config = read_config(run.options.config)
    offsets = [Offset(bench, offset_row(config, bench)) for bench in run.options.benches]
    progress(f"{run.command}: exit status {run.status}")

    # read every bench before judging any
    problems = run_problems(run)
    if run.folder is not None and run.folder.is_dir():
        try:
            entries = read_values(run.folder / "values.csv")
        except RecordError as error:
            problems.append(str(error))
            entries = None
        for offset in offsets:
            check_offset(run, offset, run.options.samples, entries)
            problems += offset.problems
    for offset in offsets:
        if len(offset.values) >= 2:
            mean, sigma = mean_sigma(offset.values)
            progress(f"{offset.bench}: {len(offset.values)} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
                     f"from {min(offset.values):.3f} to {max(offset.values):.3f} mV")
    missed = [offset.bench for offset in offsets if judge(offset, run.options.samples)[1] == "missed"]
    if missed:
        progress(f"missed the limit: {words(missed)}")
    return offset_page(argv, run, config, offsets, problems), problems, bool(problems or missed)


def crossing_section(run, drawn):
    corner = run.options.corner
    lines = [corner, "-" * len(corner), ""]
    lines += paragraph(
        f"The run ``{run.command}`` started on {run.started} and ended with exit status {run.status}"
        + (f"; its results are in ``{run.folder}``. " if run.folder else ". ")
        + netlist_sentence(run, drawn))
    problems = run_problems(run)
    table = []
    if run.folder is not None and run.folder.is_dir():
        try:
            table = read_table(run.folder / "table.md")
        except RecordError as error:
            problems.append(str(error))
    for row in table:
        status = row[-1]
        if not status.endswith("(stretch)") and not status.startswith(("met", "measured")):
            problems.append(f"row '{row[0]}' is {status}")
    if problems:
        lines += [f"**The run at {corner} did not pass:**", "", *bullets(problems), ""]
    if table:
        lines += rst_table(TABLE_HEADER, table) + [""]
    return lines, problems


def record_crossings(argv, logs):
    runs = [read_run(log) for log in logs]
    config = read_config(runs[0].options.config)
    sections, problems, failed = [], [], []
    for run in runs:
        progress(f"{run.options.corner}: exit status {run.status}"
                 + (f", results in {run.folder}" if run.folder else ", no run folder"))
        lines, found = crossing_section(run, drawn_cells(config))
        sections += lines
        problems += [f"{run.options.corner}: {problem}" for problem in found]
        if found:
            failed.append(run.options.corner)

    corners = [run.options.corner for run in runs]
    lines = header_lines(argv, "Crossing corner record")
    lines += paragraph(
        "This page holds the tables that signoff wrote in the last ``make crossings``, one ``signoff sim`` "
        f"for each crossing corner ({words(corners)}) with nominal devices. The crossing corners page "
        "explains the corners. You repeat the runs with ``make crossings``, which is not part of CI. "
        "signoff writes \"on the schematic\" for a row whose bench holds any block on its schematic.")
    if failed:
        lines += paragraph(f"**The runs at {words(failed)} did not pass.** Their sections below say why.")
    else:
        every = f"All {len(runs)} runs" if len(runs) > 1 else "The run"
        lines += paragraph(f"{every} ended with exit status 0 and met every binding row.")
    return lines + sections, problems, bool(problems)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m okarange.record",
                                     description="Write a long run's results as a page under doc/.")
    parser.add_argument("mode", choices=tuple(OUTPUTS))
    parser.add_argument("logs", nargs="+", metavar="LOG", help="log of a signoff sim, as make writes it")
    parser.add_argument("--output", help="page to write (default: doc/offset_record.rst or "
                                         "doc/crossings_record.rst)")
    args = parser.parse_args(argv)
    output = Path(args.output or OUTPUTS[args.mode])

    # build the whole page before writing it
    try:
        if args.mode == "offset":
            if len(args.logs) != 1:
                raise RecordError(f"offset takes one log, got {len(args.logs)}")
            lines, problems, failed = record_offset(argv, args.logs[0])
        else:
            lines, problems, failed = record_crossings(argv, args.logs)
    except RecordError as error:
        print(f"okarange.record: error: {error}", file=sys.stderr)
        return 1

    output.write_text("\n".join(lines).rstrip() + "\n")
    progress(f"wrote {output}")
    for problem in problems:
        print(f"okarange.record: error: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
