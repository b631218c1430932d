import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from click.testing import CliRunner

from darlock import kit
from darlock.cli import main
from darlock.inductor import ac, expressions, formulas, model, partial, spice, stack, trace
from darlock.inductor.geometry import Geometry
from darlock.inductor.trace import InductorError, Segment

ROOT = Path(__file__).resolve().parent.parent
PLANNED = Geometry(5.0, 2.1, 160.0, 2)     # the starting geometry before sizing
FOUR_TURNS = Geometry(3.0, 2.1, 58.62, 4)  # the least d of four turns at w 3 um
SIZED = Geometry(6.0, 2.1, 164.5, 2)        # darlock size ilfd's choice


@pytest.fixture(scope="module")
def planned():
    return model.build(PLANNED)


@pytest.fixture(scope="module")
def layers():
    return stack.read(kit.itf())


def drawn(geometry):
    return model.draw(geometry)


# SECOND CALCULATIONS
def test_mohan_against_pcell_estimate():
    default = model.default_geometry()
    assert default == Geometry(2.0, 2.1, 25.84, 2)
    estimate = model.pcell_estimate()
    assert estimate == pytest.approx(221.5e-12)
    mohan = formulas.mohan(default.turns, default.d_um * 1e-6, default.d_out_um * 1e-6)
    # 213.9 pH against the PCell's 221.5 pH
    assert mohan == pytest.approx(estimate, rel=0.05)


def test_mohan_written_out():
    # 2 turns, 100 and 140 um: rho = 1/6, d_avg = 120 um
    rho = 40 / 240
    expected = 4e-7 * math.pi * 4 * 120e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)
    assert formulas.mohan(2, 100e-6, 140e-6) == pytest.approx(expected, rel=1e-9)


def test_outer_diameter_as_drawn():
    for geometry in (PLANNED, FOUR_TURNS):
        drawing = drawn(geometry)
        right = max(point.x for polygon in drawing.shapes["TopMetal2"] for point in polygon.each_point_hull())
        assert 2 * right == pytest.approx(geometry.d_out_um, abs=0.02)


@pytest.mark.parametrize("geometry", [model.default_geometry(), PLANNED, FOUR_TURNS], ids=str)
def test_partial_sum_against_mohan(geometry):
    tank = model.build(geometry)
    assert tank.l_diff == pytest.approx(tank.mohan, rel=0.10)


def neumann(path, layers, piece=0.5):
    """Neumann's double integral over the centre lines of the path against a copy lifted by
    the geometric mean distance of the bar's section, summed by parts."""
    centres, directions, lengths, parts, lift = [], [], [], [], []
    for part, segments in (("a", path.a), ("b", path.b), ("tap", path.tap)):
        for segment in segments:
            metal = layers.metals[segment.layer]
            height = metal.bottom_um + metal.thickness_um / 2
            count = max(1, math.ceil(segment.length / piece))
            start = np.array([*segment.start, height])
            end = np.array([*segment.end, height])
            for index in range(count):
                centres.append(start + (index + 0.5) / count * (end - start))
                directions.append((end - start) / segment.length)
                lengths.append(segment.length / count)
                parts.append(part)
                lift.append(0.2235 * (segment.width + metal.thickness_um))
    centres, directions, lengths = np.array(centres), np.array(directions), np.array(lengths)
    parts, lift = np.array(parts), np.array(lift)
    distance = np.sqrt(((centres[:, None, :] - centres[None, :, :]) ** 2).sum(-1)
                       + ((lift[:, None] + lift[None, :]) / 2) ** 2)
    kernel = (directions @ directions.T) * np.outer(lengths, lengths) / distance * 1e-13
    return {(first, second): float(kernel[np.ix_(parts == first, parts == second)].sum())
            for first in ("a", "b") for second in ("a", "b")}


