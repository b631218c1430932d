import sys
from pathlib import Path

import click

from darlock.design import DesignError
from darlock.kit import KitError, require_kit


UNRECORDED = ("jobs", "work")  # where the runs go and how many at once, not what they give


def recorded(context):
    """The command line as it was parsed, every value written out but those of UNRECORDED, so that
    a changed default leaves a design's record true."""
    import shlex

    words = []
    node = context
    while node.parent is not None:
        words.insert(0, node.info_name)
        node = node.parent
    words.insert(0, "darlock")
    for param in context.command.params:
        value = context.params.get(param.name)
        if param.name in UNRECORDED or value is None:
            continue
        if isinstance(param, click.Argument):
            words.append(_word(value))
        elif param.is_flag:
            words += [max(param.opts, key=len)] if value else []
        else:
            words += [max(param.opts, key=len), _word(value)]
    return shlex.join(words)


def _word(value):
    return repr(value) if isinstance(value, float) else str(value)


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


@main.command("schematic")
@click.argument("design", type=click.Path(dir_okay=False))
@click.option("-o", "--out", default="build", show_default=True, type=click.Path(file_okay=False),
              help="build folder; the schematic goes to OUT/xschem, its netlist to OUT/netlist")
def draw(design, out):
    """Draw the schematic of DESIGN, a bgr, bias or sense design, and netlist it with xschem."""
    from darlock import bgr, bias, schematic, sense, tools

    loaders = {bgr.CELL: bgr.load, bias.CELL: bias.load, sense.CELL: sense.load}
    try:
        cell = tools.read_yaml(design, DesignError, "design", "no such design file").get("cell")
        if cell not in loaders:
            raise DesignError(f"{design}: 'cell' is {cell!r}; darlock schematic draws {', '.join(loaders)}")
        netlist = schematic.write(loaders[cell](design), Path(out))
    except (DesignError, KitError, schematic.SchematicError) as error:
        raise click.ClickException(f"no schematic written: {error}") from None
    click.echo(f"schematic {Path(out) / 'xschem' / f'{cell}.sch'}")
    click.echo(f"netlist   {netlist}")


@main.command("top")
@click.option("--core", "core_path", default="designs/ilfd2.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the divider's design")
@click.option("--bgr", "bgr_path", default="designs/bgr.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the bandgap's design")
@click.option("--bias", "bias_path", default="designs/bias.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the bias cell's design")
@click.option("-o", "--out", default="build", show_default=True, type=click.Path(file_okay=False),
              help="build folder; the schematic and symbols go to OUT/xschem, the netlist to OUT/netlist")
def top(core_path, bgr_path, bias_path, out):
    """Draw the macro top ilfd2 from its designs (the core's names its sense cell) and netlist it with xschem."""
    from darlock import schematic, top as macro

    try:
        netlist, include = macro.write(core_path, bgr_path, bias_path, Path(out))
    except (DesignError, KitError, schematic.SchematicError) as error:
        raise click.ClickException(f"no top written: {error}") from None
    click.echo(f"netlist {netlist}")
    click.echo(f"bench include {include}")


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



