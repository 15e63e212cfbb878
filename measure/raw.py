import re
from collections import OrderedDict
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# PLOT

class Plot:
    def __init__(self, path, name, title, date, flags, variables, types, commands, options, dimensions):
        self.path = path
        self.name = name
        self.title = title
        self.date = date
        self.flags = flags
        self.variables = variables  # name -> numpy array, in file order
        self.types = types  # name -> ngspice type (voltage, current, time, ...)
        self.commands = commands
        self.options = options
        self.dimensions = dimensions

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale_name(self):
        return next(iter(self.variables))

    @property
    def scale(self):
        return self.variables[self.scale_name]

    def __len__(self):
        return len(self.scale)

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.variables)} vectors, {len(self)} points)"


# VECTOR LOOKUP

def _canonical(name):
    text = name.strip().lower().replace(" ", "")
    match = re.fullmatch(r"v\((.+)\)", text)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", text)
    if match:
        return match.group(1) + "#branch"
    return text


def vector(plot, name):
    wanted = _canonical(name)
    found = [key for key in plot.variables if key.lower() == name.strip().lower()]
    if not found:
        found = [key for key in plot.variables if _canonical(key) == wanted]
    if not found:
        raise MeasureError(
            f"{plot.path}: plot '{plot.name}' has no vector '{name}' "
            f"(it has {', '.join(plot.variables)})"
        )
    if len(found) > 1:
        raise MeasureError(
            f"{plot.path}: plot '{plot.name}' has several vectors matching '{name}' ({', '.join(found)})"
        )
    return plot.variables[found[0]]


# READER

