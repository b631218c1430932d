import re
from dataclasses import dataclass
from pathlib import Path

from darlock.inductor.trace import InductorError

LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}")
FIELD = re.compile(r"(\w+)\s*=\s*([^\s}]+)")


@dataclass(frozen=True)
class Metal:
    thickness_um: float
    sheet_ohm: float
    bottom_um: float            # above the substrate
    oxide_eps: float            # effective relative permittivity from the substrate up to it

    @property
    def resistivity(self):      # ohm m
        return self.sheet_ohm * self.thickness_um * 1e-6


@dataclass(frozen=True)
class Stack:
    metals: dict                # TopMetal1, TopMetal2 -> Metal
    gap_um: float               # TopMetal1 top to TopMetal2 bottom
    gap_eps: float
    via_ohm: float              # one TopVia2 cut


def read(path):
    """The kit's interconnect stack (ITF), top layer first, down to the first diffusion layer."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InductorError(f"cannot read the kit's stack {path}: {error.strerror}") from None
    layers = []
    vias = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("$") or re.match(r"^(TECHNOLOGY|GLOBAL_TEMPERATURE)\b", stripped):
            continue
        match = LINE.match(line)
        if not match:
            raise InductorError(f"{path}:{number}: line not understood: {stripped[:60]}")
        kind, name, body = match.groups()
        fields = dict(FIELD.findall(body))
        try:
            values = {key: float(value) for key, value in fields.items()
                      if key in ("THICKNESS", "ER", "RPSQ", "RPV")}
        except ValueError:
            raise InductorError(f"{path}:{number}: a number of {name} is garbled") from None
        if kind == "VIA":
            vias[name] = values
        else:
            layers.append((kind, name, values, fields.get("LAYER_TYPE")))
    return _stack(path, layers, vias)


def _stack(path, layers, vias):
    names = [name for _, name, _, _ in layers]
    for needed in ("TopMetal2", "TopMetal1"):
        if needed not in names:
            raise InductorError(f"{path}: no {needed} in the stack")
    if "TopVia2" not in vias or "RPV" not in vias["TopVia2"]:
        raise InductorError(f"{path}: no TopVia2 resistance in the stack")
    # from the substrate surface (the top of the diffusion layer) up; gate poly lies inside the oxide
    below = []
    surface = False
    for kind, name, values, layer_type in reversed(layers):
        if layer_type == "DIFFUSION":
            surface = True
            continue
        if not surface or layer_type == "GATE":
            continue
        if "THICKNESS" not in values:
            raise InductorError(f"{path}: {name} has no thickness")
        below.append((kind, name, values))
    # heights, from the substrate up; a metal level counts as the oxide above it where no metal is drawn
    metals = {}
    height = 0.0
    path_over_eps = 0.0
    last_eps = None
    for index, (kind, name, values) in enumerate(below):
        if kind == "DIELECTRIC":
            last_eps = values.get("ER")
            if last_eps is None:
                raise InductorError(f"{path}: {name} has no permittivity")
            eps = last_eps
        else:
            eps = next((v.get("ER") for k, _, v in below[index + 1:] if k == "DIELECTRIC"), last_eps)
        if kind == "CONDUCTOR" and name in ("TopMetal1", "TopMetal2"):
            if "RPSQ" not in values:
                raise InductorError(f"{path}: {name} has no sheet resistance")
            metals[name] = Metal(values["THICKNESS"], values["RPSQ"], height, height / path_over_eps)
        height += values["THICKNESS"]
        path_over_eps += values["THICKNESS"] / eps
        if name == "TopMetal2":
            break
    if not surface or set(metals) != {"TopMetal1", "TopMetal2"}:
        raise InductorError(f"{path}: TopMetal1 and TopMetal2 do not both lie above a diffusion layer")
    lower, upper = metals["TopMetal1"], metals["TopMetal2"]
    gap = upper.bottom_um - lower.bottom_um - lower.thickness_um
    return Stack(metals, gap, _gap_eps(below), vias["TopVia2"]["RPV"])


def _gap_eps(below):
    inside = False
    total = weighted = 0.0
    for kind, name, values in below:
        if name == "TopMetal1":
            inside = True
            continue
        if name == "TopMetal2":
            break
        if inside and kind == "DIELECTRIC":
            total += values["THICKNESS"]
            weighted += values["THICKNESS"] / values["ER"]
    if total == 0:
        raise InductorError("no dielectric between TopMetal1 and TopMetal2 in the stack")
    return total / weighted