def _numbers(text, kind, name):
    try:
        values = [kind(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise click.BadParameter(f"{text!r} is not a list of {kind.__name__} values", param_hint=name) from None
    if not values or any(value < 1 for value in values):
        raise click.BadParameter(f"{text!r}: give one or more values of 1 or more", param_hint=name)
    return values


def _bar(total, label):
    from tqdm import tqdm

    return tqdm(total=total, desc=label, unit="run", file=sys.stderr, leave=False)


@main.command()
@click.option("-o", "--out", default="data/pelgrom.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the coefficients, with this command line")
@click.option("--pairs", default=200, show_default=True, type=click.IntRange(2), help="pairs a size")
@click.option("--seed", default=7, show_default=True, type=int, help="seed of the first size; each next adds 1")
@click.option("--jobs", type=click.IntRange(1), help="ngspice runs at once (default: the cores)")
@click.option("--work", default="build/pelgrom", show_default=True, type=click.Path(file_okay=False),
              help="run folders")
def pelgrom(out, pairs, seed, jobs, work):
    """Measure Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos on the kit's mismatch models."""
    from darlock import pelgrom as pelgroms
    from darlock.spice import SpiceError

    command = recorded(click.get_current_context())
    try:
        sizes = len(pelgroms.SIZES) * len(pelgroms.DEVICES)
        with _bar(sizes + len(pelgroms.DEVICES), "pelgrom") as bar:
            spreads = pelgroms.study(work, pairs, seed, jobs, progress=bar.update)
            table = pelgroms.coefficients(spreads)
            checks = pelgroms.second(table, work, pairs, seed + 1000, jobs, progress=bar.update)
        path = pelgroms.write(out, table, spreads, checks, command)
    except (pelgroms.PelgromError, SpiceError, KitError) as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"{'device':<14}{'A_VT mV um':>12}{'A_beta % um':>13}{'check size':>14}{'fit mV':>9}{'run mV':>9}")
    for device, fits in table.items():
        check = checks[device]
        click.echo(f"{device:<14}{fits['vt'].a:>12.3f}{fits['beta'].a:>13.3f}"
                   f"{check.w_um:>8g}/{check.l_um:<5g}{fits['vt'].sigma(check.w_um, check.l_um):>9.3f}"
                   f"{check.sigma_vt_mv:>9.3f}")
    click.echo(f"wrote {path}")


@main.command()
@click.option("--m", "units", default="4,6,8,9,10,12,16", show_default=True,
              help="npn13G2 instances a group unit, comma-separated")
@click.option("--single", "factors", default="1,2,3", show_default=True,
              help="single-unit instances over a group unit's, whole factors, comma-separated")
@click.option("--k", "ratios", default="4,8,16,32,64", show_default=True,
              help="current of the single unit over the group's units together, comma-separated")
@click.option("--ratio", "group", default=8, show_default=True, type=click.IntRange(1),
              help="units in the group beside the single unit")
@click.option("--budget", default=150, show_default=True, type=click.IntRange(1),
              help="most npn13G2 instances placed: active, dummy ring and start-up sense")
@click.option("--runs", default=100, show_default=True, type=int, help="mismatch samples for each M, factor and k")
@click.option("--seed", default=7, show_default=True, type=int, help="seed of the first run; each next adds 1")
@click.option("--jobs", type=click.IntRange(1), help="ngspice runs at once (default: the cores)")
@click.option("-o", "--out", default="data/array.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the chosen array and the study, with this command line")
@click.option("--work", default="build/array", show_default=True, type=click.Path(file_okay=False))
def array(units, factors, ratios, group, budget, runs, seed, jobs, out, work):
    """Find the HBT share of VREF's spread against M, the single unit's factor and k, and write the
    array with the fewest instances within the share's bound, the budget, the 10 nA floor and the
    dVbe check."""
    from darlock import bgr
    from darlock import hbt_array as study
    from darlock.size import SizeError
    from darlock.spice import SpiceError

    ms = _numbers(units, int, "--m")
    singles = _numbers(factors, int, "--single")
    ks = _numbers(ratios, int, "--k")
    command = recorded(click.get_current_context())
    points = []
    cores = {}
    try:
        if runs < 2:
            raise study.MismatchError(f"runs {runs}: at least 2 are needed for a sigma")
        for m in ms:
            for factor in singles:
                study.placement(m, group, factor)
        with _bar(len(ms) * len(singles) * len(ks) * runs, "array") as bar:
            for k in ks:
                for factor in singles:
                    core = cores[k, factor] = study.operating(k, Path(work) / f"k{k}_s{factor}", group, factor=factor)
                    for m in ms:
                        values = study.samples(core.array(m), runs, seed, Path(work) / f"k{k}_s{factor * m}_m{m}",
                                            jobs, bar.update)
                        points.append(study.point(core, m, values))
        chosen = study.pick(points, budget=budget)
    except (SizeError, SpiceError, KitError) as error:
        raise click.ClickException(str(error)) from None

    # TABLE
    click.echo(f"{'M':>4}{'k':>4}{'total':>7}{'S':>4}{'HBT share %':>13}{'bound %':>9}{'x sqrt(M) %':>13}"
               f"{'VREF V':>9}{'single uA':>11}{'at -40C':>9}{'at 125C':>9}{'group nA -40C':>15}{'at 125C':>9}"
               f"{'dVbe check %':>14}  out")
    for point in points:
        click.echo(f"{point.m:>4}{point.k:>4}{point.total:>7}{point.s:>4}{point.share * 100:>13.3f}"
                   f"{point.bound * 100:>9.3f}{point.share * 100 * point.m ** 0.5:>13.2f}{point.mean:>9.4f}"
                   f"{point.single * 1e6:>11.2f}{point.single_cold * 1e6:>9.3f}{point.single_hot * 1e6:>9.3f}"
                   f"{point.group_cold * 1e9:>15.2f}{point.group_hot * 1e9:>9.2f}{point.dvbe * 100:>14.3f}"
                   f"  {','.join(study.faults(point, budget=budget)) or '-'}")

    if chosen is None:
        top = study.best(points, budget)
        named = (f"best share within the budget {top.share * 100:.3f}% at S {top.s}, M {top.m}, k {top.k} "
                 f"({top.total} instances)" if top else "no point run is within the budget")
        click.echo(f"no S, M and k of those run hold the HBT share's 95% bound to {bgr.SHARES['hbt'] * 100:.2f}% within "
                   f"{budget} instances and {study.MIN_GROUP_A * 1e9:.0f} nA at -40 C: {named}; {out} is not written")
        sys.exit(1)
    if study.faults(chosen, budget=budget):
        click.echo(f"UNMET: every point within the share, the budget and the floor misses the dVbe check of "
                   f"{study.DVBE_LIMIT * 100:.1f}% at 125 C; the least figure, {chosen.dvbe * 100:.3f}%, is taken")
    path = study.write_study(out, chosen, cores[chosen.k, chosen.factor], seed, points, command)
    click.echo(f"chosen S {chosen.s}, M {chosen.m}, k {chosen.k}: {chosen.total} instances, HBT share "
               f"{chosen.share * 100:.3f}% (bound {chosen.bound * 100:.3f}%) over {runs} runs, single-unit "
               f"instance {chosen.single * 1e6:.2f} uA at 27 C; wrote {path}")


@main.command("mc")
@click.argument("design", type=click.Path(dir_okay=False))
@click.option("--runs", default=40, show_default=True, type=int)
@click.option("--seed", default=7, show_default=True, type=int, help="seed of the first run; each next adds 1")
@click.option("--jobs", type=click.IntRange(1), help="ngspice runs at once (default: the cores)")
@click.option("-o", "--out", default="build/mc", show_default=True, type=click.Path(file_okay=False),
              help="run folders, mc.csv and mc.png")
def monte_carlo(design, runs, seed, jobs, out):
    """VREF's mean and sigma/mean over RUNS mismatch samples of the bandgap in DESIGN, share by share."""
    from darlock import bgr, bgr_mc
    from darlock.size import SizeError
    from darlock.spice import SpiceError

    try:
        sized = bgr.load(design)
        folder = Path(out)
        if isinstance(runs, bool) or runs < 2:
            raise SizeError(f"--runs {runs}: at least 2 are needed for a sigma")
        work = bgr_mc.work(sized, runs, seed, folder)
        with _bar(len(work), "mc") as bar:
            sets = bgr_mc.monte_carlo(work, runs, jobs, bar.update)
        each = {group: bgr_mc.spread(values) for group, values in sets.items()}
        values = sets["all"]
        bgr_mc.write_csv(folder / "mc.csv", values, seed)
        bgr_mc.histogram(folder / "mc.png", values, f"{design}: M {sized.array.m}, k {sized.array.k}, {runs} runs, seed {seed}")
    except (DesignError, KitError, SizeError, SpiceError) as error:
        raise click.ClickException(str(error)) from None
    root = sum(each[group] ** 2 for group in bgr.GROUPS) ** 0.5
    click.echo(f"{'VREF mean':<24}{values.mean():.5f} V")
    click.echo(f"{'VREF sigma/mean':<24}{each['all'] * 100:.3f}% (budget {bgr.SPREAD_BUDGET * 100:.2f}%)")
    for group in bgr.GROUPS:
        budget = bgr.SHARES.get(group)
        click.echo(f"{'share: ' + group:<24}{each[group] * 100:.3f}%"
                   + (f" (budget {budget * 100:.2f}%)" if budget else ""))
    click.echo(f"{'root sum of the shares':<24}{root * 100:.3f}%")
    click.echo(f"wrote {folder / 'mc.csv'} and {folder / 'mc.png'}")


def _runs(work):
    """The options of a command that runs ngspice: kit, seed, jobs and run folders."""
    options = [
        click.option("--kit", default="ihp-sg13g2", show_default=True, help="the process kit under PDK_ROOT"),
        click.option("--seed", default=1, show_default=True, type=int, help="seed of every ngspice run"),
        click.option("--jobs", type=click.IntRange(1), help="ngspice runs at once (default: the cores)"),
        click.option("--work", default=work, show_default=True, type=click.Path(file_okay=False), help="run folders"),
    ]

    def decorate(command):
        for option in reversed(options):
            command = option(command)
        return command
    return decorate


@main.group()
def size():
    """Size a block from simulations on the kit's models."""


def _si(text, name):
    """A number with an optional SI prefix (2m, 1.5n, 24e9, 24G); anything else is refused."""
    import re

    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)\s*", text)
    if match is None:
        raise click.BadParameter(f"{text!r} is not a number", param_hint=name)
    scale = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@size.command("ilfd")
