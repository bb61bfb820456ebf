import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
KNOWN_MISSES = Path(__file__).resolve().parent / "known_misses"


def known_misses():
    """Cases listed in tests/known_misses, one a line as NAME # REASON, with their reasons."""
    misses = {}
    if KNOWN_MISSES.exists():
        for line in KNOWN_MISSES.read_text().splitlines():
            name, _, reason = line.partition("#")
            if name.strip():
                misses[name.strip()] = reason.strip() or "listed in tests/known_misses"
    return misses


def pytest_collection_modifyitems(config, items):
    # A listed miss still runs and is reported, but its failure does not fail the suite.
    misses = known_misses()
    for item in items:
        name = item.originalname.removeprefix("test_")
        if name in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[name], strict=False))


@pytest.fixture
def folder(tmp_path):
    return tmp_path
