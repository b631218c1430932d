from pathlib import Path

import pytest

from darlock import conditions
from darlock.size import SizeError, bgr_benches

CASES = Path(__file__).parent / "cases" / "conditions"


def test_the_bandgap_conditions():
    values = conditions.read(conditions.BGR, bgr_benches.CONDITIONS)
    assert values["iref_v"] == 0.067 and values["ramp_s"] == 10e-6 and values["observe_s"] == 50e-6


def test_the_deck_and_the_reader_agree(tmp_path):
    # ngspice reads the same include; VIREF follows iref_v and the run ends at observe_s
    from darlock import spice

    deck = (f"* conditions\n.include {conditions.BGR}\nVIREF a 0 {{iref_v}}\nR1 a 0 1k\n"
            ".control\ntran 1u $&observe_s\nwrdata out.txt v(a)\n.endc\n.end\n")
    spice.batch(deck, tmp_path, "conditions")
    rows = [line.split() for line in (tmp_path / "out.txt").read_text().splitlines() if line.strip()]
    values = conditions.read(conditions.BGR)
    assert float(rows[-1][0]) == pytest.approx(values["observe_s"], rel=1e-9)
    assert float(rows[-1][1]) == pytest.approx(values["iref_v"], rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("suffix.inc", "ramp_s=10u is not a plain number"),
    ("twice.inc", "IREF_V is given twice"),
    ("garbled.inc", "not a list of name=value"),
    ("missing.inc", "can't be read"),
])
def test_bad_include_refused(name, message):
    with pytest.raises(conditions.ConditionError, match=message):
        conditions.read(CASES / name)


def test_a_missing_name_refused():
    with pytest.raises(conditions.ConditionError, match="no settle_s"):
        conditions.read(conditions.BGR, ("iref_v", "settle_s"))


def test_the_benches_refuse_a_missing_include(monkeypatch, tmp_path):
    monkeypatch.setattr(conditions, "BGR", tmp_path / "none.inc")
    with pytest.raises(SizeError, match="can't be read"):
        bgr_benches.observe_s()