@click.option("--fin", default="24e9", show_default=True, help="centre of the input band, Hz")
@click.option("--ratio", default=2, show_default=True, type=int, help="division ratio (2 only, for now)")
@click.option("--vinj", default="0.2", show_default=True, help="differential injection, V pp open-circuit")
@click.option("--itail", default="2m", show_default=True, help="programmed tail current, A")
@click.option("--inductance", default="1.5n", show_default=True, help="tank inductance to aim at, H differential")
@click.option("--corners", default="tt,slow_cold,fast_hot,slow_hot,fast_cold", show_default=True,
              help="points the band covers: corners of the specification and the range's extremes, comma-separated")
@click.option("--k", "ks", default="0.5,0.75", show_default=True,
              help="couplings of the tank's halves forced besides the model's at tt, slow_cold and fast_hot, "
                   "comma-separated")
@click.option("--sense", "sense_path", default="designs/sense.yaml", show_default=True,
              type=click.Path(dir_okay=False), help="the sense cell in Minj's source; the YAML names it")
@click.option("--bias", "bias_path", default="designs/bias.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the bias cell, whose amplifier's ceiling bounds Minj's gate")
@_runs("build/size/ilfd")
@click.option("-o", "--out", default="build/ilfd.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the sized design, with this command line and the study's figures")
def size_ilfd(fin, ratio, vinj, itail, inductance, corners, ks, sense_path, bias_path, kit, seed, jobs, work, out):
    """Size the divider core, its tank and band select, and run the lock study."""
    from darlock.size import SizeError, benches, ilfd
    from darlock.spice import SpiceError
    from darlock.inductor.trace import InductorError

    command = recorded(click.get_current_context())
    try:
        couplings = tuple(float(part) for part in ks.split(",") if part.strip())
    except ValueError:
        raise click.BadParameter(f"{ks!r} is not a list of numbers", param_hint="--k") from None
    request = ilfd.Request(fin=_si(fin, "--fin"), ratio=ratio, vinj=_si(vinj, "--vinj"), itail=_si(itail, "--itail"),
                           corners=tuple(part.strip() for part in corners.split(",") if part.strip()),
                           ks=couplings, inductance=_si(inductance, "--inductance"), folder=Path(work), jobs=jobs,
                           seed=seed, command=command, sense=Path(sense_path), bias=Path(bias_path))
    try:
        require_kit(kit)
        benches.corners(request.corners)
        ilfd.check_request(request)
        with _bar(0, "size ilfd") as bar:
            def progress(done, added):
                bar.total += added
                bar.update(done)
                bar.refresh()
            study = ilfd.size(request, progress)
        table = ilfd.summary(study)
        click.echo(table)
        path = ilfd.write(study, out)
    except (SizeError, SpiceError, KitError, DesignError, InductorError) as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"wrote {path}")


