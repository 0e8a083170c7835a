"""Reader of the gm/ID sizing tables written by tools/tables.py."""

import math
import re

import numpy as np

TITLE = "# gm/ID table"
COLUMNS = ("l", "vgs", "id_per_w", "gm_id", "ft_hz", "gm_gds", "vth", "vdsat", "cgg_per_w")
REQUIRED_KEYS = ("device", "process", "rows")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TableError(ValueError):
    pass


class Table:
    def __init__(self, path, meta, data):
        self.path = path
        self.meta = meta
        self.data = data
        self.lengths = tuple(sorted(set(data["l"].tolist())))
        self._branches = {}

    def _length_key(self, device_length):
        for length in self.lengths:
            if math.isclose(length, device_length, rel_tol=1e-6, abs_tol=1e-9):
                return length
        tabled = ", ".join(f"{length:g}" for length in self.lengths)
        raise TableError(f"{self.path}: L {device_length:g} um is not tabled (tabled: {tabled})")

    def branch(self, device_length):
        """Rows of one length from the last gm/ID peak up to the top of the sweep, by rising gm/ID."""
        length = self._length_key(device_length)
        if length not in self._branches:
            rows = self.data["l"] == length
            order = np.argsort(self.data["vgs"][rows])
            columns = {name: values[rows][order] for name, values in self.data.items()}
            if np.any(np.diff(columns["vgs"]) <= 0):
                raise TableError(f"{self.path}: repeated VGS at L {length:g} um")

            # Walk down in VGS from the top while gm/ID keeps rising. The pfet weak-inversion
            # curve has a hump at some lengths, so the last peak is not always the highest.
            gm_id = columns["gm_id"]
            start = len(gm_id) - 1
            while start > 0 and gm_id[start - 1] > gm_id[start]:
                start -= 1
            if len(gm_id) - start < 2:
                raise TableError(f"{self.path}: gm/ID does not fall with VGS at the top of L {length:g} um")
            self._branches[length] = {name: values[start:][::-1] for name, values in columns.items()}
        return self._branches[length]

    def gm_id_range(self, device_length):
        gm_id = self.branch(device_length)["gm_id"]
        return float(gm_id[0]), float(gm_id[-1])

    def lookup(self, device_length, gm_id, column):
        if column not in COLUMNS or column in ("l", "gm_id"):
            raise TableError(f"{self.path}: no column {column!r} to look up")
        columns = self.branch(device_length)
        low, high = self.gm_id_range(device_length)
        if not low <= gm_id <= high:
            raise TableError(
                f"{self.path}: gm/ID {gm_id:g} at L {device_length:g} um is outside the tabled {low:.4g} to {high:.4g}"
            )
        return float(np.interp(gm_id, columns["gm_id"], columns[column]))


def load_table(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    # A cut inside the last field can leave a valid number, so the final newline is required.
    if text and not text.endswith("\n"):
        raise TableError(f"{path}: no newline at the end, the file looks truncated")
    lines = text.splitlines()

    # title, description and header
    if len(lines) < 3:
        raise TableError(f"{path}: no description or header line")
    if not lines[0].startswith(TITLE + " "):
        raise TableError(f"{path}: first line does not begin with {TITLE!r}")
    if not lines[1].startswith("# "):
        raise TableError(f"{path}: second line is not a description")
    meta = {}
    for item in lines[1][2:].split():
        key, separator, value = item.partition("=")
        if not separator or not value:
            raise TableError(f"{path}: description item {item!r} is not key=value")
        meta[key] = value
    missing = [key for key in REQUIRED_KEYS if key not in meta]
    if missing:
        raise TableError(f"{path}: description lacks {', '.join(missing)}")
    try:
        promised = int(meta["rows"])
    except ValueError as error:
        raise TableError(f"{path}: row count {meta['rows']!r} is not an integer") from error
    header = lines[2].split(",")
    if sorted(header) != sorted(COLUMNS):
        raise TableError(f"{path}: header {lines[2]!r} does not have exactly the columns {','.join(COLUMNS)}")

    # rows
    body = lines[3:]
    if len(body) != promised:
        raise TableError(f"{path}: {len(body)} rows where the description promises {promised}")
    values = np.empty((len(body), len(header)))
    for index, line in enumerate(body):
        number = index + 4
        fields = line.split(",")
        if len(fields) != len(header):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        for position, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise TableError(f"{path}: line {number}: {field!r} is not a number")
            values[index, position] = float(field)

    data = {name: values[:, header.index(name)] for name in COLUMNS}
    return Table(path, meta, data)
