"""Shared helpers of the tests."""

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


def load_generator(name):
    """Import a case generator of tests/cases."""
    sys.path.insert(0, str(CASES))
    try:
        return __import__(name)
    finally:
        sys.path.remove(str(CASES))


@pytest.fixture(scope="session")
def case_folder(tmp_path_factory):
    """Raw files of tests/cases/make_cases.py, simulated once a session."""
    return load_generator("make_cases").build(tmp_path_factory.mktemp("cases"))


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    """Layouts of tests/cases/make_layouts.py, written once a session."""
    return load_generator("make_layouts").build(tmp_path_factory.mktemp("layouts"))


@pytest.fixture
def case(case_folder):
    def path(name):
        found = case_folder / name
        assert found.exists(), f"{found} was not written by tests/cases/make_cases.py"
        return found
    return path
