import math
from pathlib import Path


def rows(path, width, error):
    """The rows of a table that ngspice's wrdata wrote, each exactly width finite numbers; error
    is the class to raise. Standard library only, because benches/bgr_figures.py runs on the
    system python3."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as reason:
        raise error(f"{path}: can't be read ({reason.strerror})") from None
    found = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(fields) != width or not all(math.isfinite(field) for field in fields):
            raise error(f"{path}:{number}: {len(fields)} finite numbers where {width} were expected")
        found.append(fields)
    return found
