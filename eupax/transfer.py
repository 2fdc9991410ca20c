from dataclasses import dataclass


@dataclass
class Line:
    name: str
    iout: float  # column output current during rd, A
    isig: float  # pixel current at the end of shs, A
    irst: float  # pixel current at the end of shr, A


def transfer_errors(lines, gain, dark="dark", full="full"):
    """Error of each bright line, in % of the setting's full-scale CDS output.

    A bright line's change from the dark line at iout is set against gain times its change in
    (isig - irst) at the pixel. Offsets common to every line cancel."""
    by_name = {line.name: line for line in lines}
    if len(by_name) != len(lines):
        raise ValueError("two lines share a name")
    for name in (dark, full):
        if name not in by_name:
            raise ValueError(f"the {name} line is missing")
    if gain <= 0:
        raise ValueError("the mirror gain must be positive")
    reference = by_name[dark]
    scale = gain * ((by_name[full].isig - by_name[full].irst) - (reference.isig - reference.irst))
    if scale <= 0:
        raise ValueError("the full-scale line carries no more signal than the dark line")
    errors = {}
    for line in lines:
        if line.name == dark:
            continue
        expected = gain * ((line.isig - line.irst) - (reference.isig - reference.irst))
        errors[line.name] = 100 * ((line.iout - reference.iout) - expected) / scale
    return errors


def worst(errors):
    if not errors:
        raise ValueError("no bright line to judge")
    return max(errors.values(), key=abs)
