import subprocess
from pathlib import Path

import jinja2
import yaml

TEMPLATES = Path(__file__).parent / "templates"


def templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def tail(text, count=5):
    lines = [line for line in text.splitlines() if line.strip()]
    return (":\n  " + "\n  ".join(lines[-count:])) if lines else ""


def run(command, folder, env, timeout_s, error, what):
    """Run a tool in batch in folder; a time-out, a failed start or a non-zero exit raise error."""
    name = command[0].rsplit("/", 1)[-1]
    try:
        result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise error(f"{name} did not finish {what} within {timeout_s} s") from None
    except OSError as failure:
        raise error(f"{name} could not be started: {failure}") from None
    if result.returncode != 0:
        raise error(f"{name} exited with code {result.returncode} on {what}"
                    f"{tail(result.stderr + result.stdout)}")
    return result


def read_yaml(path, error, what, missing):
    """The mapping in a YAML file; a missing file, bad YAML or other content raises error."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except yaml.YAMLError as failure:
        raise error(f"{path}: not YAML ({failure})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: the {what} is not a mapping")
    return data
