import math
import re
from pathlib import Path

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value


def read_wrdata(path):
    """Columns of an ngspice wrdata file as [x, y1, y2, ...]; each vector's repeated scale is checked and dropped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) % 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected scale and value pairs")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    width = len(rows[0])
    columns = [[] for _ in range(1 + width // 2)]
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, the first has {width}")
        scales = row[0::2]
        if any(scale != scales[0] for scale in scales):
            raise ValueError(f"{path}: row {number} mixes scales {scales}")
        columns[0].append(scales[0])
        for index, value in enumerate(row[1::2], 1):
            columns[index].append(value)
    return columns


def read_values(path):
    """The 'name = number' lines of a log or text file, the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = _VALUE.match(line)
        if match:
            values[match[1]] = _number(match[2], f"{path}:{number}")
    return values


def require(values, *names):
    """The named values, in order; a missing one is an error."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing values: {', '.join(missing)}")
    return [values[name] for name in names]
