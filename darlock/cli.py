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
    from darlock.layout.magic import MagicError

    try:
        sized = designs.load(design)
        gds = core.write(sized, Path(out) / "gds")
        netlist = schematic.write(sized, Path(out))
    except (DesignError, KitError, MagicError, schematic.SchematicError) as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"layout  {gds}")
    click.echo(f"netlist {netlist}")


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
