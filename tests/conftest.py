"""Shared helpers of the extractor tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_extractor(module, *arguments):
    """Run python -m ibazero.MODULE and return its exit code, figures and stderr."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", f"ibazero.{module}", *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT, env=environment,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def case():
    def path(name):
        found = CASES / name
        assert found.exists(), f"{found} is missing, run tests/cases/make_cases.py"
        return found
    return path
