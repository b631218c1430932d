import copy
from pathlib import Path

import pytest
import yaml

from darlock.design import Bit, Core, Design, DesignError, Mos, Plate, load
from darlock.inductor.geometry import Geometry
from darlock.kit import KitError
from darlock.sense import Sense

SHIPPED = Path(__file__).parent.parent / "designs" / "ilfd2.yaml"
STARTING = Path(__file__).parent / "cases" / "design" / "ilfd2.yaml"
REMOVE = object()
KNOWN_MISSES = {}
TAIL = {"model": "sg13_lv_nmos", "w_um": 18.0, "l_um": 0.5, "ng": 6}  # the Mtail of earlier designs
BIT = {"cap": {"w_um": 3.0, "l_um": 3.0},
       "switch": {"model": "sg13_lv_nmos", "w_um": 4.0, "l_um": 0.13, "ng": 1}}


# BUILDING
def edited(folder, changes):
    data = yaml.safe_load(STARTING.read_text())
    for dotted, value in changes.items():
        *parents, key = (int(part) if part.isdigit() else part for part in dotted.split("."))
        target = data
        for parent in parents:
            target = target[parent]
        if value is REMOVE:
            del target[key]
        else:
            target[key] = copy.deepcopy(value)
    path = folder / "ilfd2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    (folder / "sense.yaml").write_text((STARTING.parent / "sense.yaml").read_text())
    return path


def with_tail(changes):
    """The changes applied to the design with a tail section added first."""
    return {"core.tail": TAIL, **changes}


def value_at(core, dotted):
    target = core
    for part in dotted.split(".")[1:]:
        if part != "pair":      # core.pair.nx is Core.nx
            target = target[int(part)] if part.isdigit() else getattr(target, part)
    return target


def cases(table):
    return [
        pytest.param(*row, id=name,
                     marks=pytest.mark.xfail(strict=False, reason=KNOWN_MISSES[name]))
        if name in KNOWN_MISSES else pytest.param(*row, id=name)
        for name, row in table.items()
    ]


# SHIPPED DESIGN
def test_shipped_design_loads():
    design = load(SHIPPED)
    assert design.kit == "ihp-sg13g2"
    assert design.origin
    assert design.core.tail is None
    assert len(design.core.band_select) == 4


# VALUES
def test_starting_values():
    design = load(STARTING)
    assert design == Design(
        path=STARTING,
        kit="ihp-sg13g2",
        origin=design.origin,
        core=Core(
            nx=4,
            injection=Mos("sg13_lv_nmos", 253.0, 0.13, 46),
            tail=None,
            coupling_cap=Plate(26.0, 26.0),
            bias_resistor=Plate(0.5, 10.0),
            tank_cap=Plate(8.0, 8.0),
            load_resistor=Plate(10.0, 7.7),
            band_select=(
                Bit(Plate(3.0, 3.0), Mos("sg13_lv_nmos", 4.0, 0.13, 1)),
                Bit(Plate(4.25, 4.25), Mos("sg13_lv_nmos", 8.0, 0.13, 2)),
                Bit(Plate(6.0, 6.0), Mos("sg13_lv_nmos", 16.0, 0.13, 4)),
                Bit(Plate(8.5, 8.5), Mos("sg13_lv_nmos", 32.0, 0.13, 8)),
            ),
        ),
        inductor=Geometry(5.0, 2.1, 160.0, 2),
        sense=Sense(STARTING.parent / "sense.yaml", "ihp-sg13g2", Plate(10.0, 3.6), 8, 1),
    )
    assert design.origin.startswith("starting values")
    assert design.core.injection.finger_um == pytest.approx(5.5)
    assert [bit.switch.finger_um for bit in design.core.band_select] == pytest.approx([4.0, 4.0, 4.0, 4.0])


