# ==============================================================================
# rawfile.py   ngspice raw file reader, binary and ASCII
# ==============================================================================

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __contains__(self, key):
        return key.lower() in self.names

    def __getitem__(self, key):
        try:
            index = self.names.index(key.lower())
        except ValueError:
            raise RawError(f"no vector {key!r} in plot {self.name!r}; it has {', '.join(self.names)}")
        return self.data[:, index]

    @property
    def scale(self):
        column = self.data[:, 0]
        return column.real if self.is_complex else column


def _read_plot(blob, pos):
    def next_line():
        nonlocal pos
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("raw file ends inside a header")
        line = blob[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        return line

    try:
        header = {}
        line = next_line()
        while not line.lower().startswith("variables:"):
            if ":" not in line:
                raise RawError(f"unreadable header line {line[:60]!r}")
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
            line = next_line()
        for key in ("title", "plotname", "flags", "no. variables", "no. points"):
            if key not in header:
                raise RawError(f"header has no {key!r} line")
        title = header["title"]
        name = header["plotname"]
        flags = header["flags"].lower().split()
        count = int(header["no. variables"])
        points = int(header["no. points"])
        names = []
        for index in range(count):
            fields = next_line().split()
            if len(fields) < 3 or int(fields[0]) != index:
                raise RawError(f"bad variable line {index}")
            names.append(fields[1].lower())
        kind = next_line().strip().lower()
    except UnicodeDecodeError as error:
        raise RawError(f"header is not text: {error}") from None
    except ValueError as error:
        if isinstance(error, RawError):
            raise
        raise RawError(f"bad number in header: {error}") from None
    if count < 1 or points < 0:
        raise RawError("header gives no variables")

    is_complex = "complex" in flags
    width = 2 if is_complex else 1

    if kind == "binary:":
        size = points * count * width * 8
        if pos + size > len(blob):
            raise RawError(f"binary data cut short: {len(blob) - pos} of {size} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=pos)
        pos += size
        values = values.reshape(points, count * width)
        if is_complex:
            data = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            data = values.copy()
    elif kind == "values:":
        data = np.zeros((points, count), dtype=complex if is_complex else float)
        for point in range(points):
            for index in range(count):
                fields = next_line().split()
                while not fields:
                    fields = next_line().split()
                if index == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawError(f"bad point line {point}")
                    token = fields[1]
                elif len(fields) == 1:
                    token = fields[0]
                else:
                    raise RawError(f"bad value line at point {point}, variable {index}")
                try:
                    if is_complex:
                        real, imag = token.split(",")
                        data[point, index] = complex(float(real), float(imag))
                    else:
                        data[point, index] = float(token)
                except ValueError:
                    raise RawError(f"bad value at point {point}, variable {index}") from None
    else:
        raise RawError(f"unknown data section {kind!r}")

    if not np.all(np.isfinite(data)):
        raise RawError("data holds NaN or infinity")
    return Plot(title, name, flags, names, data), pos


def read_raw(path):
    """Every plot of an ngspice raw file, in file order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path} is empty")
    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        plot, pos = _read_plot(blob, pos)
        plots.append(plot)
    return plots
