"""Tests of the latch-up and wide-metal rule check"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

FIGURE = re.compile(r"(\w+) = (-?[\d.]+)(?: bound ([\d.]+))? at \((-?[\d.]+), (-?[\d.]+)\)")
VIOLATION = re.compile(r"violation (\S+) (\S+) at \((-?[\d.]+), (-?[\d.]+)\) (distance|space) ([\d.]+) um bound ([\d.]+) um")

# Kit bounds in um, typed in from the kit's rule table
BOUNDS = {"m1_e": 0.22, "m1_f": 0.6, "m2_e": 0.24, "m3_e": 0.24, "m3_f": 0.6, "tm2_br": 5.0}

# N+ area of every metal case, 3 um from its tie
BASE = {"lu_b_worst_um": (3.0, None, 0.0)}

# Exit code, figures as (value, x, y) in um with None where the place is not unique, and violations
EXPECTED = {
    "lu_pass": (0, {"lu_b_worst_um": (19.0, 20.0, None)}, []),
    "lu_fail": (1, {"lu_b_worst_um": (21.0, 22.0, None)}, ["LU.b"]),
    "lu_centre": (1, {"lu_b_worst_um": (22.627, 15.0, 15.0)}, ["LU.b"]),
    "lu_diagonal": (0, {"lu_b_worst_um": (20.0, 13.0, 17.0)}, []),
    "lu_butted": (0, {"lu_b_worst_um": (19.5, 20.5, None)}, []),
    "lu_ntap": (0, {"lu_b_worst_um": (19.0, 20.0, None)}, []),
    "lu_well_pplus": (1, {"lu_b_worst_um": (25.0, 1.0, None)}, ["LU.b"]),
    "lu_order_a": (0, {"lu_b_worst_um": (19.0, 20.0, None)}, []),
    "lu_order_b": (0, {"lu_b_worst_um": (19.0, 20.0, None)}, []),
    "lu_two_fail": (1, {"lu_b_worst_um": (23.0, None, 24.0)}, ["LU.b", "LU.b"]),
    "m2_pass": (0, BASE | {"m2_e_space_min_um": (0.30, 11.15, 2.0)}, []),
    "m2_fail": (1, BASE | {"m2_e_space_min_um": (0.20, 11.10, 2.0)}, ["M2.e"]),
    "m2_short": (0, BASE, []),
    "m2_at_width": (0, BASE, []),
    "m2_above_width": (1, BASE | {"m2_e_space_min_um": (0.22, 10.51, 2.0)}, ["M2.e"]),
    "m2_sides_a": (0, BASE | {"m2_e_space_min_um": (0.26, 11.13, 2.0)}, []),
    "m2_sides_b": (0, BASE | {"m2_e_space_min_um": (0.26, 9.87, 2.0)}, []),
    "m2_above": (1, BASE | {"m2_e_space_min_um": (0.20, 12.0, 1.1)}, ["M2.e"]),
    "m2_clockwise": (1, BASE | {"m2_e_space_min_um": (0.20, 11.10, 2.5)}, ["M2.e"]),
    "m2_hole": (1, BASE | {"m2_e_space_min_um": (0.20, 12.10, 5.0)}, ["M2.e"]),
    "m1_pass": (0, BASE | {"m1_e_space_min_um": (0.23, 10.465, 2.0)}, []),
    "m1_fail": (1, BASE | {"m1_e_space_min_um": (0.20, 10.45, 2.0)}, ["M1.e"]),
    "m3_wide_pass": (0, BASE | {"m3_e_space_min_um": (0.7, 22.35, 9.5), "m3_f_space_min_um": (0.7, 22.35, 9.5)}, []),
    "m3_wide_fail": (1, BASE | {"m3_e_space_min_um": (0.5, 22.25, 9.5), "m3_f_space_min_um": (0.5, 22.25, 9.5)}, ["M3.f"]),
    "m3_wide_short": (0, BASE | {"m3_e_space_min_um": (0.5, 22.25, 6.0)}, []),
    "tm2_pass": (0, BASE | {"tm2_br_space_min_um": (5.5, 18.75, 29.5)}, []),
    "tm2_fail": (1, BASE | {"tm2_br_space_min_um": (4.0, 18.0, 29.5)}, ["TM2.bR"]),
}


def check(path, *options):
    """Run the rule check and return its exit code, figures, violations and stderr."""
    # Hold OpenBLAS to one thread, since at start-up it spins up every core for each short run
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    figures, violations = {}, []
    for line in result.stdout.splitlines():
        if match := FIGURE.fullmatch(line):
            bound = float(match[3]) if match[3] else None
            figures[match[1]] = (float(match[2]), float(match[4]), float(match[5]), bound)
        elif match := VIOLATION.fullmatch(line):
            violations.append((match[1], float(match[6]), float(match[7])))
        else:
            pytest.fail(f"unparsed line {line!r} from {path.name}")
    print(f"{path.name} {' '.join(options)} exit {result.returncode}, {len(violations)} violations")
    return result.returncode, figures, violations, result.stderr


def assert_figures(figures, expected):
    assert set(figures) == set(expected)
    for name, (value, x, y) in expected.items():
        found, found_x, found_y, bound = figures[name]
        assert found == pytest.approx(value, abs=1.5e-3), name
        if x is not None:
            assert found_x == pytest.approx(x, abs=1e-3), name
        if y is not None:
            assert found_y == pytest.approx(y, abs=1e-3), name
        if name != "lu_b_worst_um":
            assert bound == BOUNDS[name.removesuffix("_space_min_um")], name


@pytest.mark.parametrize("name", EXPECTED)
def test_known_layout(layouts, name):
    code, figures, violations, error = check(layouts / f"{name}.gds")
    expected_code, expected_figures, expected_rules = EXPECTED[name]
    assert code == expected_code, error
    assert_figures(figures, expected_figures)
    assert sorted(rule for rule, _, _ in violations) == expected_rules
    for rule, figure, bound in violations:
        assert figure > bound if rule == "LU.b" else figure < bound


def test_rules_without_neighbour_are_reported(layouts):
    _, _, _, error = check(layouts / "m2_short.gds")
    assert "M2.e has no neighbour over a run above 1 um" in error
    _, _, _, error = check(layouts / "m2_at_width.gds")
    assert "M2.e has no Metal2 line wider than 0.39 um" in error


@pytest.mark.parametrize("cell, code, figures", [
    ("spare", 0, BASE | {"m2_e_space_min_um": (0.30, 11.15, 2.0)}),
    ("core", 1, {"lu_b_worst_um": (23.0, None, 24.0)}),
])
def test_chosen_cell(layouts, cell, code, figures):
    found_code, found_figures, _, error = check(layouts / "two_tops.gds", "--cell", cell)
    assert found_code == code, error
    assert_figures(found_figures, figures)


@pytest.mark.parametrize("name, options, message", [
    ("absent", [], "no file"),
    ("garbled_text", [], "not a readable GDS"),
    ("garbled_truncated", [], "not a readable GDS"),
    ("empty", [], "holds no cell"),
    ("slanted", [], "non-Manhattan edge on Metal2 at (11.000, 0.000)"),
    ("lu_no_tie", [], "no substrate tie"),
    ("lu_no_nplus", [], "no N+ area"),
    ("two_tops", [], "needs --cell"),
    ("two_tops", ["--cell", "nosuchcell"], "has no cell nosuchcell"),
])
def test_unreadable_layout(layouts, name, options, message):
    code, figures, violations, error = check(layouts / f"{name}.gds", *options)
    assert code == 2 and figures == {} and violations == []
    assert message in error


def test_search_against_dense_grid():
    specification = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(rules)

    # Scatter ties around an L-shaped area, all in nm
    generator = np.random.default_rng(7)
    corners = generator.integers(-30000, 30000, size=(6, 2))
    ties = np.column_stack((corners, corners + generator.integers(500, 3000, size=(6, 2))))
    area = np.array([[0, 0, 20000, 4000], [0, 4000, 4000, 15000]])
    worst, where = rules.farthest_point(area, ties)

    # Sample the area every 20 nm, which bounds the error of the samples by 14 nm
    step = 20
    dense = np.concatenate([np.stack(np.meshgrid(np.arange(x0, x1 + 1, step), np.arange(y0, y1 + 1, step)), -1).reshape(-1, 2)
                            for x0, y0, x1, y1 in area]).astype(float)
    sampled = rules.nearest_tie(dense, ties).max()
    print(f"search {worst:.1f} nm, dense grid {sampled:.1f} nm")
    assert sampled - rules.TOLERANCE <= worst <= sampled + step / np.sqrt(2)
    assert rules.nearest_tie(where[None, :], ties)[0] == pytest.approx(worst)
    assert any(x0 <= where[0] <= x1 and y0 <= where[1] <= y1 for x0, y0, x1, y1 in area)
