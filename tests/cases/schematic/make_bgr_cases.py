"""Writes bgr_good.spice and its faulted copies from tests/cases/design/bgr.yaml: the good
netlist is xschem's output for that design (darlock schematic), and each fault is one edit of
it. Run from the project's root after a change of the bgr template or of the test design:

    .venv/bin/python tests/cases/schematic/make_bgr_cases.py
"""
import re
import tempfile
from pathlib import Path

from darlock import bgr, schematic

CASES = Path(__file__).parent
DESIGN = Path("tests/cases/design/bgr.yaml")
EDITS = {
    "ideal_resistor": ("with an ideal resistor R1 added", lambda b: b.replace(".ends", "R1 VREF VSS 14k\n.ends")),
    "missing_mst": ("without XMst", lambda b: re.sub(r"^XMst .*\n", "", b, flags=re.M)),
    "mp3_m2": ("with m=2 on XMP3", lambda b: re.sub(r"^(XMP3 .*) m=1$", r"\1 m=2", b, flags=re.M)),
    "mpa_ng_off_by_one": ("with ng=31 on XMPA", lambda b: re.sub(r"^(XMPA .*) ng=32 ", r"\1 ng=31 ", b, flags=re.M)),
    "no_ends": ("without .ends", lambda b: re.sub(r"^\.ends\n", "", b, flags=re.M)),
    "no_subckt": ("with the subcircuit named bgr_core", lambda b: b.replace(".subckt bgr ", ".subckt bgr_core ", 1)),
    "ports_reordered": ("with VREF and IREF swapped in the port list",
                        lambda b: b.replace(".subckt bgr VDDA VREF IREF VSS", ".subckt bgr VDDA IREF VREF VSS", 1)),
    "qa3_nx2": ("with Nx=2 on XQA3, one instance of the single unit",
                lambda b: re.sub(r"^(XQA3 .*)Nx=1$", r"\1Nx=2", b, flags=re.M)),
    "qb3_4_base_on_nb": ("with the base of XQB3_4 on nb", lambda b: re.sub(r"^XQB3_4 nb1 nb1 ", "XQB3_4 nb1 nb ", b, flags=re.M)),
}


def main():
    design = bgr.load(DESIGN)
    text = schematic.write(design, Path(tempfile.mkdtemp())).read_text()
    body = text.split("\n", 1)[1]
    (CASES / "bgr_good.spice").write_text(f"* written by xschem from darlock/templates/bgr.sch.j2 for {DESIGN}\n" + body)
    for name, (words, edit) in EDITS.items():
        changed = edit(body)
        if changed == body:
            raise SystemExit(f"the edit {name} changed nothing")
        (CASES / f"bgr_{name}.spice").write_text(f"* bgr_good.spice {words}\n" + changed)


if __name__ == "__main__":
    main()
