# ============================================================================
# raw.py    ngspice raw file reader, binary and ascii
# ============================================================================

# spicelib 1.6.4 (RawRead) was tried in place of this reader. It gave the
# same values on every bench's binary transient file and on the binary and
# ascii transient and AC cases, but raised on a transient followed by an
# operating point in one file, and read 9 of the 21 garbled cases of
# the reader tests without an error: an empty file, a header cut before
# the variables, one point less than the header in binary and ascii,
# unknown and damaged flags, a wrong variable count or index, and a NaN
# value. This reader stays, because a garbled raw file must fail.

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


FLAGS = {"real", "complex", "padded"}
REQUIRED = ("plotname", "flags", "no. variables", "no. points")


# ----------------------------------------------------------------------------
# One plot
# ----------------------------------------------------------------------------

class Plot:
    def __init__(self, header, names, kinds, data, is_complex, path):
        self.title = header.get("title", "")
        self.name = header["plotname"]
        self.header = header
        self.variables = names
        self.kinds = kinds
        self.is_complex = is_complex
        self.points = data.shape[1]
        self.path = path
        self._data = data

    @property
    def scale(self):
        return self.vector(self.variables[0])

    def _index(self, name):
        wanted = name.strip().lower()
        for candidate in _aliases(wanted):
            if candidate in self.variables:
                return self.variables.index(candidate)
        raise RawFileError(
            f"{self.path}: no vector {name!r} in plot {self.name!r} "
            f"(has {', '.join(self.variables)})")

    def has(self, name):
        try:
            self._index(name)
        except RawFileError:
            return False
        return True

    def vector(self, name):
        index = self._index(name)
        values = self._data[index]
        if self.is_complex and index == 0:
            return values.real.copy()
        return values.copy()


def _aliases(name):
    # Batch and interactive writes name branch currents differently
    yield name
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        yield f"{match.group(1)}#branch"
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        yield f"i({match.group(1)})"
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        yield match.group(1)
    elif "(" not in name:
        yield f"v({name})"


# ----------------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------------

class RawFile:
    def __init__(self, path, plots, choice):
        self.path = path
        self.plots = plots
        self.plot = self._choose(choice)

    def _choose(self, choice):
        if isinstance(choice, str):
            named = [plot for plot in self.plots
                     if plot.name.lower() == choice.lower()]
            if not named:
                raise RawFileError(f"{self.path}: no plot named {choice!r}")
            return named[-1]
        try:
            return self.plots[choice]
        except (IndexError, TypeError):
            raise RawFileError(
                f"{self.path}: no plot {choice!r} among {len(self.plots)}")

    def select(self, choice):
        self.plot = self._choose(choice)
        return self.plot

    @property
    def variables(self):
        return self.plot.variables

    @property
    def scale(self):
        return self.plot.scale

    def has(self, name):
        return self.plot.has(name)

    def vector(self, name):
        return self.plot.vector(name)


def read(path, plot=-1):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        parsed, offset = _parse_plot(blob, offset, path)
        plots.append(parsed)
    return RawFile(path, plots, plot)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _parse_plot(blob, offset, path):
    where = f"{path} at byte {offset}"
    header = {}
    names, kinds = [], []
    position = offset

    # header lines
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{where}: header ends without Binary or Values")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not header and not line.startswith("Title:"):
            raise RawFileError(f"{where}: plot does not start with Title "
                               "(trailing data or wrong point count)")
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{where}: unparsable header line {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            mode = key
            break
        if key == "variables":
            count = _count(header, "no. variables", where)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{where}: variable list truncated")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise RawFileError(
                        f"{where}: bad variable line {' '.join(fields)!r}")
                names.append(fields[1].lower())
                kinds.append(fields[2].lower())
            continue
        header[key] = value.strip()

    # header content
    for key in REQUIRED:
        if key not in header:
            raise RawFileError(f"{where}: header has no {key!r} line")
    count = _count(header, "no. variables", where)
    points = _count(header, "no. points", where)
    if len(names) != count:
        raise RawFileError(f"{where}: {len(names)} variables listed, "
                           f"header says {count}")
    if count < 1 or points < 1:
        raise RawFileError(f"{where}: plot holds no data "
                           f"({count} variables, {points} points)")
    flags = set(header["flags"].lower().split())
    if not flags or flags - FLAGS or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: unknown flags {header['flags']!r}")
    is_complex = "complex" in flags

    # values
    if mode == "binary":
        data, position = _binary(blob, position, count, points, is_complex,
                                 where)
    else:
        data, position = _ascii(blob, position, count, points, is_complex,
                                where)
    if not np.all(np.isfinite(data)):
        bad = [names[k] for k in range(count)
               if not np.all(np.isfinite(data[k]))]
        raise RawFileError(f"{where}: non-finite values in {', '.join(bad)}")

    return Plot(header, names, kinds, data, is_complex, path), position


def _count(header, key, where):
    text = header.get(key)
    if text is None:
        raise RawFileError(f"{where}: header has no {key!r} line")
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{where}: {key!r} is not a count: {text!r}")
    return int(text)


def _binary(blob, position, count, points, is_complex, where):
    width = 16 if is_complex else 8
    size = points * count * width
    if position + size > len(blob):
        raise RawFileError(
            f"{where}: binary data truncated ({len(blob) - position} bytes "
            f"for {points} points of {count} variables, need {size})")
    flat = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        pairs = flat.reshape(points, count, 2)
        data = (pairs[..., 0] + 1j * pairs[..., 1]).T.copy()
    else:
        data = flat.reshape(points, count).T.copy()
    return data, position + size


def _ascii(blob, position, count, points, is_complex, where):
    data = np.empty((count, points), dtype=complex if is_complex else float)
    lines = _lines(blob, position)
    for point in range(points):
        for variable in range(count):
            try:
                text, position = next(lines)
            except StopIteration:
                raise RawFileError(f"{where}: ascii data truncated at point "
                                   f"{point} of {points}") from None
            fields = text.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(
                        f"{where}: expected point {point}, got {text!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"{where}: bad value line {text!r}")
            data[variable, point] = _number(fields[0], is_complex, where)

    # ngspice ends each point with a blank line
    while position < len(blob) and blob[position:position + 1] in b" \t\r\n":
        position += 1
    return data, position


def _lines(blob, position):
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        text = blob[position:end].decode("latin-1").strip()
        position = end + 1
        if text:
            yield text, position


def _number(text, is_complex, where):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: bad number {text!r}") from None
