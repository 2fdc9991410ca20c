import math
import re
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|at|to|targ|trig)=.*)?\s*$")
FAILED = re.compile(r"\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\b.*failed!)", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MissingFigure(Exception):
    pass


def read(path, names):
    """The last value printed as 'name = number' for each name. A name that is absent, failed or not a number is an error."""
    path = Path(path)
    if not path.exists():
        raise MissingFigure(f"{path} is missing")
    found = {}
    failed = set()
    for line in path.read_text(errors="replace").split("\n"):
        failure = FAILED.match(line)
        if failure:
            failed.add((failure[1] or failure[2]).lower())
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise MissingFigure(f"the measure {name} failed in {path}")
        if key not in found:
            raise MissingFigure(f"{name} is not printed in {path}")
        if not NUMBER.fullmatch(found[key]):
            raise MissingFigure(f"{name} = {found[key]!r} in {path} is not a number")
        value = float(found[key])
        if not math.isfinite(value):
            raise MissingFigure(f"{name} is {value} in {path}")
        values[name] = value
    return values


def report(compute, failures=()):
    """Print each figure of compute() as name = number, or its error; the exit status of a bench command."""
    try:
        found = compute()
    except (MissingFigure, ValueError, *failures) as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
