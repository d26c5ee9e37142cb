import math
import os
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A data file written by a deck is missing or does not hold what was expected."""


_PRINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def signoff_path(name):
    """Path of a data file in the run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def _read_lines(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    return lines


def _number(path, number, token):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{path}: line {number}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}: line {number}: non-finite value {token!r}")
    return value


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
        except ValueError:
            return True
    return False


def read_wrdata(path, names, single_scale=None, header=None):
    """Read the vectors `names` from an ngspice wrdata file.

    Returns the scale and a dict of value arrays keyed by `names`. The layout
    is one scale column then the values (wr_singlescale) or a scale and value
    pair per vector, with or without a first line of vector names
    (wr_vecnames). For `single_scale` and `header`, True requires the layout,
    False forbids it and None accepts either.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    lines = _read_lines(path)

    # HEADER
    tokens = lines[0][1].split()
    has_header = _is_header(tokens) if header is None else header
    if has_header and not _is_header(tokens):
        raise WaveformError(f"{path}: expected a header line of vector names (set wr_vecnames)")
    if has_header:
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header but no data rows")

    # LAYOUT
    columns = len(tokens)
    single_columns = len(names) + 1
    pair_columns = 2 * len(names)
    if single_scale is None:
        single_scale = columns == single_columns
    expected = single_columns if single_scale else pair_columns
    if columns != expected:
        layout = "one scale column then the values" if single_scale else "a scale and value pair per vector"
        raise WaveformError(f"{path}: {columns} columns, expected {expected} ({layout} for {' '.join(names)})")

    if has_header:
        found = [token.lower() for token in (tokens[1:] if single_scale else tokens[1::2])]
        if found != [name.lower() for name in names]:
            raise WaveformError(f"{path}: header names {' '.join(found)}, expected {' '.join(names)}")
        if not single_scale and len({token.lower() for token in tokens[0::2]}) != 1:
            raise WaveformError(f"{path}: header scale names differ: {' '.join(tokens[0::2])}")

    # DATA ROWS
    rows = []
    for number, line in lines:
        row = line.split()
        if len(row) != columns:
            raise WaveformError(f"{path}: line {number}: {len(row)} columns, expected {columns}")
        rows.append([_number(path, number, token) for token in row])
    data = np.array(rows)

    # SCALE
    scale = data[:, 0]
    if not single_scale:
        for index in range(2, columns, 2):
            if not np.array_equal(data[:, index], scale):
                raise WaveformError(f"{path}: scale column {index + 1} differs from column 1")
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if backwards.size:
        number = lines[backwards[0] + 1][0]
        raise WaveformError(f"{path}: line {number}: scale runs backwards")

    values = data[:, 1:] if single_scale else data[:, 1::2]
    return scale, {name: values[:, index] for index, name in enumerate(names)}


def read_print_all(path):
    """Read every scalar written by ngspice `print a b > file`, keyed by its name in lower case."""
    values = {}
    for number, line in _read_lines(path):
        match = _PRINT_LINE.match(line)
        if not match:
            raise WaveformError(f"{path}: line {number}: expected 'name = value', found {line.strip()!r}")
        name = match.group(1).lower()
        if name in values:
            raise WaveformError(f"{path}: line {number}: {name} given twice")
        values[name] = _number(path, number, match.group(2))
    return values


def read_print(path, keys):
    """Read scalars written by ngspice `print a b > file`, one `a = value` line each.

    Returns a dict of the values for `keys`. Names match without regard to case.
    """
    values = read_print_all(path)
    missing = [key for key in keys if key.lower() not in values]
    if missing:
        raise WaveformError(f"{path}: missing {' '.join(missing)}")
    return {key: values[key.lower()] for key in keys}
