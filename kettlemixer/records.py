import math

import numpy as np


class RecordError(ValueError):
    pass


class Records(dict):
    """Vectors of one wrdata file by name, with the name of its scale (first column).

    Indexing a vector that is not in the file raises RecordError with the path.
    """

    def __init__(self, path, scale, vectors):
        super().__init__(vectors)
        self.path = path
        self.scale = scale

    def __missing__(self, name):
        raise RecordError(f"{self.path}: no vector {name!r} (file has {', '.join(self)})")


def printed(text):
    """Figures of a bench's output, from its "name = number" lines, by name."""
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = float(value)
    return found


def require(records, *names):
    """Return the named vectors in order, raising RecordError if any is missing."""
    missing = [name for name in names if name not in records]
    if missing:
        path = getattr(records, "path", "records")
        raise RecordError(f"{path}: missing vector(s) {', '.join(missing)} (file has {', '.join(records)})")
    return tuple(records[name] for name in names)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The first column is the scale (time, frequency, sweep), always real.  A
    complex vector is written as two adjacent columns of the same name, real
    then imaginary, and is returned as one complex array.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read wrdata file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise RecordError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise RecordError(f"{path}: header but no data rows")

    # DATA ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise RecordError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(names):
            # A name with spaces (an expression such as "v(a) - v(b)") splits the header.
            hint = " (a vector name with spaces? name it with let first)" if number == 2 else ""
            raise RecordError(f"{path}:{number}: {len(fields)} fields but the header names {len(names)} columns{hint}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise RecordError(f"{path}:{number}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    table = np.array(rows)

    # VECTORS
    scale = names[0]
    vectors = {scale: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        run = 1
        while column + run < len(names) and names[column + run] == name:
            run += 1

        # Transient vectors are always real, so a pair under a time scale is a name given twice.
        if run == 1:
            value = table[:, column]
        elif run == 2 and scale != "time":
            value = table[:, column] + 1j * table[:, column + 1]
        else:
            raise RecordError(f"{path}: vector {name!r} fills {run} adjacent columns (named more than once in wrdata?)")

        if name == scale:
            # The scale asked for again: keep the real first column.
            if column != 1:
                raise RecordError(f"{path}: scale {name!r} repeated (written without wr_singlescale?)")
        elif name in vectors:
            raise RecordError(f"{path}: vector {name!r} appears twice")
        else:
            vectors[name] = value
        column += run

    return Records(path, scale, vectors)