_HEADER_KEYS = (
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
)
_FLAG_WORDS = {"real", "complex", "padded", "unpadded"}
_VARIABLE_ATTRIBUTES = {"min", "max", "color", "grid", "plot"}


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.position = 0
        self.line_number = 0

    def fail(self, message):
        raise MeasureError(f"{self.path}: line {self.line_number}: {message}")

    def at_end(self):
        return self.position >= len(self.data)

    def next_line(self):
        if self.at_end():
            return None
        end = self.data.find(b"\n", self.position)
        if end < 0:
            end = len(self.data)
        raw_line = self.data[self.position:end]
        self.position = end + 1
        self.line_number += 1
        try:
            return raw_line.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            self.fail("header line is not text (garbled header)")

    def split_header(self, line):
        if ":" in line:
            key, value = line.split(":", 1)
            key = " ".join(key.split()).lower()
            if key in _HEADER_KEYS:
                return key, value.strip()
        shown = line if len(line) <= 60 else line[:60] + "..."
        self.fail(f"unknown header line {shown!r}")

    def count(self, key, text):
        try:
            value = int(text)
        except ValueError:
            self.fail(f"'{key}' is not an integer ('{text}')")
        if value < 0:
            self.fail(f"'{key}' is negative ({value})")
        return value

    def read(self):
        plots = []
        pending = {"title": "", "date": "", "commands": [], "options": []}
        plot = None
        while True:
            line = self.next_line()
            if line is None:
                break
            if not line.strip():
                continue
            key, value = self.split_header(line)

            if key in ("title", "date"):
                if plot is not None:
                    self.fail(f"'{key}' inside the header of plot '{plot['name']}'")
                pending[key] = value
                pending.setdefault("line", self.line_number)
            elif key in ("command", "option"):
                target = plot if plot is not None else pending
                target[key + "s"].append(value)
                if plot is None:
                    pending.setdefault("line", self.line_number)
            elif key == "plotname":
                if plot is not None:
                    self.fail(f"plot '{plot['name']}' has no data before the next plot")
                plot = {
                    "name": value, "title": pending["title"], "date": pending["date"],
                    "commands": pending["commands"], "options": pending["options"],
                    "flags": None, "nvars": None, "npoints": None, "dimensions": None,
                    "names": None, "types": None,
                }
                pending = {"title": "", "date": "", "commands": [], "options": []}
            elif plot is None:
                self.fail(f"'{key}' comes before any Plotname line")
            elif key == "flags":
                words = tuple(word.lower() for word in value.split())
                unknown = [word for word in words if word not in _FLAG_WORDS]
                if unknown:
                    self.fail(f"unknown flag '{unknown[0]}'")
                if ("real" in words) == ("complex" in words):
                    self.fail(f"flags '{value}' must hold exactly one of real and complex")
                plot["flags"] = words
            elif key == "no. variables":
                plot["nvars"] = self.count(key, value)
            elif key == "no. points":
                plot["npoints"] = self.count(key, value)
            elif key == "dimensions":
                plot["dimensions"] = value
            elif key == "variables":
                self.read_variables(plot, value)
            else:
                self.read_values(plot, binary=(key == "binary"), rest=value)
                plots.append(self.finish(plot))
                plot = None

        if plot is not None:
            raise MeasureError(f"{self.path}: truncated, plot '{plot['name']}' ends before its data")
        if "line" in pending:
            raise MeasureError(
                f"{self.path}: truncated, the header from line {pending['line']} ends before its Plotname"
            )
        if not plots:
            raise MeasureError(f"{self.path}: holds no plot")
        return plots

    def read_variables(self, plot, rest):
        for key, label in (("flags", "Flags"), ("nvars", "No. Variables"), ("npoints", "No. Points")):
            if plot[key] is None:
                self.fail(f"plot '{plot['name']}' has no '{label}' line before its variables")
        if plot["nvars"] == 0:
            self.fail(f"plot '{plot['name']}' declares no variables")
        if plot["npoints"] == 0:
            self.fail(f"plot '{plot['name']}' declares no points (an interrupted run leaves 0)")

        names, types = [], []
        line = rest
        for index in range(plot["nvars"]):
            if index > 0 or not line:
                line = self.next_line()
                if line is None:
                    raise MeasureError(
                        f"{self.path}: truncated, plot '{plot['name']}' lists "
                        f"{index} of {plot['nvars']} variables"
                    )
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(index):
                self.fail(f"bad variable line '{line.strip()}', expected variable {index}")
            for attribute in fields[3:]:
                if attribute.split("=", 1)[0].lower() not in _VARIABLE_ATTRIBUTES:
                    self.fail(f"unsupported variable attribute '{attribute}'")
            if fields[1] in names:
                self.fail(f"variable '{fields[1]}' appears twice")
            names.append(fields[1])
            types.append(fields[2])
        plot["names"] = names
        plot["types"] = types

    def read_values(self, plot, binary, rest):
        if rest:
            self.fail(f"unexpected text '{rest}' after the data keyword")
        if plot["names"] is None:
            self.fail(f"plot '{plot['name']}' has data before its variables")
        if binary:
            plot["matrix"] = self.read_binary(plot)
        else:
            plot["matrix"] = self.read_ascii(plot)

    def read_binary(self, plot):
        nvars, npoints = plot["nvars"], plot["npoints"]
        width = 16 if "complex" in plot["flags"] else 8
        size = nvars * npoints * width
        available = len(self.data) - self.position
        if available < size:
            raise MeasureError(
                f"{self.path}: truncated, plot '{plot['name']}' declares {npoints} points "
                f"({size} bytes) but only {available} bytes follow"
            )
        values = np.frombuffer(self.data, dtype="<f8", count=size // 8, offset=self.position)
        self.position += size
        if width == 16:
            values = values[0::2] + 1j * values[1::2]
        return values.reshape(npoints, nvars)

    def read_ascii(self, plot):
        nvars, npoints = plot["nvars"], plot["npoints"]
        is_complex = "complex" in plot["flags"]
        matrix = np.zeros((npoints, nvars), dtype=complex if is_complex else float)
        point, column = 0, -1
        while point < npoints:
            line = self.next_line()
            if line is None or (column < 0 and self.looks_like_header(line)):
                raise MeasureError(
                    f"{self.path}: truncated, plot '{plot['name']}' declares {npoints} points "
                    f"but the data holds {point}"
                )
            for token in line.split():
                if point == npoints:
                    self.fail(f"value '{token}' beyond the {npoints} declared points")
                if column < 0:
                    if token != str(point):
                        self.fail(f"expected point index {point}, found '{token}'")
                    column = 0
                    continue
                matrix[point, column] = self.number(token, is_complex)
                column += 1
                if column == nvars:
                    point, column = point + 1, -1
        return matrix

    @staticmethod
    def looks_like_header(line):
        if ":" not in line:
            return False
        key = " ".join(line.split(":", 1)[0].split()).lower()
        return key in _HEADER_KEYS

    def number(self, token, is_complex):
        parts = token.split(",")
        try:
            if is_complex and len(parts) == 2:
                return complex(float(parts[0]), float(parts[1]))
            if not is_complex and len(parts) == 1:
                return float(parts[0])
        except ValueError:
            pass
        self.fail(f"cannot parse '{token}' as a {'complex' if is_complex else 'real'} number")

    def finish(self, plot):
        matrix = plot["matrix"]
        variables = OrderedDict()
        types = OrderedDict()
        for column, (name, kind) in enumerate(zip(plot["names"], plot["types"])):
            values = np.array(matrix[:, column])
            # ngspice batch output (-r) leaves the imaginary part of the AC frequency
            # scale uninitialised, so the frequency is kept real.
            if column == 0 and kind == "frequency" and np.iscomplexobj(values):
                values = values.real.copy()
            variables[name] = values
            types[name] = kind
        return Plot(
            path=self.path, name=plot["name"], title=plot["title"], date=plot["date"],
            flags=plot["flags"], variables=variables, types=types,
            commands=plot["commands"], options=plot["options"], dimensions=plot["dimensions"],
        )


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: raw file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise MeasureError(f"{path}: raw file is empty")
    return _Reader(path, data).read()
