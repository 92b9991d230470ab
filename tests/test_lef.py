"""Tests of the LEF writer's gate areas and obstruction tiles"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.py"


@pytest.fixture(scope="module")
def lef():
    specification = importlib.util.spec_from_file_location("lef", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# Two levels, one gate counted twice through two instances, and one drain on the net
DECK = """* test deck
.subckt pair A B VSS
X1 VSS A VSS VSS sg13_hv_nmos w=10u l=2u
X2 A B VSS VSS sg13_hv_nmos w=3u l=0.5u ; drain on A, gate on B
.ends pair
.subckt top IN OUT VSS
XU1 IN OUT VSS pair
XU2 IN IN VSS pair
X3 OUT IN VSS VSS sg13_hv_pmos w=4u l=1u $ gate on IN
.ends top
"""


def test_gate_area_through_the_hierarchy(lef, tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(DECK)
    subcircuits = lef.read_subcircuits(path)
    area = lef.gate_area(subcircuits, "top", "IN")
    print(f"gate area on IN: {area} um2")
    assert area == pytest.approx(20 + 20 + 1.5 + 4)
    assert lef.gate_area(subcircuits, "top", "OUT") == pytest.approx(1.5)


def test_gate_area_reads_includes(lef, tmp_path):
    (tmp_path / "cells.spice").write_text(DECK)
    (tmp_path / "macro.spice").write_text(".include cells.spice\n.subckt macro IN VSS\nXT IN IN VSS top\n.ends\n")
    subcircuits = lef.read_subcircuits(tmp_path / "macro.spice")
    assert lef.gate_area(subcircuits, "macro", "IN") == pytest.approx(45.5 + 1.5)


def test_unreadable_size_fails(lef):
    with pytest.raises(SystemExit):
        lef.number("10q")


@pytest.mark.parametrize("holes", [
    [],
    [(0, 2, 1, 3)],
    [(0, 2, 1, 3), (9, 5, 10, 5.5), (0, 2.5, 1, 4)],
])
def test_obstruction_tiles_everything_but_the_pins(lef, holes):
    width, height = 10.0, 8.0
    tiles = lef.rectangles_outside(width, height, holes)
    print(f"{len(tiles)} tiles around {len(holes)} pins")

    # tiles stay inside, never overlap a pin or each other, and cover the rest
    for x0, y0, x1, y1 in tiles:
        assert 0 <= x0 < x1 <= width and 0 <= y0 < y1 <= height
        for hx0, hy0, hx1, hy1 in holes:
            assert x1 <= hx0 or x0 >= hx1 or y1 <= hy0 or y0 >= hy1
    for index, first in enumerate(tiles):
        for second in tiles[index + 1:]:
            assert (first[2] <= second[0] or second[2] <= first[0]
                    or first[3] <= second[1] or second[3] <= first[1])
    covered = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in tiles)
    pins = 1.0 + 0.5 + 1.0 if len(holes) == 3 else sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in holes)
    assert covered == pytest.approx(width * height - pins)
