import shlex
from pathlib import Path

import click
import pytest
from click.testing import CliRunner

from darlock import cli
from darlock.size import benches

ROOT = Path(__file__).resolve().parent.parent
GARBLED_LIMITS = ROOT / "tests" / "cases" / "size" / "garbled.toml"


def parse(args):
    """The context of a darlock command line, parsed and not run."""
    context = cli.main.make_context("darlock", list(args))
    while isinstance(context.command, click.Group):
        rest = [*getattr(context, "_protected_args", []), *context.args]
        name, command, rest = context.command.resolve_command(context, rest)
        context = command.make_context(name, rest, parent=context)
    return context


# RECORDED COMMAND LINE

@pytest.mark.parametrize("args", [
    ["pelgrom", "--pairs", "50"],
    ["array", "--k", "8,16", "--single", "2", "--runs", "20", "-o", "build/a.yaml", "--jobs", "2"],
    ["size", "ilfd", "--itail", "1.5m", "--corners", "tt,slow_cold,fast_hot", "--k", "0.6", "--seed", "3"],
    ["size", "bgr", "--temp", "-40,125", "--runs", "12", "--work", "/tmp/elsewhere"],
    ["lockscan", "designs/ilfd2.yaml", "--corners", "tt", "--fin", "23e9:25e9:0.1e9", "--vinj", "0.3"],
])
def test_recorded_command_parses_to_the_same_arguments(args):
    first = parse(args)
    line = cli.recorded(first)
    words = shlex.split(line)
    assert words[:1] == ["darlock"]
    again = parse(words[1:])
    assert again.command is first.command
    kept = {name: value for name, value in first.params.items() if name not in cli.UNRECORDED}
    assert {name: value for name, value in again.params.items() if name not in cli.UNRECORDED} == kept
    assert cli.recorded(again) == line


def test_recorded_command_writes_defaults_out():
    line = cli.recorded(parse(["size", "ilfd"]))
    for option in ("--inductance 1.5n", "--corners tt,slow_cold,fast_hot,slow_hot,fast_cold", "--k 0.5,0.75",
                   "--seed 1", "--kit ihp-sg13g2"):
        assert option in line
    assert "--jobs" not in line and "--work" not in line


# A GARBLED SPECIFICATION

@pytest.mark.parametrize("args", [["size", "bgr"], ["mc", "designs/bgr.yaml"]])
def test_garbled_limits_refused_in_one_line(tmp_path, monkeypatch, args):
    monkeypatch.setattr(benches, "LIMITS", GARBLED_LIMITS)
    out, work = tmp_path / "out", tmp_path / "work"
    options = ["-o", str(out / "bgr.yaml"), "--work", str(work)] if args[0] == "size" else ["-o", str(out)]
    result = CliRunner().invoke(cli.main, [*args, *options])
    assert result.exit_code == 1, result.output
    assert result.exception is None or isinstance(result.exception, SystemExit)
    lines = result.output.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("Error: ") and "not TOML" in lines[0]
    assert not out.exists() and not work.exists()