@pytest.mark.parametrize("geometry", [FOUR_TURNS, SIZED], ids=str)
def test_coupling_against_neumann(layers, geometry):
    path = trace.trace(drawn(geometry), geometry.w_um)
    tank = model.from_path(geometry, path, layers)
    second = neumann(path, layers)
    k = second[("a", "b")] / math.sqrt(second[("a", "a")] * second[("b", "b")])
    # 0.686 against 0.694 at four turns and 0.580 against 0.593 at the sized geometry when written
    assert tank.k == pytest.approx(k, rel=0.03)
    assert tank.inductance["a"] == pytest.approx(second[("a", "a")], rel=0.03)


def test_halves_swapped_give_same_coupling(layers):
    path = trace.trace(drawn(PLANNED), PLANNED.w_um)
    reverse = [Segment(s.layer, s.end, s.start, s.width) for s in reversed(path.b)]
    backward = [Segment(s.layer, s.end, s.start, s.width) for s in reversed(path.a)]
    swapped = replace(path, a=reverse, b=backward, cuts={"a": path.cuts["b"], "b": path.cuts["a"],
                                                        "tap": path.cuts["tap"]})
    first = model.from_path(PLANNED, path, layers)
    second = model.from_path(PLANNED, swapped, layers)
    assert second.k == pytest.approx(first.k, rel=1e-9)
    assert second.l_diff == pytest.approx(first.l_diff, rel=1e-9)
    assert second.inductance["a"] == pytest.approx(first.inductance["b"], rel=1e-9)


def test_mirrored_drawing_gives_same_coupling(layers):
    drawing = drawn(PLANNED)
    mirror = db.DTrans(db.DTrans.M90)
    flipped = trace.Drawing({layer: [polygon.transformed(mirror) for polygon in polygons]
                             for layer, polygons in drawing.shapes.items()},
                            [box.transformed(mirror) for box in drawing.vias],
                            {"LA": (-drawing.ports["LB"][0], drawing.ports["LB"][1]),
                             "LB": (-drawing.ports["LA"][0], drawing.ports["LA"][1]),
                             "LC": drawing.ports["LC"]})
    first = model.from_path(PLANNED, trace.trace(drawing, PLANNED.w_um), layers)
    second = model.from_path(PLANNED, trace.trace(flipped, PLANNED.w_um), layers)
    assert second.k == pytest.approx(first.k, rel=1e-6)
    assert second.inductance["a"] == pytest.approx(first.inductance["b"], rel=1e-6)


def test_port_labels_swapped_swap_the_halves(layers):
    drawing = drawn(PLANNED)
    first = model.from_path(PLANNED, trace.trace(drawing, PLANNED.w_um), layers)
    drawing.ports["LA"], drawing.ports["LB"] = drawing.ports["LB"], drawing.ports["LA"]
    second = model.from_path(PLANNED, trace.trace(drawing, PLANNED.w_um), layers)
    assert second.inductance["a"] == pytest.approx(first.inductance["b"], rel=1e-9)
    assert second.resistance_dc["a"] == pytest.approx(first.resistance_dc["b"], rel=1e-9)
    assert second.k == pytest.approx(first.k, rel=1e-9)


def test_both_halves_carry_half_the_metal(planned):
    assert planned.length["a"] == pytest.approx(planned.length["b"], rel=0.02)
    assert planned.inductance["a"] == pytest.approx(planned.inductance["b"], rel=0.02)
    assert 0.5 < planned.k < 0.7


# CLOSED FORMS, WRITTEN OUT AGAIN
def bar(start, end, layer="TopMetal2", height=17.11, thickness=3.0, width=5.0):
    return partial.Bar(Segment(layer, start, end, width), height, thickness)


def test_parallel_filaments_written_out():
    # two 100 um filaments side by side 10 um apart, on different layers so no width correction
    a = bar((0, 0), (100, 0), layer="TopMetal2", height=0.0)
    b = bar((0, 10), (100, 10), layer="TopMetal1", height=0.0)
    expected = 2e-7 * 100e-6 * (math.log(100 / 10 + math.sqrt(1 + 100), math.e) - math.sqrt(1 + 0.01) + 0.1)
    assert partial.mutual(a, b) == pytest.approx(expected, rel=1e-9)
    back = bar((100, 10), (0, 10), layer="TopMetal1", height=0.0)
    assert partial.mutual(a, back) == pytest.approx(-expected, rel=1e-9)


