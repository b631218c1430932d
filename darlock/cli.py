import sys
from pathlib import Path

import click

from darlock.design import DesignError
from darlock.kit import KitError


@click.group()
def main():
    """Size, draw and check injection-locked frequency dividers on IHP SG13G2."""


@main.command()
@click.argument("design", default="designs/ilfd2.yaml", type=click.Path(dir_okay=False))
@click.option("-o", "--out", default="build", show_default=True, type=click.Path(file_okay=False),
              help="build folder; GDS go to OUT/gds, schematics and netlists to OUT/xschem and OUT/netlist")
def layout(design, out):
    """Draw the layouts and netlist the schematics of DESIGN."""
    from darlock import design as designs
    from darlock import schematic
    from darlock.layout import core
    from darlock.inductor import model, spice
    from darlock.inductor.trace import InductorError
    from darlock.layout.magic import MagicError

    try:
        sized = designs.load(design)
        inductor = model.build(sized.inductor)
        gds = core.write(sized, Path(out) / "gds")
        netlist = schematic.write(sized, Path(out))
        tank = spice.write(inductor, Path(out) / "spice" / "inductor3.spice", f"darlock layout {design} -o {out}")
    except (DesignError, KitError, MagicError, InductorError, schematic.SchematicError) as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"layout  {gds}")
    click.echo(f"netlist {netlist}")
    click.echo(f"model   {tank}")


@main.command()
@click.argument("design", default="designs/ilfd2.yaml", type=click.Path(dir_okay=False))
@click.option("--w", "w_um", type=float, help="trace width, um (default: the design's)")
@click.option("--s", "s_um", type=float, help="trace space, um")
@click.option("--d", "d_um", type=float, help="inner diameter across the flats, um")
@click.option("--turns", type=int, help="turns (even)")
@click.option("--frequency", default=12e9, show_default=True, type=float, help="Hz, for the skin depth")
@click.option("--substrate", "substrate_ohm_cm", type=float,
              help="substrate resistivity, ohm cm (default 50; the kit gives none)")
@click.option("--ac", is_flag=True, help="also run the subcircuit in ngspice: L and Q at FREQUENCY, resonance, k")
@click.option("-o", "--out", type=click.Path(dir_okay=False), help="write the SPICE subcircuit here")
def inductor(design, w_um, s_um, d_um, turns, frequency, substrate_ohm_cm, ac, out):
    """Model the inductor3 tank of DESIGN, or of the geometry given, from the PCell's polygons."""
    from darlock import design as designs
    from darlock.inductor import ac as checks
    from darlock.inductor import model, spice
    from darlock.inductor.geometry import Geometry
    from darlock.inductor.trace import InductorError

    try:
        given = (w_um, s_um, d_um, turns)
        if all(value is not None for value in given):
            geometry = Geometry(*given)
        else:
            base = designs.load(design).inductor
            geometry = Geometry(*(value if value is not None else default for value, default in
                                  zip(given, (base.w_um, base.s_um, base.d_um, base.turns))))
        if substrate_ohm_cm is None:
            substrate_ohm_cm = model.SUBSTRATE_OHM_CM
        tank = model.build(geometry, frequency=frequency, substrate_ohm_cm=substrate_ohm_cm)
        check = checks.run(tank) if ac else None
        if out:
            options = geometry.options()
            options += f" --frequency {frequency:g}" if frequency != model.FREQUENCY else ""
            options += f" --substrate {substrate_ohm_cm:g}" if substrate_ohm_cm != model.SUBSTRATE_OHM_CM else ""
            spice.write(tank, out, "darlock inductor " + options)
    except (DesignError, KitError, InductorError) as error:
        raise click.ClickException(str(error)) from None
    rows = [("geometry", geometry.text()),
            ("L_diff", f"{tank.l_diff * 1e12:.1f} pH"),
            ("L_diff, Mohan", f"{tank.mohan * 1e12:.1f} pH, ours {(tank.l_diff / tank.mohan - 1) * 100:+.1f}%"),
            ("L_half", f"{tank.inductance['a'] * 1e12:.1f} / {tank.inductance['b'] * 1e12:.1f} pH"),
            ("k", f"{tank.k:.4f}"),
            ("L_tap", f"{tank.inductance['tap'] * 1e12:.1f} pH"),
            (f"R at {frequency / 1e9:g} GHz", f"{tank.resistance['a']:.2f} / {tank.resistance['b']:.2f} ohm"),
            ("R at dc", f"{tank.resistance_dc['a']:.2f} / {tank.resistance_dc['b']:.2f} ohm")]
    if check:
        rows += [("ngspice L_diff at 1 GHz", f"{check.l_diff_low * 1e12:.1f} pH"),
                 (f"ngspice L_diff at {frequency / 1e9:g} GHz", f"{check.l_diff * 1e12:.1f} pH"),
                 (f"ngspice Q at {frequency / 1e9:g} GHz", f"{check.q_diff:.2f}"),
                 ("ngspice self-resonance", f"{check.resonance / 1e9:.1f} GHz"),
                 ("ngspice k from L_cm and L_diff", f"{check.k:.4f}")]
    for name, value in rows:
        click.echo(f"{name:<32}{value}")


@main.command()
@click.argument("gds", type=click.Path(dir_okay=False))
@click.option("--cell", default=None, help="top cell (default: the file's only top cell)")
@click.option("--net", "nets", multiple=True, default=("INJ_P", "INJ_N"), show_default=True,
              help="injection port whose net, through its coupling capacitor, must be shielded")
@click.option("--ground", default="VSS", show_default=True, help="label of the shield's net")
@click.option("--max-gap", default=1.0, show_default=True, type=float, help="largest opening in the shield, um")
@click.option("--reach", default=2.0, show_default=True, type=float,
              help="farthest that side shielding may lie from the wire's edge, um")
@click.option("--margin", default=1.0, show_default=True, type=float,
              help="device keep-out around MIM, GatPoly and Activ, um")
def shield(gds, cell, nets, ground, max_gap, reach, margin):
    """Check that the injection nets of GDS run over and between grounded metal."""
    from darlock.layout import shield as shields

    try:
        report = shields.check(gds, cell=cell, nets=nets, ground=ground, max_gap_um=max_gap,
                               side_reach_um=reach, margin_um=margin)
    except shields.ShieldError as error:
        click.echo(f"shield: error: {error}", err=True)
        sys.exit(2)
    click.echo(report.text())
    sys.exit(0 if report.passed else 1)


if __name__ == "__main__":
    main()
