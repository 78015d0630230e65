"""Readers for ngspice wrdata files and for the result lines that signoff sim prints, and the configuration text that the scripts write."""

import json
import math
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
RESULT_LINE = re.compile(r"(?P<bench>\S+) (?P<corner>[^\s:]+)(?P<conditions>(?: [^\s:]+)*): (?P<items>.*)")
ITEM = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")
ELIDED = re.compile(r"(?P<items>.+) and \d+ more")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")


class SimFileError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number such as 100u, 1.6 or 2meg; letters after the scale factor are ignored, as in SPICE."""
    match = SPICE_NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise SimFileError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# wrdata files

def read_wrdata(path, names, complex_values=False, min_rows=10, scale_name=None):
    """(scale, {name: array}) from a file written with wr_singlescale and wr_vecnames.

    In a complex file every vector takes two neighbouring columns under one name, real then
    imaginary. The scale must rise strictly in a complex (AC) file, and may repeat a point in a
    real one as long as it ends above where it starts.
    """
    path = Path(path)
    if not path.is_file():
        raise SimFileError(f"{path} is missing")
    return parse_wrdata(path.read_text().split("\n"), names, path, complex_values, min_rows, scale_name)


def parse_wrdata(lines, names, source, complex_values=False, min_rows=10, scale_name=None):
    """read_wrdata on lines already read; source names them in errors."""
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise SimFileError(f"{source}: the file is empty")

    # header
    header = lines[0].split()
    if len(header) < 2 or any(_is_number(word) for word in header):
        raise SimFileError(f"{source}: unreadable header {lines[0].strip()!r}")
    if scale_name is not None and header[0] != scale_name:
        raise SimFileError(f"{source}: the first column is {header[0]}, not {scale_name}")

    # table
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise SimFileError(f"{source}: ragged table, line {number} has {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimFileError(f"{source}: unreadable number on line {number} ({error})") from None
    if len(rows) < min_rows:
        raise SimFileError(f"{source}: short table, {len(rows)} rows where at least {min_rows} are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimFileError(f"{source}: a value is not finite")

    # columns
    columns = {}
    for name in names:
        where = [index for index, word in enumerate(header) if word == name and index > 0]
        if complex_values:
            if len(where) != 2 or where[1] != where[0] + 1:
                raise SimFileError(f"{source}: no real and imaginary columns for {name}")
            columns[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            if len(where) != 1:
                raise SimFileError(f"{source}: {len(where)} columns named {name} where one was expected")
            columns[name] = table[:, where[0]]

    # scale
    scale = table[:, 0]
    steps = np.diff(scale)
    if complex_values and np.any(steps <= 0):
        raise SimFileError(f"{source}: {header[0]} does not rise strictly")
    if np.any(steps < 0) or scale[-1] <= scale[0]:
        raise SimFileError(f"{source}: {header[0]} does not rise")
    return scale, columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# signoff sim result lines

def parse_summary(text, bench, corner, at=None):
    """{name: value} from the one result line of bench at corner in the output of signoff sim.

    A line reads `BENCH CORNER [CONDITION ...]: name=value, ...`, and a long one ends in
    `and N more`, which is dropped. at (None, "iload=1m" or {"iload": "1m"}) names conditions
    that the line must carry. A bare-word condition such as `mismatch` marks another kind of
    line, which is chosen only when at names that word too.
    """
    wanted = _condition_words(at)
    found = []
    for line in text.splitlines():
        match = RESULT_LINE.fullmatch(line.strip())
        if not match or (match["bench"], match["corner"]) != (bench, corner):
            continue
        conditions = set(match["conditions"].split())
        labels = {word for word in conditions if "=" not in word}
        if all(any(_same_condition(word, have) for have in conditions) for word in wanted) and labels <= wanted:
            found.append(match)
    where = f"{bench} {corner}" + (f" {' '.join(sorted(wanted))}" if wanted else "")
    if not found:
        raise SimFileError(f"no result line for {where} in the output of signoff sim")
    if len(found) > 1:
        lines = "\n".join(match.string for match in found)
        raise SimFileError(f"{len(found)} result lines for {where} where one was expected:\n{lines}")

    line = found[0].string
    items = found[0]["items"].strip()
    elided = ELIDED.fullmatch(items)
    if elided:
        items = elided["items"]
    figures = {}
    for item in items.split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match or not NUMBER.fullmatch(match["value"]):
            raise SimFileError(f"{where}: unreadable item {item!r} in: {line}")
        if match["name"] in figures:
            raise SimFileError(f"{where}: {match['name']} is printed twice in: {line}")
        value = float(match["value"])
        if not math.isfinite(value):
            raise SimFileError(f"{where}: {match['name']} is {match['value']} in: {line}")
        figures[match["name"]] = value
    return figures


def _same_condition(wanted, printed):
    """True for the same word, or the same name at the same number (signoff prints iload=0 as iload=0.0)."""
    if wanted == printed:
        return True
    name, equals, value = wanted.partition("=")
    printed_name, printed_equals, printed_value = printed.partition("=")
    if not (equals and printed_equals and name == printed_name):
        return False
    try:
        return spice_number(value) == spice_number(printed_value)
    except SimFileError:
        return False


def _condition_words(at):
    if at is None:
        return set()
    if isinstance(at, str):
        return set(at.split())
    if isinstance(at, Mapping):
        return {f"{key}={value}" for key, value in at.items()}
    return {str(word) for word in at}


# configurations

def drawn_cells(config):
    """Blocks that a parsed configuration takes from their layouts."""
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def with_benches(text, header, benches):
    """A configuration's text under a comment line, with [[bench]] tables of strings and string lists added."""
    lines = [f"# {header}", text.rstrip()]
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n"
