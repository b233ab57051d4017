#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

NAMES = ("split0_mv", "split1_mv", "offset_mv")


class LogError(ValueError):
    pass


def margins(split0, split1, offset):
    # keep the offset signed, because abs() or a per-sample minimum folds its tail into the mean
    margin0 = split0 - offset
    margin1 = split1 + offset
    return margin0, margin1


def last_values(text, names=NAMES):
    found = {}
    for line in text.splitlines():
        for name in names:
            assignment = re.match(rf"\s*{name}\s*=\s*(\S*)", line)
            if assignment:
                found[name] = assignment.group(1)
            elif re.search(rf"\b{name}\b", line) and "failed" in line.lower():
                found[name] = "failed"
    return {name: finite(name, found.get(name)) for name in names}


def finite(name, token):
    if token is None:
        raise LogError(f"{name} is not in the log")
    if token == "failed":
        raise LogError(f"{name} failed in the log")
    try:
        value = float(token)
    except ValueError:
        raise LogError(f"{name} is {token!r}, not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{name} is {token!r}, not a finite number")
    return value


def read_log(*paths):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text(errors="replace"))
        except OSError as error:
            raise LogError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return last_values("\n".join(texts))
    except LogError as error:
        raise LogError(f"{', '.join(map(str, paths))}: {error}") from None


def main(arguments):
    if not arguments:
        print("usage: margin.py LOGFILE [LOGFILE ...]", file=sys.stderr)
        return 2
    try:
        values = read_log(*arguments)
    except LogError as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1

    margin0, margin1 = margins(values["split0_mv"], values["split1_mv"], values["offset_mv"])
    print(f"margin0_mv = {margin0:.3f}")
    print(f"margin1_mv = {margin1:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
