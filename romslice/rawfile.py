"""Reader for ngspice raw files, binary and ascii, real data only."""

import re

import numpy as np

HEADER_KEYS = {
    "title",
    "date",
    "command",
    "option",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "variables",
    "binary",
    "values",
}


class RawFileError(ValueError):
    pass


class Raw:
    def __init__(self, title, plotname, flags, names, types, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.data = data
        self._columns = {name: index for index, name in enumerate(names)}

    @property
    def points(self):
        return self.data.shape[0]

    def _column(self, name):
        key = name.strip().lower()
        if key in self._columns:
            return self._columns[key]
        match = re.fullmatch(r"v\((.+)\)", key)
        alias = match.group(1) if match else f"v({key})"
        return self._columns.get(alias)

    def __contains__(self, name):
        return isinstance(name, str) and self._column(name) is not None

    def __getitem__(self, name):
        column = self._column(name) if isinstance(name, str) else None
        if column is None:
            raise RawFileError(
                f"no vector {name!r} in plot {self.plotname!r} (has {', '.join(self.names)})"
            )
        return self.data[:, column].copy()

    def __repr__(self):
        return f"Raw({self.plotname!r}, {len(self.names)} vectors, {self.points} points)"


def read_raw(path, plot=None):
    """Read one plot of a raw file.

    A file that holds several plots (for example an operating point ahead of a
    transient from `ngspice -b -r`) needs `plot`, either an index or part of the
    plot name such as "transient".
    """
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror or error}") from error

    plots = []
    position = 0
    while True:
        while position < len(content) and content[position : position + 1].isspace():
            position += 1
        if position >= len(content):
            break
        if plots and not content.startswith(b"Title:", position):
            raise RawFileError(
                f"{path}: {len(content) - position} unexpected bytes after the data of plot "
                f"{plots[-1].plotname!r}"
            )
        raw, position = _read_plot(content, position, path)
        plots.append(raw)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return _select(plots, plot, path)


def _select(plots, plot, path):
    if plot is None:
        if len(plots) > 1:
            names = ", ".join(repr(raw.plotname) for raw in plots)
            raise RawFileError(f"{path}: {len(plots)} plots ({names}), choose one with plot=")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: no plot {plot}, the file has {len(plots)}")
        return plots[plot]
    matches = [raw for raw in plots if plot.lower() in raw.plotname.lower()]
    if len(matches) != 1:
        names = ", ".join(repr(raw.plotname) for raw in plots)
        raise RawFileError(f"{path}: {len(matches)} plots match {plot!r} (has {names})")
    return matches[0]


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data section")
    line = content[position:end].rstrip(b"\r")
    try:
        text = line.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header line {line[:60]!r}") from None
    return text, end + 1


def _read_plot(content, position, path):
    header = {}
    names = []
    types = []
    while True:
        line, position = _next_line(content, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        if not header and key != "title":
            raise RawFileError(f"{path}: plot does not begin with a title line")
        if key in header:
            raise RawFileError(f"{path}: header repeats {key!r}")
        header[key] = value.strip()

        if key == "variables":
            count = _count(header, "no. variables", path)
            for index in range(count):
                line, position = _next_line(content, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
            if len(set(names)) != len(names):
                raise RawFileError(f"{path}: repeated vector names")
        elif key in ("binary", "values"):
            break

    for required in ("plotname", "flags", "no. points", "variables"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in flags:
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")
    points = _count(header, "no. points", path)

    if key == "binary":
        data, position = _binary_block(content, position, points, len(names), path)
    else:
        data, position = _ascii_block(content, position, points, len(names), path)
    raw = Raw(header["title"], header["plotname"], flags, names, types, data)
    return raw, position


def _count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no {key!r} line before the variables")
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: garbled {key!r} value {header[key]!r}") from None
    if count < 0 or (key == "no. variables" and count == 0):
        raise RawFileError(f"{path}: bad {key!r} value {count}")
    return count


def _binary_block(content, position, points, variables, path):
    size = points * variables * 8
    available = len(content) - position
    if available < size:
        raise RawFileError(
            f"{path}: truncated binary block, {available // (variables * 8)} of {points} points"
        )
    data = np.frombuffer(content, dtype="<f8", count=points * variables, offset=position)
    return data.reshape(points, variables), position + size


def _ascii_block(content, position, points, variables, path):
    data = np.empty((points, variables))
    for point in range(points):
        values = []
        while len(values) < variables:
            end = content.find(b"\n", position)
            # A last line without its newline may be a number cut short, so it counts as truncation.
            if end < 0:
                raise RawFileError(f"{path}: truncated values, {point} of {points} points")
            fields = content[position:end].split()
            position = end + 1
            if not fields:
                continue
            if not values:
                if fields[0] != str(point).encode():
                    if fields[0].endswith(b":"):
                        raise RawFileError(f"{path}: truncated values, {point} of {points} points")
                    raise RawFileError(f"{path}: garbled values at point {point}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"{path}: garbled values at point {point}")
            try:
                values.append(float(fields[0]))
            except ValueError:
                raise RawFileError(f"{path}: garbled value at point {point}") from None
        data[point] = values
    return data, position
