"""Figures of a sign-off run, read and reduced for the datasheet."""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Netlist each bench runs on. signoff's own netlist column reads "schematic" for every
# row of a configuration of kind models, so the datasheet's tag comes from here.
NETLIST = {
    "channel": "extracted",
    "channel_loaded": "extracted",
    "yield": "extracted",
    "startup": "extracted",
    "recovery": "extracted",
    "recovery_high": "extracted",
    "calibrate": "extracted",
    "vdda_step": "extracted",
    "vdda_step_all": "extracted",
    "powerdown": "extracted",
    "offset": "schematic",
    "cmfb_loop": "schematic",
    "noise": "schematic",
    "headroom": "schematic",
    "rail_step": "schematic",
    "trimdac": "schematic",
    "divider": "schematic",
    "latch": "schematic",
    "preamp_ac": "schematic",
    "cmfb_track": "schematic",
    "model": "model",
    "trim_logic": "model",
    "trim_flow": "routed",
    "core_delay": "extracted",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DELAY_CURVE_HEADER = ["overdrive_mv", "channel_ns", "model_ns", "role"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(ValueError):
    pass


def netlist_of(bench):
    if bench not in NETLIST:
        raise DatasheetError(f"bench {bench!r} has no netlist tag; add it to the datasheet's table")
    return NETLIST[bench]


@dataclass(frozen=True)
class Limit:
    text: str
    low: float | None
    high: float | None

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def parse_limit(text):
    """Limit of a table.md line, such as "at most 1.2" or "at least 0.9, at most 1.1"."""
    low = high = None
    parts = [part.strip() for part in text.split(",")]
    for part in parts:
        match = re.fullmatch(rf"at (least|most) ({NUMBER})", part)
        if not match:
            raise DatasheetError(f"limit {text!r} is not 'at least X' or 'at most X'")
        if match.group(1) == "least":
            if low is not None:
                raise DatasheetError(f"limit {text!r} has two lower bounds")
            low = float(match.group(2))
        else:
            if high is not None:
                raise DatasheetError(f"limit {text!r} has two upper bounds")
            high = float(match.group(2))
    if low is not None and high is not None and low > high:
        raise DatasheetError(f"limit {text!r} has its lower bound above its upper bound")
    return Limit(text, low, high)


@dataclass(frozen=True)
class TableRow:
    text: str
    limit: Limit
    unit: str
    status: str


def _cells(line):
    # Cells are split on pipes that are not escaped; a row text can hold "\|V_DS\|".
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off table at {path}")
    lines = [line.rstrip("\n") for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    separator = _cells(lines[1])
    if separator is None or len(separator) != len(TABLE_HEADER) or any(
            not re.fullmatch(r":?-+:?", cell) for cell in separator):
        raise DatasheetError(f"{path}: line 2 is not the table's separator")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells")
        text, limit, _, unit, _, _, _, status = cells
        if not text or not status:
            raise DatasheetError(f"{path}, line {number}: empty row name or status")
        try:
            parsed = parse_limit(limit)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from None
        rows.append(TableRow(text, parsed, unit, status))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def _read_csv(path, header, what):
    """Rows of a CSV file after its header, which must be exactly `header`."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    return path, lines


def read_values(path):
    path, lines = _read_csv(path, VALUES_HEADER, "sign-off values")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}, line {number}: not {len(VALUES_HEADER)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {fields[2]!r} is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


@dataclass(frozen=True)
class Spec:
    name: str
    bench: str
    text: str
    stretch: bool
    limit: Limit
    unit: str


def config_limit(entry):
    low, high = entry.get("min"), entry.get("max")
    parts = ([f"at least {low:g}"] if low is not None else []) + (
        [f"at most {high:g}"] if high is not None else [])
    if not parts:
        raise DatasheetError(f"row {entry.get('name')} has neither min nor max")
    return Limit(", ".join(parts), low, high)


def read_specs(config, root="."):
    """Rows of a sign-off configuration in table order, those of its include first."""
    def load(path):
        try:
            with open(path, "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise DatasheetError(f"cannot read configuration {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None

    root = Path(root)
    top = load(root / config)
    entries = []
    if "include" in top:
        entries += load(root / top["include"]).get("spec", [])
    entries += top.get("spec", [])

    specs = []
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not name or not figure or "." not in figure:
            raise DatasheetError(f"{config}: a [[spec]] lacks a name or a bench.figure")
        specs.append(Spec(name, figure.split(".")[0], entry.get("about", name),
                          bool(entry.get("stretch", False)), config_limit(entry),
                          entry.get("unit", "")))
    return specs


@dataclass(frozen=True)
class Worst:
    value: float
    where: str
    count: int


def worst(values, limit):
    """The value of least margin to the limit, with its place; the first one on a tie."""
    if not values:
        raise DatasheetError("no values to reduce")
    chosen = values[0]
    for candidate in values[1:]:
        if limit.margin(candidate.value) < limit.margin(chosen.value):
            chosen = candidate
    if len(values) > 1 and all(item.value == chosen.value for item in values):
        if all(" sample " in item.where for item in values):
            return Worst(chosen.value, f"every one of {len(values)} samples", len(values))
        return Worst(chosen.value, "every corner", len(values))
    return Worst(chosen.value, chosen.where, len(values))


@dataclass(frozen=True)
class Result:
    name: str
    text: str
    bench: str
    tag: str
    limit: Limit
    unit: str
    stretch: bool
    status: str
    worst: Worst | None


def results(config, folder, root="."):
    """Every row of a configuration, reduced to its worst over corners.

    The run's table is matched to the configuration in order, by row text. A row
    that the configuration has gained since the run keeps its limit from the
    configuration and is not measured.
    """
    specs = read_specs(config, root)
    folder = Path(folder)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")

    grouped = {}
    for value in values:
        grouped.setdefault(value.row, []).append(value)

    reduced = []
    position = 0
    for spec in specs:
        if position < len(table) and table[position].text == spec.text:
            line = table[position]
            position += 1
        else:
            if spec.name in grouped:
                raise DatasheetError(f"row {spec.name} has values in {folder}/spec/values.csv "
                                     "but no line in its table.md")
            reduced.append(Result(spec.name, spec.text, spec.bench, netlist_of(spec.bench),
                                  spec.limit, spec.unit, spec.stretch, "not in this run", None))
            continue

        measured = grouped.pop(spec.name, [])
        for value in measured:
            if value.unit != line.unit:
                raise DatasheetError(f"row {spec.name}: unit {value.unit!r} in values.csv, "
                                     f"{line.unit!r} in table.md")
        status = re.sub(r"\s*\(stretch\)$", "", line.status).split(" on the ")[0]
        reduced.append(Result(spec.name, spec.text, spec.bench, netlist_of(spec.bench), line.limit,
                              line.unit, spec.stretch, status,
                              worst(measured, line.limit) if measured else None))

    if position < len(table):
        raise DatasheetError(f"{folder}/spec/table.md row {table[position].text!r} matches no row "
                             f"of {config}; the run is not of this configuration")
    if grouped:
        raise DatasheetError(f"{folder}/spec/values.csv has rows that {config} lacks: "
                             f"{', '.join(sorted(grouped))}")
    return reduced


def per_corner(values, row):
    """{where: value} of one row, in file order."""
    found = {}
    for value in values:
        if value.row == row:
            if value.where in found:
                raise DatasheetError(f"row {row} has two values at {value.where}")
            found[value.where] = value.value
    return found


def sample_offset(path):
    """Offset in mV that one seed's bisection.log ends with."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no bisection log at {path}")
    offset = None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("error ="):
            raise DatasheetError(f"{path}: the bisection failed ({line.partition('=')[2].strip()})")
        match = re.fullmatch(rf"offset_mv = ({NUMBER})", line.strip())
        if match:
            if offset is not None:
                raise DatasheetError(f"{path}: two offset lines")
            offset = float(match.group(1))
    if offset is None:
        raise DatasheetError(f"{path}: no offset_mv line")
    return offset


def sample_offsets(folder):
    """{sample number: offset in mV} of every seed folder (NAME_sample_N) of the offset bench."""
    folder = Path(folder)
    found = {}
    for child in folder.glob("*_sample_*") if folder.is_dir() else []:
        match = re.fullmatch(r".+_sample_(\d+)", child.name)
        if match and child.is_dir():
            found[int(match.group(1))] = sample_offset(child / "bisection.log")
    if not found:
        raise DatasheetError(f"no offset samples under {folder}")
    return dict(sorted(found.items()))


def switching_point(offset_mv, step_mv, code):
    return offset_mv + (code - 64) * step_mv


def trim_search(offset_mv, step_mv, input_mv, bits=7):
    """Code the search ends at: from the top bit down, a bit stays set while the
    switching point is still at or below the input."""
    if not step_mv > 0:
        raise DatasheetError(f"trim step must be positive, got {step_mv}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if switching_point(offset_mv, step_mv, trial) <= input_mv:
            code = trial
    return code


def residual(offset_mv, step_mv, input_mv):
    """Switching point after the search, less the calibration input, in mV."""
    code = trim_search(offset_mv, step_mv, input_mv)
    return switching_point(offset_mv, step_mv, code) - input_mv


def read_delay_curve(path):
    """Columns of a model bench's delay_curve.csv: overdrive, channel and model delay, role."""
    path, lines = _read_csv(path, DELAY_CURVE_HEADER, "delay curve")
    curve = {"overdrive_mv": [], "channel_ns": [], "model_ns": [], "role": []}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 4 or fields[3] not in ("fit", "check"):
            raise DatasheetError(f"{path}, line {number}: not three numbers and a role fit or check")
        try:
            numbers = [float(field) for field in fields[:3]]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: a value is not a number") from None
        if not all(math.isfinite(number) and number > 0 for number in numbers):
            raise DatasheetError(f"{path}, line {number}: values must be positive")
        for key, item in zip(DELAY_CURVE_HEADER, numbers + [fields[3]]):
            curve[key].append(item)
    if not curve["role"]:
        raise DatasheetError(f"{path}: no points")
    return curve


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_printed(path, names):
    """Figures that a command bench printed as `name = value`, each of `names` exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise DatasheetError(f"{path}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: not finite in {line.strip()!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return found
