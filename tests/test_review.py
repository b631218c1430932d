import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "review"

# signoff names the item of a row judged on a schematic ROW/schematic (vref_spread/schematic),
# so an item's key may hold a slash
KEY = re.compile(r"^[A-Za-z0-9_*-]+(:[A-Za-z0-9_*/-]+)+$")
POINTER = re.compile(r"``([A-Za-z0-9_*-]+(?::[A-Za-z0-9_*/-]+)+)``")
TEST_FILE = re.compile(r"\btests/[\w/]+\.py\b")


class ReviewError(ValueError):
    pass


# READERS
def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReviewError(f"{path}: no such file") from None


def pending_keys(path):
    keys = set()
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if not KEY.match(words[0]) or len(words) < 2 or not words[1].strip():
            raise ReviewError(f"{path}:{number}: not a key and its reason: {line.strip()!r}")
        keys.add(words[0])
    return keys


def unresolved(table, pending, root=ROOT):
    """Covers in the review table that name no pending row or no test file."""
    text = read(table)
    if ".. list-table::" not in text:
        raise ReviewError(f"{table}: no list-table")
    rows = pending_keys(pending)
    missing = sorted(key for key in set(POINTER.findall(text)) if key not in rows)
    missing += sorted(name for name in set(TEST_FILE.findall(text)) if not (Path(root) / name).is_file())
    return missing


# THE PROJECT'S TABLE
def test_every_cover_exists():
    assert unresolved(ROOT / "doc" / "design_review.rst", ROOT / "signoff" / "pending") == []


def test_table_names_covers():
    text = read(ROOT / "doc" / "design_review.rst")
    assert len(POINTER.findall(text)) >= 10


# CASES
def test_missing_key_found():
    assert unresolved(CASES / "table.rst", CASES / "pending") == ["ilfd2:bench:lock", "ilfd2:spec:tc/schematic",
                                                                 "tests/test_nothing.py"]


def test_all_keys_present():
    assert unresolved(CASES / "table.rst", CASES / "pending_full") == ["tests/test_nothing.py"]


def test_garbled_pending():
    with pytest.raises(ReviewError, match=r"pending_garbled:4: not a key"):
        unresolved(CASES / "table.rst", CASES / "pending_garbled")


def test_row_without_reason():
    with pytest.raises(ReviewError, match=r"pending_bare:2: not a key"):
        pending_keys(CASES / "pending_bare")


def test_missing_files(tmp_path):
    with pytest.raises(ReviewError, match="no such file"):
        unresolved(tmp_path / "absent.rst", CASES / "pending")
    with pytest.raises(ReviewError, match="no such file"):
        unresolved(CASES / "table.rst", tmp_path / "absent")


def test_not_a_table():
    with pytest.raises(ReviewError, match="no list-table"):
        unresolved(CASES / "pending", CASES / "pending")
