# ----------------------------------------------------------------
# mc.py: worst mismatch sample of each sampled row
# ----------------------------------------------------------------
import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

REPO = pathlib.Path(__file__).resolve().parent.parent

COLUMNS  = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")

# signoff names a sample by its corner, any changed conditions and the
# seed of the run, for example "tt sample 20003"
SAMPLE = re.compile(r"^(?P<point>\S.*?) sample (?P<seed>[1-9][0-9]*)$")


class MismatchError(Exception):
    """A configuration or a values file that can't be judged."""


@dataclasses.dataclass
class Row:
    name:    str
    bench:   str
    figure:  str
    unit:    str
    samples: int
    min:     float = None
    max:     float = None

    def margin(self, value):
        """Distance to the nearer limit, negative past it."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    @property
    def limits(self):
        if self.max is None:
            return f"min {self.min:g}"
        if self.min is None:
            return f"max {self.max:g}"
        return f"{self.min:g} to {self.max:g}"


@dataclasses.dataclass
class Verdict:
    row:       Row
    samples:   int = 0
    short:     int = 0
    missed:    int = 0
    worst:     tuple = None
    margin:    float = None
    schematic: bool = False
    fault:     str = ""

    @property
    def met(self):
        return not self.fault and self.missed == 0


# ----------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------

def config_path(kit_name, root=REPO):
    path = pathlib.Path(root) / "signoff" / f"megquad_{kit_name}.toml"
    if not path.is_file():
        known = sorted(found.stem.removeprefix("megquad_")
                       for found in path.parent.glob("megquad_*.toml")
                       if not found.name.endswith(".limits.toml"))
        raise MismatchError(f"kit '{kit_name}' has no configuration {path.relative_to(root)}; "
                            f"known kits: {', '.join(known) or 'none'}")
    return path


def load_tables(path, root=REPO, seen=None):
    """The configuration and every file it includes, in reading order.
    Include paths are relative to the project root, as in signoff."""
    seen = [] if seen is None else seen
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise MismatchError(f"{path} is included twice")
    seen.append(path.resolve())
    if not path.is_file():
        raise MismatchError(f"no file {path}")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except tomllib.TOMLDecodeError as problem:
        raise MismatchError(f"{path}: {problem}") from None

    tables = [(path, table)]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load_tables(pathlib.Path(root) / name, root, seen)
    return tables


def limit_of(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{path.name}: row {entry.get('name')} has {key} = {value!r}, not a number")
    return float(value)


def sampled_rows(path, root=REPO):
    """Every row with samples, checked against the benches the
    configuration defines."""
    tables  = load_tables(path, root)
    rows    = []
    benches = set()
    cells   = set()
    for source, table in tables:
        benches |= {bench.get("name") for bench in table.get("bench", [])}
        cells   |= {cell.get("name") for cell in table.get("cell", [])}
        for entry in table.get("spec", []):
            if "samples" not in entry:
                continue
            name   = entry.get("name", "")
            figure = entry.get("figure", "")
            if not name or "." not in figure:
                raise MismatchError(f"{source.name}: a row with samples has no name or no BENCH.NAME figure")
            samples = entry["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise MismatchError(f"{source.name}: row {name} has samples = {samples!r}")
            statistic = entry.get("statistic", "worst")
            if statistic != "worst":
                raise MismatchError(f"{source.name}: row {name} is judged on the {statistic} of its "
                                    "samples, not on each sample")
            row = Row(name, figure.rpartition(".")[0], figure, entry.get("unit", ""), samples,
                      limit_of(entry, "min", source), limit_of(entry, "max", source))
            if row.min is None and row.max is None:
                raise MismatchError(f"{source.name}: row {name} has neither min nor max")
            rows.append(row)

    if not rows:
        raise MismatchError(f"{path.name} and its includes hold no row with samples")
    missing = [name for name in bench_names(rows) if name not in benches]
    if missing:
        built = "" if cells else ", and no [[cell]] yet"
        raise MismatchError(f"{path.name} defines no [[bench]] {' or '.join(missing)}, which the rows "
                            f"with samples read{built}, so no sample can be run")
    return rows


def bench_names(rows):
    return list(dict.fromkeys(row.bench for row in rows))


# ----------------------------------------------------------------
# Values file of signoff sim
# ----------------------------------------------------------------

def read_values(path):
    """(line number, row, where, value, unit, netlist) for every line,
    with the value still as text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise MismatchError(f"{path}: the first line is not {','.join(COLUMNS)}")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
            raise MismatchError(f"{path}, line {number}: can't read {','.join(fields)!r}")
        records.append((number, *fields))
    return records


