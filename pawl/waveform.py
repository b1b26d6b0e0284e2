"""Reader for files written by ngspice's wrdata.

The reader expects the format that ngspice 45 writes after
``set wr_singlescale`` and ``set wr_vecnames``:

* The first row holds the names, the scale first (``time``, ``frequency``,
  ``temp-sweep``, ``v-sweep``, ...) and then one name per column.
* Every further row holds one point, the scale and then the vectors, as
  whitespace-separated numbers in ``%e`` form. Rows end in a space.
* A complex vector takes two adjacent columns, real then imaginary, and its
  name is written over both (``frequency v(out) v(out)``). A real vector of an
  .ac run, such as ``vdb(out)`` or ``vm(out)``, takes one column.

Without ``wr_singlescale`` ngspice repeats the scale before every vector, and
without ``wr_vecnames`` it writes no names. Neither form is accepted.
"""

import math
import pathlib
from dataclasses import dataclass, field

import numpy as np

from . import MeasurementError, run


@dataclass
class Waveform:
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def vector(self, name=None):
        """Return the named vector, or the first one when no name is given."""
        if not self.vectors:
            raise MeasurementError("the file holds a scale and no vector")
        if name is None:
            return next(iter(self.vectors.values()))
        if name not in self.vectors:
            known = ", ".join(self.vectors)
            raise MeasurementError(f"no vector {name!r} in the file (it holds {known})")
        return self.vectors[name]

    def first_name(self):
        return next(iter(self.vectors))


def _number(text, path, row):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: row {row}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: row {row}: {text!r} is not a finite number")
    return value


def _columns(names, path):
    """Group the header into (name, first column, complex) entries."""
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        pair = column + 1 < len(names) and names[column + 1] == name
        groups.append((name, column, pair))
        column += 2 if pair else 1
    seen = set()
    for name, _, _ in groups:
        if name == names[0]:
            raise MeasurementError(f"{path}: the scale {name!r} is repeated (set wr_singlescale)")
        if name in seen:
            raise MeasurementError(f"{path}: vector {name!r} is written more than once")
        seen.add(name)
    return groups


def read(path):
    """Read a wrdata file and return its scale and vectors."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MeasurementError(f"{path}: is a directory") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: the file is empty")

    names = rows[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(
            f"{path}: the first row holds numbers, not vector names (set wr_vecnames)"
        )
    if len(names) < 2:
        raise MeasurementError(f"{path}: the header names a scale and no vector")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: the header is followed by no data")

    width = len(rows[1])
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            raise MeasurementError(
                f"{path}: row {number} has {len(row)} fields, row 2 has {width} (ragged rows)"
            )
    if width != len(names):
        raise MeasurementError(
            f"{path}: the header names {len(names)} columns and the rows hold {width}"
        )

    data = np.array(
        [[_number(text, path, number) for text in row] for number, row in enumerate(rows[1:], start=2)]
    )
    scale = data[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) <= 0):
        where = int(np.argmax(np.diff(scale) <= 0)) + 3
        raise MeasurementError(
            f"{path}: the scale {names[0]!r} does not increase at row {where}"
        )

    vectors = {}
    for name, column, pair in _columns(names, path):
        if pair:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return Waveform(names[0], scale, vectors)


def require_scale(waveform, name, path):
    if waveform.scale_name != name:
        raise MeasurementError(
            f"{path}: the scale is {waveform.scale_name!r}, a {name!r} run is needed"
        )


def require_real(values, name, path):
    if np.iscomplexobj(values):
        raise MeasurementError(f"{path}: vector {name!r} is complex, a real vector is needed")
    return values


def write(path, scale_name, scale, vectors):
    """Write a scale and vectors in the same form, complex vectors as two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m pawl.waveform", description="Check a wrdata file.")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)

    def measure():
        waveform = read(arguments.file)
        return [
            ("points", len(waveform.scale)),
            ("vectors", len(waveform.vectors)),
            ("scale_first", waveform.scale[0]),
            ("scale_last", waveform.scale[-1]),
        ]

    return run(measure, parser.prog)


if __name__ == "__main__":
    raise SystemExit(main())
