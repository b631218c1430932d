from dataclasses import dataclass
from pathlib import Path

from darlock.bgr import read_cell, spice_subcircuit
from darlock.design import DesignError, Plate, _number, _section

CELL = "sense"
PORTS = ("SENSE", "REF", "VSS")


@dataclass(frozen=True)
class Sense:
    path: Path
    kit: str
    unit: Plate             # rppd, every unit of Rs and Rref
    rs_units: int           # in parallel from SENSE to VSS
    rref_units: int         # in series from REF to VSS

    @property
    def ratio(self):
        """Rref over Rs: the tail's programmed value over IREF."""
        return self.rs_units * self.rref_units


def load(path):
    path = Path(path)
    data = read_cell(path, CELL)
    where = str(path)
    unit = _section(data, "unit", where)
    sense = Sense(path=path, kit=data["kit"],
                  unit=Plate(_number(unit, "w_um", f"{where}.unit", 0.5), _number(unit, "l_um", f"{where}.unit", 0.5)),
                  rs_units=_number(data, "rs_units", where, 1, int),
                  rref_units=_number(data, "rref_units", where, 1, int))
    if sense.ratio < 2:
        raise DesignError(f"{where}: Rref is {sense.ratio} times Rs; the reference must be the larger")
    return sense


def instances(design):
    """Every instance of the cell: name -> (nets, model, parameters). Rs's units share both
    ends, so that the Kelvin tap and the return of Rref are drawn at their roots."""
    plate = {"w": design.unit.w_um * 1e-6, "l": design.unit.l_um * 1e-6, "b": 0}
    table = {f"XRs{index}": (("SENSE", "VSS", "VSS"), "rppd", plate) for index in range(design.rs_units)}
    nodes = ["REF"] + [f"ref_{index}" for index in range(1, design.rref_units)] + ["VSS"]
    for index in range(design.rref_units):
        table[f"XRref{index}"] = ((nodes[index], nodes[index + 1], "VSS"), "rppd", plate)
    return table


def subcircuit(design):
    """The cell as a SPICE subcircuit for the sizing's benches, from the same instance list."""
    return spice_subcircuit(CELL, PORTS, instances(design))
