"""Lines of signoff's values.csv and run record"""

import csv
import io
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


def csv_lines(text, path, error, header):
    """Each line after `header` as (line number, fields), or `error` raised if the file does not parse."""
    try:
        lines = list(csv.reader(io.StringIO(text), strict=True))
    except csv.Error as problem:
        raise error(f"{path}: {problem}") from None
    if not lines or lines[0] != header:
        raise error(f"{path}: the first line is not {','.join(header)}")
    return list(enumerate(lines[1:], start=2))


def value_lines(text, path, error):
    """Each line of values.csv as (line number, five fields), or `error` raised on the first bad line."""
    lines = csv_lines(text, path, error, HEADER)
    for number, fields in lines:
        if len(fields) != len(HEADER):
            raise error(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
    return lines


def run_label(folder):
    """A sign-off run folder as its path inside the checkout that made it (build/signoff/NAME)."""
    folder = Path(folder).resolve()
    return folder.relative_to(folder.parents[2]).as_posix() if len(folder.parents) > 2 else folder.name