@size.command("bgr")
@click.option("--vdd", default="1.2", show_default=True, help="supply the bandgap is sized for, V")
@click.option("--ratio", default=8, show_default=True, type=int, help="units beside the single one in the array")
@click.option("--temp", "temps", default="-40,125", show_default=True, help="COLD,HOT, C: the span of the TC box")
@click.option("--array", "array_file", default="data/array.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the array study of `darlock array` for this ratio")
@click.option("--pelgrom", "pelgrom_file", default="data/pelgrom.yaml", show_default=True,
              type=click.Path(dir_okay=False), help="the coefficients of `darlock pelgrom`")
@click.option("--runs", default=40, show_default=True, type=int, help="mismatch samples of the spread and the start-up")
@click.option("--iref", help="reference current at IREF for the bias cell, A; default: one branch A's worth")
@click.option("--kit", default="ihp-sg13g2", show_default=True, help="the process kit under PDK_ROOT")
@click.option("--seed", default=7, show_default=True, type=int, help="seed of the first sample; each next adds 1")
@click.option("--jobs", type=click.IntRange(1), help="ngspice runs at once (default: the cores)")
@click.option("--work", default="build/size/bgr", show_default=True, type=click.Path(file_okay=False), help="run folders")
@click.option("-o", "--out", default="build/bgr.yaml", show_default=True, type=click.Path(dir_okay=False),
              help="the sized bandgap, with this command line and the study's figures")
