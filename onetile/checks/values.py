"""Lines of signoff's values.csv and run record"""

import csv
import io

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
