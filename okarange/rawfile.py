# ngspice raw-file reader

import os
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
}

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")

WRAPPED_NAME = re.compile(r"^[vi]\((.*)\)$")


class RawFileError(ValueError):
    pass


class RawData:

    def __init__(self, plotname, names, vectors, complex_data, path=""):
        self.plotname = plotname
        self.names = names
        self.vectors = vectors
        self.complex_data = complex_data
        self.path = path

    def __repr__(self):
        return (f"RawData({self.plotname!r}, {len(self.names)} vectors, "
                f"{self.points} points)")

    @property
    def points(self):
        if not self.names:
            return 0
        return len(self.vectors[self.names[0]])

    def find(self, name):
        key = name.strip().lower()
        if key in self.vectors:
            return key

        # accept a node name without its v(...) wrapper, and the reverse
        wrapped = f"v({key})"
        if wrapped in self.vectors:
            return wrapped
        match = WRAPPED_NAME.match(key)
        if match and match.group(1) in self.vectors:
            return match.group(1)
        return None

    def __contains__(self, name):
        return self.find(name) is not None

    def __getitem__(self, name):
        key = self.find(name)
        if key is None:
            where = f" in {self.path}" if self.path else ""
            raise KeyError(f"no vector '{name}' in plot '{self.plotname}'{where} "
                           f"(has: {', '.join(self.names)})")
        return self.vectors[key]


def read_raw(path, plot=None):
    plots = read_raw_plots(path)
    if plot is None:
        return plots[-1]

    # pick the last plot of that name
    chosen = [data for data in plots if data.plotname.lower() == plot.strip().lower()]
    if not chosen:
        names = ", ".join(repr(data.plotname) for data in plots)
        raise RawFileError(f"{path}: no plot named '{plot}' (has: {names})")
    return chosen[-1]


def read_raw_plots(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: raw file not found")
    with open(path, "rb") as stream:
        content = stream.read()
    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content):
        data, position = _read_plot(content, position, path)
        plots.append(data)

        # allow only blank space between and after plots
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def _read_plot(content, position, path):
    header, names, position, section = _read_header(content, position, path)
    flags = header["flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded raw files are not supported")

    count = len(names)
    points = _header_int(header, "no. points", path)
    if section == "binary":
        table, position = _read_binary(content, position, count, points, complex_data, path)
    else:
        table, position = _read_ascii(content, position, count, points, complex_data, path)

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return RawData(header["plotname"], names, vectors, complex_data, path), position


def _read_header(content, position, path):
    header = {}
    names = []
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Binary: or Values: line")
        raw_line = content[position:end]
        position = end + 1
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header line {raw_line[:40]!r}") from None

        # read variable lines, which begin with white space
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            if int(fields[0]) != len(names):
                raise RawFileError(f"{path}: variable {fields[1]} listed as number "
                                   f"{fields[0]}, expected {len(names)}")
            names.append(fields[1].lower())
            continue
        if not line.strip():
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key == "variables":
            in_variables = True
            continue
        if key in ("binary", "values"):
            section = key
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        in_variables = False
        header[key] = value.strip()

    # check the header against its own counts
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    count = _header_int(header, "no. variables", path)
    if count != len(names):
        raise RawFileError(f"{path}: header says {count} variables but lists {len(names)}")
    if count == 0:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no variables")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names in {names}")
    return header, names, position, section


def _header_int(header, key, path):
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not an integer: {header[key]!r}") from None
    if value < 0:
        raise RawFileError(f"{path}: '{key}' is negative: {value}")
    return value


def _read_binary(content, position, count, points, complex_data, path):
    width = 2 if complex_data else 1
    needed = points * count * width * 8
    available = len(content) - position
    if available < needed:
        raise RawFileError(f"{path}: binary data truncated, {available} bytes for "
                           f"{points} points that need {needed}")

    numbers = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=position)
    if complex_data:
        pairs = numbers.reshape(points, count, 2)
        table = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        table = numbers.reshape(points, count)
    return table, position + needed


def _read_ascii(content, position, count, points, complex_data, path):
    # end the section where the next plot begins
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    section = content[position:end]
    if points and not section.endswith(b"\n"):
        raise RawFileError(f"{path}: ASCII data ends inside a line, file truncated")

    tokens = section.split()
    needed = points * (count + 1)
    if len(tokens) < needed:
        raise RawFileError(f"{path}: ASCII data truncated, {len(tokens)} fields for "
                           f"{points} points that need {needed}")
    if len(tokens) > needed:
        raise RawFileError(f"{path}: ASCII data has {len(tokens) - needed} fields "
                           f"beyond {points} points")

    dtype = complex if complex_data else float
    table = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point).encode():
            raise RawFileError(f"{path}: point {point} is numbered {row[0].decode(errors='replace')!r}")
        for index, token in enumerate(row[1:]):
            table[point, index] = _parse_value(token, complex_data, path, point)
    return table, end


def _parse_value(token, complex_data, path, point):
    text = token.decode("ascii", errors="replace")
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad value {text!r} at point {point}") from None