def size_bgr(vdd, ratio, temps, array_file, pelgrom_file, runs, iref, kit, seed, jobs, work, out):
    """Size the bandgap from the array study and the measured coefficients, and run its study."""
    from darlock.size import SizeError
    from darlock.size import bgr as sizing
    from darlock.spice import SpiceError

    command = recorded(click.get_current_context())
    try:
        require_kit(kit)
        parts = [part.strip() for part in temps.split(",")]
        try:
            cold, hot = (float(part) for part in parts)
        except ValueError:
            raise click.BadParameter(f"{temps!r}: give two temperatures, COLD,HOT", param_hint="--temp") from None
        request = sizing.Request(vdd=_si(vdd, "--vdd"), ratio=ratio, cold=cold, hot=hot, folder=Path(work),
                                 command=command, array=Path(array_file), pelgrom=Path(pelgrom_file), jobs=jobs,
                                 seed=seed, runs=runs, iref=None if iref is None else _si(iref, "--iref"))
        sizing.check_request(request)
        with _bar(0, "size bgr") as bar:
            def progress(count=1):
                bar.update(count)
            design, array, log = sizing.size(request, progress)
            bar.total = runs * (4 + len(sizing.bgr.GROUPS)) + 16 + len(sizing.loop_points())
            figures = sizing.study(design, request, progress)
        click.echo(sizing.report(design, figures))
        refused = sizing.loop_faults(figures)
        if refused:
            raise SizeError(f"{out} is not written: a loop holds less than {sizing.LEAST_MARGIN_DEG:g} degrees "
                                   "of phase margin: " + "; ".join(refused))
        path = sizing.write(out, sizing.text(design, array, log, figures, command, array_file))
    except (SizeError, SpiceError, KitError, DesignError) as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"wrote {path}")


@main.command()
@click.argument("design", type=click.Path(dir_okay=False))
@click.option("--corners", default="tt,ff,ss", show_default=True,
              help="tt, ff (fast_hot), ss (slow_cold), the specification's names or the range's extremes "
                   "slow_hot and fast_cold, comma-separated")
@click.option("--fin", "span", default="23e9:25e9:50e6", show_default=True, help="START:STOP:STEP, Hz")
@click.option("--vinj", default="0.2", show_default=True, help="differential injection, V pp open-circuit")
@_runs("build/lockscan/runs")
@click.option("-o", "--out", default="build/lockscan", show_default=True, type=click.Path(file_okay=False),
              help="lockscan.csv and lockscan.png go here")
def lockscan(design, corners, span, vinj, kit, seed, jobs, work, out):
    """Run the lock of DESIGN over an input range at each corner, against the predicted edges."""
    from darlock import scan
    from darlock import spice as ngspice
    from darlock.size import SizeError
    from darlock.size.benches import corners as spec_corners
    from darlock.inductor.trace import InductorError

    command = recorded(click.get_current_context())
    try:
        require_kit(kit)
        fins = scan.frequencies(span)
        amplitude = _si(vinj, "--vinj")
        if not amplitude > 0:
            raise click.BadParameter(f"{vinj!r}: must be above zero", param_hint="--vinj")
        corner_list = spec_corners(scan.corner_names(corners))
        sized = scan.load(design)
        with _bar(0, "lockscan") as bar:
            def runner(job, work_items):
                bar.total += len(work_items)
                bar.refresh()
                return ngspice.parallel(job, work_items, jobs, bar.update)
            done = scan.scan(sized, corner_list, fins, amplitude, work, runner, seed)
            tt = next((entry for entry in done if entry.corner.name == "tt"), None)
            confirmed = scan.confirm(tt, sized, work, amplitude, runner, seed) if tt and tt.refined else []
        click.echo(scan.text(scan.rows(done)))
        for point in confirmed:
            click.echo(f"second decision at {point['fin_ghz']:.4f} GHz: spectrum {point['sideband_dbc']:.1f} dBc, "
                       f"phase span {point['phase_span_rad']:.2f} rad, "
                       f"{'agree' if point['spectral'] == point['phase'] else 'DISAGREE'}"
                       f" ({'locked' if point['spectral'] else 'not locked'} by the spectrum)")
        paths = scan.write(done, out, command, confirmed)
    except (scan.ScanError, SizeError, KitError, DesignError, InductorError, ngspice.SpiceError) as error:
        raise click.ClickException(str(error)) from None
    click.echo("wrote " + ", ".join(str(path) for path in paths))


if __name__ == "__main__":
    main()
