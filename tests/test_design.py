from pathlib import Path

import pytest
import yaml

from darlock.design import Core, Design, DesignError, Mos, Plate, load
from darlock.inductor.geometry import Geometry
from darlock.kit import KitError

SHIPPED = Path(__file__).parent.parent / "designs" / "ilfd2.yaml"
REMOVE = object()
KNOWN_MISSES = {}


# BUILDING
def edited(folder, changes):
    data = yaml.safe_load(SHIPPED.read_text())
    for dotted, value in changes.items():
        *parents, key = dotted.split(".")
        target = data
        for parent in parents:
            target = target[parent]
        if value is REMOVE:
            del target[key]
        else:
            target[key] = value
    path = folder / "ilfd2.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def cases(table):
    return [
        pytest.param(*row, id=name,
                     marks=pytest.mark.xfail(strict=False, reason=KNOWN_MISSES[name]))
        if name in KNOWN_MISSES else pytest.param(*row, id=name)
        for name, row in table.items()
    ]


# SHIPPED DESIGN
def test_shipped_values():
    design = load(SHIPPED)
    assert design == Design(
        path=SHIPPED,
        kit="ihp-sg13g2",
        origin=design.origin,
        core=Core(
            nx=4,
            injection=Mos("sg13_lv_nmos", 54.0, 0.5, 18),
            tail=Mos("sg13_lv_nmos", 18.0, 0.5, 6),
            coupling_cap=Plate(28.0, 28.0),
            bias_resistor=Plate(0.5, 10.0),
            tank_cap=Plate(14.0, 14.0),
        ),
        inductor=Geometry(5.0, 2.1, 160.0, 2),
    )
    assert design.origin.startswith("starting values")
    assert design.core.injection.finger_um == pytest.approx(3.0)
    assert design.core.tail.finger_um == pytest.approx(3.0)


def test_types():
    core = load(SHIPPED).core
    assert isinstance(core.nx, int)
    assert isinstance(core.injection.ng, int)
    assert isinstance(core.tail.w_um, float)


