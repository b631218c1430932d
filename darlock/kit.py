import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
CMIM_LEAST_UM = 1.6     # below it Magic's cap_cmim puts its TopVia1 off the MIM (MIM.h)


class KitError(RuntimeError):
    pass


def require_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: darlock knows only {KIT}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout"


def xschem_rc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def magic_rc():
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def load_pcells():
    """Register the kit's SG13_dev PCell library with the klayout module and return it."""
    import klayout.db as db

    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    tech = klayout_tech()
    for path in (tech / "python", tech / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The library writes each preprocessed module to a fixed name in the temp folder and removes
    # it, so two builds at once (signoff's faults) race on /tmp; each import gets its own folder.
    private, saved = tempfile.mkdtemp(prefix="sg13g2_pycell_"), tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return lib


# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# text layer of each metal, where port labels go
LABELS = {name: (LAYERS[name][0], 25) for name in
          ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
PINS = {name: (LAYERS[name][0], 2) for name in LABELS}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# RULES (um), from the kit's layout rules; enclosures are the endcap values on every side
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
# cut size, cut space in an array, enclosure by the metal below and above
CUT = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}


def itf():
    return pdk_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