def test_types():
    core = load(STARTING).core
    assert isinstance(core.nx, int)
    assert isinstance(core.injection.ng, int)
    assert isinstance(core.load_resistor.w_um, float)
    assert isinstance(core.band_select, tuple)
    assert all(isinstance(bit.switch.ng, int) and isinstance(bit.cap.w_um, float) for bit in core.band_select)


def test_whole_float_counts(tmp_path):
    core = load(edited(tmp_path, with_tail({"core.pair.nx": 4.0, "core.tail.ng": 6.0,
                                            "core.band_select.2.switch.ng": 4.0}))).core
    assert core.nx == 4 and isinstance(core.nx, int)
    assert core.tail.ng == 6 and isinstance(core.tail.ng, int)
    assert core.band_select[2].switch.ng == 4 and isinstance(core.band_select[2].switch.ng, int)


# TAIL
@pytest.mark.parametrize("changes", [{}, {"core.tail": None}], ids=["absent", "null"])
def test_no_tail(changes, tmp_path):
    assert load(edited(tmp_path, changes)).core.tail is None


def test_tail_section(tmp_path):
    assert load(edited(tmp_path, with_tail({}))).core.tail == Mos("sg13_lv_nmos", 18.0, 0.5, 6)


# REFUSALS
REFUSALS = {
    "missing_core": ({"core": REMOVE}, "'core' is missing or not a mapping"),
    "missing_inductor": ({"tank_inductor": REMOVE}, "'tank_inductor' is missing or not a mapping"),
    "inductor_turns_text": ({"tank_inductor.turns": "two"}, "tank_inductor.turns: 'two' is not a number"),
    "inductor_turns_half": ({"tank_inductor.turns": 2.5}, "tank_inductor.turns: 2.5 is not a whole number"),
    "inductor_d_missing": ({"tank_inductor.d_um": REMOVE}, "tank_inductor: 'd_um' is missing"),
    "core_not_mapping": ({"core": [1, 2]}, "'core' is missing or not a mapping"),
    "missing_pair": ({"core.pair": REMOVE}, "'pair' is missing or not a mapping"),
    "missing_injection": ({"core.injection": REMOVE}, "'injection' is missing or not a mapping"),
    "tail_not_mapping": ({"core.tail": 14.0}, "'tail' is missing or not a mapping"),
    "missing_coupling_cap": ({"core.coupling_cap": REMOVE},
                             "'coupling_cap' is missing or not a mapping"),
    "missing_bias_resistor": ({"core.bias_resistor": REMOVE},
                              "'bias_resistor' is missing or not a mapping"),
    "tank_cap_not_mapping": ({"core.tank_cap": 14.0}, "'tank_cap' is missing or not a mapping"),
    "missing_nx": ({"core.pair.nx": REMOVE}, r"core\.pair: 'nx' is missing"),
    "missing_tail_l": (with_tail({"core.tail.l_um": REMOVE}), r"core\.tail: 'l_um' is missing"),
    "missing_injection_ng": ({"core.injection.ng": REMOVE}, r"core\.injection: 'ng' is missing"),
    "missing_tank_w": ({"core.tank_cap.w_um": REMOVE}, r"core\.tank_cap: 'w_um' is missing"),
    "text_width": ({"core.injection.w_um": "wide"},
                   r"core\.injection\.w_um: 'wide' is not a number"),
    "text_number": (with_tail({"core.tail.l_um": "0.5"}), r"core\.tail\.l_um: '0\.5' is not a number"),
    "null_width": ({"core.coupling_cap.w_um": None},
                   r"core\.coupling_cap\.w_um: None is not a number"),
    "nan_coupling_cap_width": ({"core.coupling_cap.w_um": float("nan")},
                               r"core\.coupling_cap\.w_um"),
    "inf_tank_cap_length": ({"core.tank_cap.l_um": float("inf")}, r"core\.tank_cap\.l_um"),
    "inf_injection_width": ({"core.injection.w_um": float("inf")}, r"core\.injection"),
    "nan_nx": ({"core.pair.nx": float("nan")}, r"core\.pair\.nx"),
    "bool_ng": ({"core.injection.ng": True}, r"core\.injection\.ng: True is not a number"),
    "bool_nx": ({"core.pair.nx": False}, r"core\.pair\.nx: False is not a number"),
    "bool_length": ({"core.bias_resistor.l_um": True},
                    r"core\.bias_resistor\.l_um: True is not a number"),
    "fractional_ng": (with_tail({"core.tail.ng": 6.5}), r"core\.tail\.ng: 6\.5 is not a whole number"),
    "fractional_nx": ({"core.pair.nx": 4.5}, r"core\.pair\.nx: 4\.5 is not a whole number"),
    "zero_ng": ({"core.injection.ng": 0}, r"core\.injection\.ng: 0 is below the least allowed 1"),
    "zero_nx": ({"core.pair.nx": 0}, r"core\.pair\.nx: 0 is below the least allowed 1"),
    "negative_length": (with_tail({"core.tail.l_um": -0.5}),
                        r"core\.tail\.l_um: -0\.5 is below the least allowed"),
    "short_gate": ({"core.injection.l_um": 0.12},
                   r"core\.injection\.l_um: 0\.12 is below the least allowed 0\.13"),
    "narrow_device": (with_tail({"core.tail.w_um": 0.14, "core.tail.ng": 1}),
                      r"core\.tail\.w_um: 0\.14 is below the least allowed 0\.15"),
    "narrow_finger": ({"core.injection.w_um": 5.22, "core.injection.ng": 18},
                      r"core\.injection: finger width 0\.29 um must be 0\.3 um or more"),
    "narrow_finger_many": (with_tail({"core.tail.ng": 61}), r"core\.tail: finger width 0\.295\d* um"),
    "finger_off_grid": ({"core.injection.w_um": 54.09, "core.injection.ng": 18},
                        r"core\.injection: finger width 3\.005 um .* on a 10 nm grid"),
    "finger_off_grid_tail": (with_tail({"core.tail.w_um": 18.03}), r"core\.tail: finger width 3\.005 um"),
    "nx_above_ten": ({"core.pair.nx": 11}, r"core\.pair\.nx: 11 is above the PCell's 10 emitters"),
    "pair_model": ({"core.pair.model": "npn13G3"}, r"core\.pair\.model: 'npn13G3' is not npn13G2"),
    "missing_pair_model": ({"core.pair.model": REMOVE}, r"core\.pair\.model: None is not npn13G2"),
    "injection_model": ({"core.injection.model": "sg13_hv_nmos"},
                        r"core\.injection\.model: 'sg13_hv_nmos' is not sg13_lv_nmos"),
    "tail_model": (with_tail({"core.tail.model": "sg13_lv_pmos"}),
                   r"core\.tail\.model: 'sg13_lv_pmos' is not sg13_lv_nmos"),
    "narrow_coupling_cap": ({"core.coupling_cap.w_um": 1.0},
                            r"core\.coupling_cap\.w_um: 1\.0 is below the least allowed 1\.14"),
    "short_bias_resistor": ({"core.bias_resistor.l_um": 0.5},
                            r"core\.bias_resistor\.l_um: 0\.5 is below the least allowed 0\.96"),
    "short_tank_cap": ({"core.tank_cap.l_um": 1.0},
                       r"core\.tank_cap\.l_um: 1\.0 is below the least allowed 1\.14"),
    "missing_load_resistor": ({"core.load_resistor": REMOVE}, "'load_resistor' is missing or not a mapping"),
    "narrow_load_resistor": ({"core.load_resistor.w_um": 0.4},
                             r"core\.load_resistor\.w_um: 0\.4 is below the least allowed 0\.5"),
    "short_load_resistor": ({"core.load_resistor.l_um": 0.3},
                            r"core\.load_resistor\.l_um: 0\.3 is below the least allowed 0\.5"),
    "load_resistor_text": ({"core.load_resistor.l_um": "7.7u"},
                           r"core\.load_resistor\.l_um: '7\.7u' is not a number"),
    "missing_band_select": ({"core.band_select": REMOVE},
                            r"core\.band_select: a list of 4 bits \(CAL0 to CAL3\)"),
    "null_band_select": ({"core.band_select": None}, r"core\.band_select: a list of 4 bits"),
    "band_select_mapping": ({"core.band_select": BIT}, r"core\.band_select: a list of 4 bits"),
    "no_bits": ({"core.band_select": []}, r"core\.band_select: a list of 4 bits"),
    "three_bits": ({"core.band_select": [BIT, BIT, BIT]}, r"core\.band_select: a list of 4 bits"),
    "five_bits": ({"core.band_select": [BIT, BIT, BIT, BIT, BIT]}, r"core\.band_select: a list of 4 bits"),
    "bit_without_cap": ({"core.band_select.1.cap": REMOVE},
                        r"core\.band_select\[1\]: 'cap' is missing or not a mapping"),
    "bit_without_switch": ({"core.band_select.2.switch": REMOVE},
                           r"core\.band_select\[2\]: 'switch' is missing or not a mapping"),
    "garbled_bit": ({"core.band_select.0": "3 um cap on a 4 um switch"},
                    r"core\.band_select\[0\]: not a mapping"),
    "null_bit": ({"core.band_select.2": None}, r"core\.band_select\[2\]: not a mapping"),
    "null_top_bit": ({"core.band_select.3": None}, r"core\.band_select\[3\]: not a mapping"),
    "bit_cap_as_list": ({"core.band_select.1.cap": [3.0, 3.0]},
                        r"core\.band_select\[1\]: 'cap' is missing or not a mapping"),
    "bit_cap_text": ({"core.band_select.0.cap.w_um": "3u"},
                     r"core\.band_select\[0\]\.cap\.w_um: '3u' is not a number"),
    "bit_cap_missing_length": ({"core.band_select.2.cap.l_um": REMOVE},
                               r"core\.band_select\[2\]\.cap: 'l_um' is missing"),
    "bit_switch_model": ({"core.band_select.1.switch.model": "sg13_lv_pmos"},
                         r"core\.band_select\[1\]\.switch\.model: 'sg13_lv_pmos' is not sg13_lv_nmos"),
    "bit_switch_fractional_ng": ({"core.band_select.0.switch.ng": 1.5},
                                 r"core\.band_select\[0\]\.switch\.ng: 1\.5 is not a whole number"),
    "bit_switch_narrow_finger": ({"core.band_select.2.switch.ng": 64},
                                 r"core\.band_select\[2\]\.switch: finger width 0\.25 um"),
}


