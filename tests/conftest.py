"""Test path setup."""

import sys
import tomllib
from pathlib import Path

import pytest

# Import the package from this checkout rather than from any installed copy
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def expected():
    with open(CASES / "expected.toml", "rb") as file:
        return tomllib.load(file)


@pytest.fixture(scope="session")
def case():
    from crisp_chop import read_waveform

    return lambda name: read_waveform(CASES / f"{name}.txt")
