from pathlib import Path

from darlock import tools
from darlock.inductor.expressions import spice

LAYERS = {"tm2": "TopMetal2", "tm1": "TopMetal1"}
BRANCHES = (("LA", "a"), ("LB", "b"), ("tap", "tap"))


def _number(value):
    return f"{value:.6g}"


def subcircuit(model, command):
    """SPICE text of the model: numbers for what came from the drawing, sympy's printed
    expressions for everything derived from them."""
    g = model.geometry
    inductance = model.inductance
    metals = model.stack.metals
    runs = []
    derived = []
    cuts = {name: sum(model.stack.via_ohm / count for count in model_cuts) for name, model_cuts in
            model.cuts.items()}
    for part in ("a", "b", "tap"):
        pieces = []
        for short, layer in LAYERS.items():
            area = model.area[(part, layer)] * 1e-12
            run = area / (g.w_um * 1e-6)
            runs.append(f"run_{part}_{short}={_number(run)} area_{part}_{short}={_number(area)}")
            if run:
                pieces.append(spice("series_resistance", rho=f"rho_{short}", l=f"run_{part}_{short}",
                                    w="w_trace", t=f"t_{short}", f="freq"))
        runs.append(f"r_via_{part}={_number(cuts[part])}")
        derived.append((f"r_{part}", "{" + " + ".join(pieces + [f"r_via_{part}"]) + "}"))
    for name, first, second, pair in (("k_ab", "l_a", "l_b", "m_ab"), ("k_a_tap", "l_a", "l_tap", "m_a_tap"),
                                      ("k_b_tap", "l_b", "l_tap", "m_b_tap")):
        derived.append((name, "{" + spice("coupling", l_a=first, l_b=second, m=pair) + "}"))
    derived.append(("c_feed", "{" + spice("oxide_capacitance", area="overlap", eps_r="eps_gap",
                                          height="h_gap") + "}"))
    # each half's area is shared by its two ends; the tap's lies at the tap point
    shares = {"a": [("a", 0.5)], "b": [("b", 0.5)], "tap": [("a", 0.5), ("b", 0.5), ("tap", 1.0)]}
    for _, branch in BRANCHES:
        oxide = []
        total = []
        for part, share in shares[branch]:
            for short in LAYERS:
                if model.area[(part, LAYERS[short])]:
                    area = f"{share:g}*area_{part}_{short}"
                    oxide.append(spice("oxide_capacitance", area=f"({area})", eps_r=f"eps_{short}",
                                       height=f"h_{short}"))
                    total.append(area)
        whole = "(" + " + ".join(total) + ")"
        derived.append((f"c_ox_{branch}", "{" + " + ".join(oxide) + "}"))
        derived.append((f"c_sub_{branch}", "{" + spice("substrate_capacitance", area=whole, depth="depth") + "}"))
        derived.append((f"r_sub_{branch}", "{" + spice("substrate_resistance", area=whole, depth="depth",
                                                        rho_sub="rho_sub") + "}"))
    values = {
        "geometry": g.text(), "command": command, "ghz": f"{model.frequency / 1e9:g}",
        "substrate_ohm_cm": f"{model.substrate_ohm_cm:g}", "substrate_depth_um": f"{model.substrate_depth_um:g}",
        "l_diff_ph": f"{model.l_diff * 1e12:.1f}", "mohan_ph": f"{model.mohan * 1e12:.1f}",
        "l_half_ph": f"{model.l_half * 1e12:.1f}", "k": f"{model.k:.4f}",
        "w": _number(g.w_um * 1e-6), "s": _number(g.s_um * 1e-6), "d": _number(g.d_um * 1e-6), "turns": g.turns,
        "l_a": _number(inductance["a"]), "l_b": _number(inductance["b"]), "l_tap": _number(inductance["tap"]),
        "m_ab": _number(inductance["ab"]), "m_a_tap": _number(inductance["a_tap"]),
        "m_b_tap": _number(inductance["b_tap"]), "runs": "\n".join(".param " + line for line in runs), "frequency": _number(model.frequency),
        "rho_tm2": _number(metals["TopMetal2"].resistivity), "t_tm2": _number(metals["TopMetal2"].thickness_um * 1e-6),
        "rho_tm1": _number(metals["TopMetal1"].resistivity), "t_tm1": _number(metals["TopMetal1"].thickness_um * 1e-6),
        "h_tm2": _number(metals["TopMetal2"].bottom_um * 1e-6), "eps_tm2": _number(metals["TopMetal2"].oxide_eps),
        "h_tm1": _number(metals["TopMetal1"].bottom_um * 1e-6), "eps_tm1": _number(metals["TopMetal1"].oxide_eps),
        "h_gap": _number(model.stack.gap_um * 1e-6), "eps_gap": _number(model.stack.gap_eps),
        "overlap": _number(model.overlap_um2 * 1e-12),
        "rho_sub": _number(model.substrate_ohm_cm * 1e-2), "depth": _number(model.substrate_depth_um * 1e-6),
        "derived": "\n".join(f".param {name}={value}" for name, value in derived), "branches": BRANCHES,
    }
    return tools.templates().get_template("inductor3.spice.j2").render(**values)


def write(model, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(model, command))
    return path