@pytest.mark.parametrize("changes, pattern", cases(REFUSALS))
def test_refused(changes, pattern, tmp_path):
    with pytest.raises(DesignError, match=pattern):
        load(edited(tmp_path, changes))


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="no such design file"):
        load(tmp_path / "absent.yaml")


@pytest.mark.parametrize("text", ["core: [1, 2\n", "kit: ihp-sg13g2\ncore:\n  pair: {nx: 4\n",
                                  "\tkit: x\n"])
def test_not_yaml(text, tmp_path):
    path = tmp_path / "broken.yaml"
    path.write_text(text)
    with pytest.raises(DesignError, match="not YAML"):
        load(path)


@pytest.mark.parametrize("text", ["", "- ihp-sg13g2\n- core\n", "ilfd2\n", "42\n"])
def test_not_mapping(text, tmp_path):
    path = tmp_path / "flat.yaml"
    path.write_text(text)
    with pytest.raises(DesignError, match="the design is not a mapping"):
        load(path)


# KIT
def test_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        load(edited(tmp_path, {"kit": "nokit"}))


def test_missing_kit(tmp_path):
    with pytest.raises(DesignError, match="'kit' is missing"):
        load(edited(tmp_path, {"kit": REMOVE}))


# BOUNDS
# Each row is a value exactly at a least or greatest allowed bound and one grid step beyond it.
BOUNDS = {
    "finger": ({"core.injection.w_um": 0.3, "core.injection.ng": 1},
               {"core.injection.w_um": 0.29, "core.injection.ng": 1}),
    "finger_injection_fingers": ({"core.injection.w_um": 5.4, "core.injection.ng": 18},
                                 {"core.injection.w_um": 5.22, "core.injection.ng": 18}),
    "finger_tail_fingers": (with_tail({"core.tail.w_um": 1.8}), with_tail({"core.tail.w_um": 1.74})),
    "finger_seven": (with_tail({"core.tail.w_um": 2.1, "core.tail.ng": 7}),
                     with_tail({"core.tail.w_um": 2.03, "core.tail.ng": 7})),
    "injection_length": ({"core.injection.l_um": 0.13}, {"core.injection.l_um": 0.12}),
    "tail_length": (with_tail({"core.tail.l_um": 0.13}), with_tail({"core.tail.l_um": 0.12})),
    "ng": (with_tail({"core.tail.w_um": 0.3, "core.tail.ng": 1}),
           with_tail({"core.tail.w_um": 0.3, "core.tail.ng": 0})),
    "nx_least": ({"core.pair.nx": 1}, {"core.pair.nx": 0}),
    "nx_greatest": ({"core.pair.nx": 10}, {"core.pair.nx": 11}),
    "coupling_cap_width": ({"core.coupling_cap.w_um": 1.14}, {"core.coupling_cap.w_um": 1.13}),
    "coupling_cap_length": ({"core.coupling_cap.l_um": 1.14}, {"core.coupling_cap.l_um": 1.13}),
    "bias_resistor_width": ({"core.bias_resistor.w_um": 0.5}, {"core.bias_resistor.w_um": 0.49}),
    "bias_resistor_length": ({"core.bias_resistor.l_um": 0.96}, {"core.bias_resistor.l_um": 0.95}),
    "tank_cap_width": ({"core.tank_cap.w_um": 1.14}, {"core.tank_cap.w_um": 1.13}),
    "tank_cap_length": ({"core.tank_cap.l_um": 1.14}, {"core.tank_cap.l_um": 1.13}),
    "load_resistor_width": ({"core.load_resistor.w_um": 0.5}, {"core.load_resistor.w_um": 0.49}),
    "load_resistor_length": ({"core.load_resistor.l_um": 0.5}, {"core.load_resistor.l_um": 0.49}),
    "band_cap_width": ({"core.band_select.0.cap.w_um": 1.14}, {"core.band_select.0.cap.w_um": 1.13}),
    "band_cap_length": ({"core.band_select.2.cap.l_um": 1.14}, {"core.band_select.2.cap.l_um": 1.13}),
    "switch_length": ({"core.band_select.1.switch.l_um": 0.13}, {"core.band_select.1.switch.l_um": 0.12}),
    "switch_finger": ({"core.band_select.1.switch.w_um": 0.6}, {"core.band_select.1.switch.w_um": 0.58}),
    "top_switch_finger": ({"core.band_select.3.switch.w_um": 2.4}, {"core.band_select.3.switch.w_um": 2.32}),
}


@pytest.mark.parametrize("at, beyond", cases(BOUNDS))
def test_bound(at, beyond, tmp_path):
    core = load(edited(tmp_path, at)).core
    for dotted, value in at.items():
        if not isinstance(value, dict):
            assert value_at(core, dotted) == value, dotted

    section = next(iter(beyond)).split(".")[1]
    with pytest.raises(DesignError, match=rf"core\.{section}"):
        load(edited(tmp_path, beyond))


def test_finger_grid_step(tmp_path):
    core = load(edited(tmp_path, {"core.injection.w_um": 54.18, "core.injection.ng": 18})).core
    assert core.injection.finger_um == pytest.approx(3.01)
    with pytest.raises(DesignError, match="10 nm grid"):
        load(edited(tmp_path, {"core.injection.w_um": 54.09, "core.injection.ng": 18}))