def judge(rows, records, asked, path="values.csv"):
    """A Verdict for each row. A line of a sampled row that can't be
    read raises, so nothing is judged on part of a file."""
    verdicts = {row.name: Verdict(row) for row in rows}
    seeds    = {row.name: {} for row in rows}
    for number, name, where, text, unit, netlist in records:
        if name not in verdicts:
            continue
        verdict, row = verdicts[name], verdicts[name].row
        found = SAMPLE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not found or not math.isfinite(value) or unit != row.unit or netlist not in NETLISTS:
            raise MismatchError(f"{path}, line {number}: can't read the sample "
                                f"{','.join([name, where, text, unit, netlist])!r} of row {name} "
                                f"(unit {row.unit or 'none'})")

        seeds[name].setdefault(found["point"], set()).add(found["seed"])
        verdict.schematic |= netlist == "schematic"
        margin = row.margin(value)
        verdict.missed += margin < 0
        if verdict.margin is None or margin < verdict.margin:
            verdict.worst, verdict.margin = (value, where), margin

    for name, verdict in verdicts.items():
        points = seeds[name]
        verdict.samples = sum(len(found) for found in points.values())
        verdict.short   = min((len(found) for found in points.values()), default=0)
        if not points:
            verdict.fault = "no sample in the file"
        elif verdict.short < asked:
            verdict.fault = f"{verdict.short} samples where {asked} were asked"
    return list(verdicts.values())


def report_lines(verdicts):
    lines = [f"{'row':<20}{'limit':>14}{'unit':>5}{'samples':>9}{'worst':>10}  {'where':<20}"
             f"{'margin':>9}  status"]
    for verdict in verdicts:
        row = verdict.row
        if verdict.fault:
            status = f"failed, {verdict.fault}"
        elif verdict.missed:
            status = f"missed by {verdict.missed} of {verdict.samples} samples"
        else:
            status = "met by every sample"
        value, where = verdict.worst or (None, "")
        found = f"{value:>10.5g}  {where:<20}{verdict.margin:>9.4g}" if verdict.worst else " " * 41
        lines.append(f"{row.name:<20}{row.limits:>14}{row.unit:>5}{verdict.samples:>9}{found}  {status}")
    for verdict in verdicts:
        if verdict.schematic:
            lines.append(f"note: {verdict.row.name} has samples run on the schematic")
    return lines


# ----------------------------------------------------------------
# Command line
# ----------------------------------------------------------------

def add_commands(parser):
    actions = parser.add_subparsers(dest="action", required=True)
    benches = actions.add_parser("benches", help="print the benches that the sampled rows read")
    benches.add_argument("--kit", default="sky130")
    worst = actions.add_parser("worst", help="print the worst sample of each sampled row")
    worst.add_argument("values", help="spec/values.csv of a signoff sim run")
    worst.add_argument("--kit", default="sky130")
    worst.add_argument("--samples", type=int, required=True, help="samples asked of each row")


def run(args, root=REPO):
    try:
        rows = sampled_rows(config_path(args.kit, root), root)
        if args.action == "benches":
            print(" ".join(bench_names(rows)))
            return 0
        if args.samples < 1:
            raise MismatchError("--samples must be at least 1")
        verdicts = judge(rows, read_values(args.values), args.samples, args.values)
    except MismatchError as error:
        print(f"mc: {error.args[0]}", file=sys.stderr)
        return 1

    print("\n".join(report_lines(verdicts)))
    failed = [verdict.row.name for verdict in verdicts if not verdict.met]
    if failed:
        print(f"mc: {len(failed)} of {len(verdicts)} rows failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad mc")
    add_commands(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
