# ngspice raw-file reader

import os
import re

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags", "no. variables",
               "no. points", "dimensions"}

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
    count = _check_layout(content, path)

    # Name the dialect: files without a Command: line (ngspice before 44, the
    # tests' own) are not detected. Read each plot's own traces, as "*" would
    # read the first plot's names in every plot.
    try:
        spice = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        for plot in spice.plots:
            plot.read_trace_data(plot.get_trace_names())
    except (SpiceReadException, KeyError, ValueError) as error:
        # spicelib raises one type for every fault, so tell a cut binary section by its message
        fault = "truncated" if "not enough data" in str(error).lower() else "unreadable"
        raise RawFileError(f"{path}: data {fault}, spicelib says: {error}") from error
    if len(spice.plots) != count:
        raise RawFileError(f"{path}: spicelib reads {len(spice.plots)} plots, the headers give {count}")
    return [_plot_data(plot, path) for plot in spice.plots]


def _plot_data(plot, path):
    traces = plot.get_trace_names()
    names = [trace.lower() for trace in traces]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names in {names}")

    # Take .data, as get_wave() returns the absolute value of a time axis (an LTspice workaround).
    vectors = {name: np.array(plot.get_trace(trace).data) for name, trace in zip(names, traces)}
    complex_data = "complex" in (flag.lower() for flag in plot.flags)
    return RawData(plot.get_plot_name(), names, vectors, complex_data, path)


def _check_layout(content, path):
    # Walk the headers for faults that spicelib lets pass, such as an overlong
    # ASCII section or bytes after the last plot. A cut binary section ends the
    # walk quietly, as spicelib reports it.
    count = 0
    position = 0
    while position < len(content):
        header, variables, position, section = _check_header(content, position, path)
        points = _header_int(header, "no. points", path)
        if section == "binary":
            width = 2 if "complex" in header["flags"].lower().split() else 1
            position += points * variables * width * 8
        else:
            position = _check_ascii(content, position, variables, points, path)
        count += 1

        # allow only blank space between and after plots
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1
    return count


def _check_header(content, position, path):
    header = {}
    variables = 0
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

        # count variable lines, which begin with white space
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            variables += 1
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
    if count != variables:
        raise RawFileError(f"{path}: header says {count} variables but lists {variables}")
    flags = header["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags) or "unpadded" in flags:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")
    return header, variables, position, section


def _header_int(header, key, path):
    if not header[key].isdigit():
        raise RawFileError(f"{path}: '{key}' is not an integer: {header[key]!r}")
    return int(header[key])


def _check_ascii(content, position, variables, points, path):
    # end the section where the next plot begins
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    section = content[position:end]
    if points and not section.endswith(b"\n"):
        raise RawFileError(f"{path}: ASCII data ends inside a line, file truncated")

    fields = len(section.split())
    needed = points * (variables + 1)
    if fields < needed:
        raise RawFileError(f"{path}: ASCII data truncated, {fields} fields for "
                           f"{points} points that need {needed}")
    if fields > needed:
        raise RawFileError(f"{path}: ASCII data has {fields - needed} fields beyond {points} points")
    return end