def test_inclined_filaments_against_sum():
    a = bar((0, 0), (40, 0))
    b = bar((10, 30), (40, 60))     # 45 degrees, apart
    c = bar((40, 0), (70, 30))      # 45 degrees, from a's end
    for first, second in ((a, b), (a, c)):
        count = 3000
        s = (np.arange(count) + 0.5) / count
        p = first.start + np.outer(s, first.end - first.start)
        q = second.start + np.outer(s, second.end - second.start)
        r = np.linalg.norm(p[:, None, :] - q[None, :, :], axis=2)
        brute = 1e-7 * np.dot(first.direction, second.direction) * (1 / r).sum() \
            * first.length * second.length / count ** 2 * 1e-6
        assert partial.mutual(first, second) == pytest.approx(brute, rel=2e-3)
        assert partial.mutual(second, first) == pytest.approx(brute, rel=2e-3)


def test_bar_self_written_out():
    # 100 um of 5 by 3 um: 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)
    expected = 2e-7 * 100e-6 * (math.log(200 / 8) + 0.5 + 0.2235 * 8 / 100)
    assert partial.self_inductance(bar((0, 0), (100, 0))) == pytest.approx(expected, rel=1e-9)
    assert 60e-12 < expected < 80e-12


def test_skin_resistance_written_out():
    rho, f = 3.3e-8, 12e9
    delta = math.sqrt(rho / (math.pi * f * 4e-7 * math.pi))
    assert delta == pytest.approx(0.834e-6, rel=0.01)
    expected = rho * 1e-3 / (5e-6 * delta * (1 - math.exp(-3e-6 / delta)))
    assert formulas.series_resistance(rho, 1e-3, 5e-6, 3e-6, f) == pytest.approx(expected, rel=1e-9)
    # at dc the same trace is 0.011 ohm a square, 200 squares
    assert 0.011 * 200 < expected < 0.011 * 200 * 5


def test_resistance_counts_vias(planned):
    cuts = planned.cuts
    assert cuts["a"] and cuts["b"] and not cuts["tap"]
    dc = planned.resistance_dc["b"] - sum(1.1 / count for count in cuts["b"])
    tm2 = sum(area for (part, layer), area in planned.area.items() if part == "b" and layer == "TopMetal2")
    tm1 = sum(area for (part, layer), area in planned.area.items() if part == "b" and layer == "TopMetal1")
    assert dc == pytest.approx(0.011 * tm2 / 25 + 0.018 * tm1 / 25, rel=1e-9)


