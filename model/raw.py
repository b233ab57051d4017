import re
from pathlib import Path

import numpy as np

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
KNOWN = REQUIRED + ("date", "command", "option")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class RawFileError(ValueError):
    pass


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: empty file")

    header, names, position, binary = parse_header(path, data)
    count = header["no. points"]
    if binary:
        values = binary_values(path, data[position:], count, len(names))
    else:
        values = ascii_values(path, data[position:], count, len(names), data.count(b"\n", 0, position))

    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        point, index = bad[0]
        raise RawFileError(f"{path}: {names[index]} is {values[point, index]} at point {point}")

    return collect(path, names, values)


def parse_header(path, data):
    header = {}
    names = []
    lines = header_lines(data)
    for line_number, line, position in lines:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()

        if key in ("values", "binary"):
            if not names:
                raise RawFileError(f"{path}: no Variables: list before {key.title()}:")
            return header, names, position, key == "binary"
        if names:
            raise RawFileError(
                f"{path}: line {line_number}: {line.strip()!r} follows the variable list"
                f" (No. Variables is {header['no. variables']})"
            )
        if not colon:
            raise RawFileError(f"{path}: line {line_number}: expected a header field, got {line!r}")

        if key == "variables":
            missing = [field for field in REQUIRED if field not in header]
            if missing:
                raise RawFileError(f"{path}: header lacks {', '.join(field.title() + ':' for field in missing)}")
            names = variable_names(path, lines, header["no. variables"])
        elif key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots are not supported")
        elif key not in KNOWN:
            raise RawFileError(f"{path}: line {line_number}: unknown header field {line!r}")
        elif key in ("no. variables", "no. points"):
            header[key] = positive_count(path, line_number, key, value)
        elif key == "flags":
            check_flags(path, value)
            header[key] = value
        else:
            header[key] = value

    raise RawFileError(f"{path}: no Values: or Binary: line, the header is incomplete")


def header_lines(data):
    position = 0
    line_number = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        line_number += 1
        if line.strip():
            yield line_number, line, position


def variable_names(path, lines, count):
    names = []
    for index in range(count):
        line_number, line, _ = next(lines, (None, None, None))
        if line is None:
            raise RawFileError(f"{path}: file ends inside the Variables: list")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(
                f"{path}: line {line_number}: variable {index} expected, got {line.strip()!r}"
                f" (No. Variables is {count})"
            )
        names.append(fields[1].lower())
    return names


def positive_count(path, line_number, key, value):
    if not value.isdigit() or int(value) < 1:
        raise RawFileError(f"{path}: line {line_number}: bad {key.title()} value {value!r}")
    return int(value)


def check_flags(path, value):
    flags = value.lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported, only real plots (DC sweeps)")
    unknown = [flag for flag in flags if flag not in ("real", "padded")]
    if "real" not in flags or unknown:
        raise RawFileError(f"{path}: unsupported Flags: {value!r}")


def binary_values(path, block, count, width):
    size = count * width * 8
    if len(block) < size:
        points = len(block) // (width * 8)
        raise RawFileError(f"{path}: truncated, {points} of {count} points present")
    if len(block) > size:
        raise RawFileError(f"{path}: {extra_text(block[size:])} after point {count - 1}")
    return np.frombuffer(block, dtype="<f8").reshape(count, width).copy()


def ascii_values(path, block, count, width, first_line):
    lines = data_lines(block, first_line)
    values = np.empty((count, width))
    for point in range(count):
        for index in range(width):
            line_number, line = next(lines, (None, None))
            if line is None:
                raise RawFileError(f"{path}: truncated, file ends inside point {point} of {count}")
            fields = line.split()
            expected = [str(point), "value"] if index == 0 else ["value"]
            if len(fields) != len(expected) or fields[:-1] != expected[:-1]:
                raise RawFileError(
                    f"{path}: line {line_number}: {' '.join(expected)!r} expected, got {line.strip()!r}"
                )
            values[point, index] = number(path, line_number, fields[-1])

    line_number, line = next(lines, (None, None))
    if line is not None:
        rest = "\n".join([line] + [text for _, text in lines])
        raise RawFileError(f"{path}: line {line_number}: {extra_text(rest.encode('latin-1'))} after point {count - 1}")
    return values


def data_lines(block, first_line):
    for offset, line in enumerate(block.decode("latin-1").splitlines()):
        if line.strip():
            yield first_line + offset + 1, line


def number(path, line_number, token):
    if NUMBER.fullmatch(token) or NON_FINITE.fullmatch(token):
        return float(token)
    raise RawFileError(f"{path}: line {line_number}: bad number {token!r}")


def extra_text(block):
    if block.lstrip().startswith(b"Title:"):
        return "a second plot (only one plot per file is supported)"
    return f"{len(block)} unexpected bytes (more data than No. Points/No. Variables say)"


def collect(path, names, values):
    vectors = {}
    for index, name in enumerate(names):
        column = values[:, index]
        if name in vectors and not np.array_equal(vectors[name], column):
            raise RawFileError(f"{path}: two different vectors named {name}")
        vectors[name] = column
    return vectors
