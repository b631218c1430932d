import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BGR = ROOT / "benches" / "bgr_conditions.inc"
BIAS = ROOT / "benches" / "bias_conditions.inc"
LINE = re.compile(r"\.(?:cs)?param\s+(.*)", re.IGNORECASE)
PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


class ConditionError(ValueError):
    pass


def read(path=BGR, names=()):
    """The numbers that a bench include's .param and .csparam lines give, by name. Only plain
    numbers are read (10e-6, not 10u), so that this reader and ngspice agree exactly."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConditionError(f"{path}: can't be read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        body = match.group(1).strip()
        pairs = PAIR.findall(body)
        if not pairs or PAIR.sub("", body).strip():
            raise ConditionError(f"{path}:{number}: not a list of name=value: {line.strip()!r}")
        for name, value in pairs:
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not math.isfinite(number_value):
                raise ConditionError(f"{path}:{number}: {name}={value} is not a plain number")
            if name.lower() in values:
                raise ConditionError(f"{path}:{number}: {name} is given twice")
            values[name.lower()] = number_value
    missing = [name for name in names if name not in values]
    if missing:
        raise ConditionError(f"{path}: no {', '.join(missing)}")
    return values