# GENERATED CODE
def test_formulas_are_current():
    printed = subprocess.run([sys.executable, "-m", "darlock.inductor.expressions"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    assert printed == (ROOT / "darlock" / "inductor" / "formulas.py").read_text()


def test_spice_printer():
    text = expressions.spice("coupling", l_a="l_a", l_b="l_b", m="m_ab")
    assert text == "m_ab/(sqrt(l_a)*sqrt(l_b))"
    assert "ln(" in expressions.spice("mohan", turns="n", d_in="di", d_out="do")


def test_subcircuit_text(planned):
    text = spice.subcircuit(planned, "darlock layout designs/ilfd2.yaml -o build")
    assert "Generated by `darlock layout designs/ilfd2.yaml -o build`" in text
    assert ".subckt inductor3 LA LC LB B w=5e-06 s=2.1e-06 d=0.00016 nr_r=2" in text
    assert text.rstrip().endswith(".ends inductor3")
    for element in ("L_a LA", "L_b tap", "L_tap tap", "K_ab L_a L_b", "C_feed LA LB"):
        assert element in text


# NGSPICE
@pytest.fixture(scope="module")
def checked(planned, tmp_path_factory):
    return ac.run(planned, tmp_path_factory.mktemp("ac"))


def test_ngspice_differential(planned, checked):
    assert checked.l_diff_low == pytest.approx(planned.l_diff, rel=0.01)
    assert checked.l_diff == pytest.approx(planned.l_diff, rel=0.05)
    assert 5 < checked.q_diff < 20
    assert checked.resonance > 2 * planned.frequency


def test_ngspice_q_and_resonance_written_out(planned, checked):
    # Q from the series resistance alone; the oxide and substrate branches take a little more
    omega = 2 * math.pi * planned.frequency
    q = omega * planned.l_diff / (planned.resistance["a"] + planned.resistance["b"])
    assert checked.q_diff == pytest.approx(q, rel=0.10)
    assert checked.q_diff < q

    # resonance: L_diff against the feed-through plus each end's oxide and substrate in series,
    # the two ends in series across LA and LB
    eps0 = 8.8541878128e-12
    metals = planned.stack.metals

    def end(part):
        oxide = sum(eps0 * metals[layer].oxide_eps * planned.area[(part, layer)] / 2 * 1e-12
                    / (metals[layer].bottom_um * 1e-6) for layer in metals)
        area = sum(planned.area[(part, layer)] for layer in metals) / 2 * 1e-12
        substrate = eps0 * 11.9 * area / (planned.substrate_depth_um * 1e-6)
        return oxide * substrate / (oxide + substrate)

    feed = eps0 * planned.stack.gap_eps * planned.overlap_um2 * 1e-12 / (planned.stack.gap_um * 1e-6)
    across = feed + end("a") * end("b") / (end("a") + end("b"))
    resonance = 1 / (2 * math.pi * math.sqrt(planned.l_diff * across))
    assert checked.resonance == pytest.approx(resonance, rel=0.05)


def test_ngspice_common_mode_gives_k(planned, checked):
    assert checked.k == pytest.approx(planned.k, rel=0.02)
    # the halves in common mode: L_half (1 - k) / 2 less the tap's coupling
    assert checked.l_cm_low < planned.l_half * (1 - planned.k) / 2


def test_ngspice_output_refused(planned):
    good = "\n".join(f"{name} = 1.0e-9" for name in ac.NAMES)
    assert ac.parse(good, planned).l_diff == 1.0e-9
    with pytest.raises(InductorError, match="no resonance"):
        ac.parse(good.replace("resonance = 1.0e-9", ""), planned)
    with pytest.raises(InductorError, match="failed"):
        ac.parse(good + "\n meas ac resonance when xd=0 fall=1 failed!", planned)


def test_ngspice_missing(planned, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(InductorError, match="ngspice is not on PATH"):
        ac.run(planned)


# REFUSALS
REFUSED = {
    "one_turn": (Geometry(5.0, 2.1, 160.0, 1), "the PCell draws 2 or more"),
    "three_turns": (Geometry(5.0, 2.1, 160.0, 3), "odd turn count"),
    "d_below_least": (Geometry(5.0, 2.1, 50.58, 2), r"below the PCell's least 50\.585"),
    "d_below_least_four": (Geometry(3.0, 2.1, 58.61, 4), "below the PCell's least"),
    "w_below_least": (Geometry(1.98, 2.1, 160.0, 2), "below the PCell's least 2 um"),
    "s_below_least": (Geometry(5.0, 2.095, 160.0, 2), "below the PCell's least 2.1 um"),
    "w_off_grid": (Geometry(5.005, 2.1, 160.0, 2), "off the drawing grid"),
    "s_off_grid": (Geometry(5.0, 2.102, 160.0, 2), "off the drawing grid"),
    "d_off_grid": (Geometry(5.0, 2.1, 160.005, 2), "off the drawing grid"),
    "w_text": (Geometry("5", 2.1, 160.0, 2), "not a number"),
    "turns_nan": (Geometry(5.0, 2.1, 160.0, float("nan")), "not a number"),
}


@pytest.mark.parametrize("geometry,message", REFUSED.values(), ids=REFUSED.keys())
def test_refused(geometry, message):
    with pytest.raises(InductorError, match=message):
        model.check(geometry)


@pytest.mark.parametrize("geometry", [Geometry(5.0, 2.1, 50.59, 2), Geometry(3.0, 2.1, 58.62, 4),
                                      Geometry(2.0, 2.1, 160.0, 2)], ids=str)
def test_accepted_at_limits(geometry):
    model.check(geometry)


def test_odd_turns_leave_idle_metal():
    # drawn past the refusal: the PCell's outer turn at three turns carries no current
    layout = db.Layout()
    layout.dbu = trace.DBU
    kit.load_pcells()
    cell = layout.create_cell("inductor3", "SG13_dev", {"w": "5u", "s": "2.1u", "d": "84.76u", "nr_r": 3})
    with pytest.raises(InductorError, match="carries no current"):
        trace.trace(trace.drawing_of(layout, cell), 5.0)


# MISSING OR GARBLED INPUT
def test_drawing_without_port():
    drawing = drawn(PLANNED)
    del drawing.ports["LC"]
    with pytest.raises(InductorError, match="no LC port"):
        trace.trace(drawing, PLANNED.w_um)


def test_drawing_without_metal():
    with pytest.raises(InductorError, match="no TopMetal1 or TopMetal2"):
        trace.trace(trace.Drawing({"TopMetal2": [], "TopMetal1": []}, [], {"LA": (0, 0), "LB": (1, 0),
                                                                            "LC": (2, 0)}), 5.0)


def test_drawing_of_other_width():
    with pytest.raises(InductorError, match="not a trace of width 4"):
        trace.trace(drawn(PLANNED), 4.0)


def test_drawing_without_vias():
    drawing = drawn(PLANNED)
    drawing.vias.clear()
    with pytest.raises(InductorError, match="not both joined"):
        trace.trace(drawing, PLANNED.w_um)


def itf(tmp_path, change):
    text = kit.itf().read_text()
    path = tmp_path / "stack.itf"
    path.write_text(change(text))
    return path


def test_stack_from_kit(layers):
    assert layers.metals["TopMetal2"].thickness_um == 3.0
    assert layers.metals["TopMetal2"].sheet_ohm == 0.011
    assert layers.metals["TopMetal2"].bottom_um > layers.metals["TopMetal1"].bottom_um + 2.0
    assert layers.via_ohm == 1.1


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("CONDUCTOR TopMetal2", "CONDUCTOR TopMetalX"), "no TopMetal2"),
    (lambda text: text.replace("RPSQ=0.011", "RPSQ=0.0x1"), "garbled"),
    (lambda text: text.replace("DIELECTRIC ox5", "DIELECTRIC ox5 {", 1).replace("ox5 {", "ox5 ", 1)
     + "\nstray line\n", "not understood"),
    (lambda text: text.replace("RPV=1.1", ""), "no TopVia2 resistance"),
], ids=["no_top_metal", "garbled_number", "stray_line", "no_via_resistance"])
def test_stack_refused(tmp_path, change, message):
    with pytest.raises(InductorError, match=message):
        stack.read(itf(tmp_path, change))


def test_stack_missing(tmp_path):
    with pytest.raises(InductorError, match="cannot read"):
        stack.read(tmp_path / "none.itf")


# COMMAND
def test_command_refuses_odd_turns():
    result = CliRunner().invoke(main, ["inductor", "--turns", "3"])
    assert result.exit_code != 0
    assert "odd turn count" in result.output


def test_command_writes_model(tmp_path):
    out = tmp_path / "inductor3.spice"
    result = CliRunner().invoke(main, ["inductor", "tests/cases/design/ilfd2.yaml", "-o", str(out)])
    assert result.exit_code == 0, result.output
    assert "k  " in result.output or "\nk" in result.output
    assert "Generated by `darlock inductor --w 5 --s 2.1 --d 160 --turns 2`" in out.read_text()
