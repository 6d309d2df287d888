"""The model's parameter file: one 'name value' pair a line, '#' starts a comment."""

import math
import re

LEVELS = [f"level_{k}" for k in range(1, 8)]
THRESHOLDS = [f"threshold_{k}_v" for k in range(1, 7)]
WAKE = [f"wake_{k}_v" for k in range(1, 5)]
FIXED = (["gain"] + LEVELS
         + ["memory", "sample_delay_ns", "acquisition_per_v", "curvature_ns2", "delay_square_ns_v2"]
         + THRESHOLDS + ["settle_points", "noise_uv"] + WAKE)
SETTLE_POINTS = range(3, 9)


def names(points):
    """Every name of a file whose settling table has the given number of points."""
    if points not in SETTLE_POINTS:
        raise ValueError(f"a settling table has 3 to 8 points, not {points}")
    table = []
    for k in range(1, points + 1):
        table += [f"settle_step_{k}_v", f"settle_error_{k}_v"]
    return FIXED + table


def _check(values):
    points = values.get("settle_points")
    if points is None or points != int(points):
        raise ValueError(f"settle_points must be a whole number, found {points}")
    expected = names(int(points))
    missing = [name for name in expected if name not in values]
    unknown = [name for name in values if name not in expected]
    if missing or unknown:
        raise ValueError(f"missing {missing}, unknown {unknown}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"not finite: {bad}")


def write_parameters(path, values, comment):
    """Writes the file in the fixed order, after a comment line."""
    _check(values)
    lines = [f"# {comment}"]
    for name in names(int(values["settle_points"])):
        value = values[name]
        lines.append(f"{name} {int(value)}" if name == "settle_points" else f"{name} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_parameters(path):
    """The values of a parameter file. A missing, repeated, unknown or garbled name fails."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not _NUMBER.fullmatch(words[1]):
            raise ValueError(f"{path}:{number}: not a 'name value' pair: {line!r}")
        if words[0] in values:
            raise ValueError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = float(words[1])
    _check(values)
    return values
