import math
import os


class Refused(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Refused(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise Refused(f"{what} is not finite: {text!r}")
    return value


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise Refused(f"{name} is not set")
    return value


def table(path, header, what):
    """The rows of a table that a deck writes with wrdata, each as (where, fields), under the header it names."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Refused(f"the deck's {what} cannot be read: {error}") from None
    if not lines or lines[0] != header:
        raise Refused(f"{path}: header is not {' '.join(header)}")
    found = []
    for line, fields in enumerate(lines[1:], 2):
        where = f"{path}, line {line}"
        if len(fields) != len(header):
            raise Refused(f"{where}: {len(fields)} fields, not {len(header)}")
        found.append((where, fields))
    return found
