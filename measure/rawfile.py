"""ngspice raw files"""

import sys
from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name} in plot '{self.name}'")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def scale(self):
        return self.data[self.variables[0]]


def read_raw(path):
    """Return every plot of an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as file:
            content = file.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def _read_plot(path, content, position):
    # Read the header line by line
    header = {}
    names = []
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a data section")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line '{line.strip()}'")
            if int(fields[0]) != len(names):
                raise RawFileError(f"{path}: variable {fields[1]} has index {fields[0]}, expected {len(names)}")
            names.append(fields[1].lower())
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line}'")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    if not all(key in header for key in ("title", "plotname", "flags")):
        raise RawFileError(f"{path}: header lacks Title, Plotname or Flags")

    # Check the counts
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks a readable variable or point count") from None
    if count != len(names):
        raise RawFileError(f"{path}: header gives {count} variables, {len(names)} are listed")
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' holds no data")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")

    # Read the data block
    if key == "binary":
        values, position = _binary(path, content, position, count, points, is_complex)
    else:
        values, position = _ascii(path, content, position, count, points, is_complex)

    data = {name: values[:, index] for index, name in enumerate(names)}
    plot = Plot(header["title"], header["plotname"], is_complex, names, data)
    return plot, position


def _binary(path, content, position, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if position + size > len(content):
        raise RawFileError(f"{path}: binary data truncated ({len(content) - position} of {size} bytes)")
    values = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values.copy(), position + size


def _ascii(path, content, position, count, points, is_complex):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            while content[position:position + 1] in (b"\n", b"\r"):
                position += 1
            if position >= len(content):
                raise RawFileError(f"{path}: ASCII data truncated at point {point} of {points}")
            end = content.find(b"\n", position)
            end = len(content) if end < 0 else end
            line = content[position:end].decode("latin-1")
            position = end + 1

            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: garbled data line '{line.strip()}' at point {point}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"{path}: garbled data line '{line.strip()}' at point {point}")
            values[point, index] = _number(path, fields[0], is_complex)
    return values, position


def _number(path, text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: unreadable number '{text}'") from None


if __name__ == "__main__":
    for plot in read_raw(sys.argv[1]):
        print(f"{plot.name}: {len(plot.scale)} points, {'complex' if plot.complex else 'real'}")
        for name in plot.variables:
            print(f"  {name}")