def test_whole_float_counts(tmp_path):
    core = load(edited(tmp_path, {"core.pair.nx": 4.0, "core.tail.ng": 6.0})).core
    assert core.nx == 4 and isinstance(core.nx, int)
    assert core.tail.ng == 6 and isinstance(core.tail.ng, int)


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
    "missing_tail": ({"core.tail": REMOVE}, "'tail' is missing or not a mapping"),
    "missing_coupling_cap": ({"core.coupling_cap": REMOVE},
                             "'coupling_cap' is missing or not a mapping"),
    "missing_bias_resistor": ({"core.bias_resistor": REMOVE},
                              "'bias_resistor' is missing or not a mapping"),
    "tank_cap_not_mapping": ({"core.tank_cap": 14.0}, "'tank_cap' is missing or not a mapping"),
    "missing_nx": ({"core.pair.nx": REMOVE}, r"core\.pair: 'nx' is missing"),
    "missing_tail_l": ({"core.tail.l_um": REMOVE}, r"core\.tail: 'l_um' is missing"),
    "missing_injection_ng": ({"core.injection.ng": REMOVE}, r"core\.injection: 'ng' is missing"),
    "missing_tank_w": ({"core.tank_cap.w_um": REMOVE}, r"core\.tank_cap: 'w_um' is missing"),
    "text_width": ({"core.injection.w_um": "wide"},
                   r"core\.injection\.w_um: 'wide' is not a number"),
    "text_number": ({"core.tail.l_um": "0.5"}, r"core\.tail\.l_um: '0\.5' is not a number"),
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
    "fractional_ng": ({"core.tail.ng": 6.5}, r"core\.tail\.ng: 6\.5 is not a whole number"),
    "fractional_nx": ({"core.pair.nx": 4.5}, r"core\.pair\.nx: 4\.5 is not a whole number"),
    "zero_ng": ({"core.injection.ng": 0}, r"core\.injection\.ng: 0 is below the least allowed 1"),
    "zero_nx": ({"core.pair.nx": 0}, r"core\.pair\.nx: 0 is below the least allowed 1"),
    "negative_length": ({"core.tail.l_um": -0.5},
                        r"core\.tail\.l_um: -0\.5 is below the least allowed"),
    "short_gate": ({"core.injection.l_um": 0.12},
                   r"core\.injection\.l_um: 0\.12 is below the least allowed 0\.13"),
    "narrow_device": ({"core.tail.w_um": 0.14, "core.tail.ng": 1},
                      r"core\.tail\.w_um: 0\.14 is below the least allowed 0\.15"),
    "narrow_finger": ({"core.injection.w_um": 5.22},
                      r"core\.injection: finger width 0\.29 um must be 0\.3 um or more"),
    "narrow_finger_many": ({"core.tail.ng": 61}, r"core\.tail: finger width 0\.295\d* um"),
    "finger_off_grid": ({"core.injection.w_um": 54.09},
                        r"core\.injection: finger width 3\.005 um .* on a 10 nm grid"),
    "finger_off_grid_tail": ({"core.tail.w_um": 18.03}, r"core\.tail: finger width 3\.005 um"),
    "nx_above_ten": ({"core.pair.nx": 11}, r"core\.pair\.nx: 11 is above the PCell's 10 emitters"),
    "pair_model": ({"core.pair.model": "npn13G3"}, r"core\.pair\.model: 'npn13G3' is not npn13G2"),
    "missing_pair_model": ({"core.pair.model": REMOVE}, r"core\.pair\.model: None is not npn13G2"),
    "injection_model": ({"core.injection.model": "sg13_hv_nmos"},
                        r"core\.injection\.model: 'sg13_hv_nmos' is not sg13_lv_nmos"),
    "tail_model": ({"core.tail.model": "sg13_lv_pmos"},
                   r"core\.tail\.model: 'sg13_lv_pmos' is not sg13_lv_nmos"),
    "narrow_coupling_cap": ({"core.coupling_cap.w_um": 1.0},
                            r"core\.coupling_cap\.w_um: 1\.0 is below the least allowed 1\.14"),
    "short_bias_resistor": ({"core.bias_resistor.l_um": 0.5},
                            r"core\.bias_resistor\.l_um: 0\.5 is below the least allowed 0\.96"),
    "short_tank_cap": ({"core.tank_cap.l_um": 1.0},
                       r"core\.tank_cap\.l_um: 1\.0 is below the least allowed 1\.14"),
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
    "finger_injection_fingers": ({"core.injection.w_um": 5.4}, {"core.injection.w_um": 5.22}),
    "finger_tail_fingers": ({"core.tail.w_um": 1.8}, {"core.tail.w_um": 1.74}),
    "finger_seven": ({"core.tail.w_um": 2.1, "core.tail.ng": 7},
                     {"core.tail.w_um": 2.03, "core.tail.ng": 7}),
    "injection_length": ({"core.injection.l_um": 0.13}, {"core.injection.l_um": 0.12}),
    "tail_length": ({"core.tail.l_um": 0.13}, {"core.tail.l_um": 0.12}),
    "ng": ({"core.tail.w_um": 0.3, "core.tail.ng": 1}, {"core.tail.w_um": 0.3, "core.tail.ng": 0}),
    "nx_least": ({"core.pair.nx": 1}, {"core.pair.nx": 0}),
    "nx_greatest": ({"core.pair.nx": 10}, {"core.pair.nx": 11}),
    "coupling_cap_width": ({"core.coupling_cap.w_um": 1.14}, {"core.coupling_cap.w_um": 1.13}),
    "coupling_cap_length": ({"core.coupling_cap.l_um": 1.14}, {"core.coupling_cap.l_um": 1.13}),
    "bias_resistor_width": ({"core.bias_resistor.w_um": 0.5}, {"core.bias_resistor.w_um": 0.49}),
    "bias_resistor_length": ({"core.bias_resistor.l_um": 0.96}, {"core.bias_resistor.l_um": 0.95}),
    "tank_cap_width": ({"core.tank_cap.w_um": 1.14}, {"core.tank_cap.w_um": 1.13}),
    "tank_cap_length": ({"core.tank_cap.l_um": 1.14}, {"core.tank_cap.l_um": 1.13}),
}


@pytest.mark.parametrize("at, beyond", cases(BOUNDS))
def test_bound(at, beyond, tmp_path):
    core = load(edited(tmp_path, at)).core
    for dotted, value in at.items():
        _, section, key = dotted.split(".")
        found = core.nx if section == "pair" else getattr(getattr(core, section), key)
        assert found == value, dotted

    section = next(iter(beyond)).split(".")[1]
    with pytest.raises(DesignError, match=rf"core\.{section}"):
        load(edited(tmp_path, beyond))


def test_finger_grid_step(tmp_path):
    assert load(edited(tmp_path, {"core.injection.w_um": 54.18})).core.injection.finger_um == \
        pytest.approx(3.01)
    with pytest.raises(DesignError, match="10 nm grid"):
        load(edited(tmp_path, {"core.injection.w_um": 54.09}))
