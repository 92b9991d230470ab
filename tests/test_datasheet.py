"""Tests of the datasheet's figure tables"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE_COLUMNS = {"min", "typ", "max", "lp min", "lp typ", "lp max", "limit"}
NAMES = {"VDD", "VSS", "VIN", "VFB", "VOUT", "DVDD"}
CAPITALS = re.compile(r"\b[A-Z][A-Z0-9]{2,}\b")


def tables(text):
    """Yield (header, rows) for each markdown table, rows as lists of cells."""
    header = None
    rows = []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if header is None:
                header = [cell.lower() for cell in cells]
            elif not all(set(cell) <= set("-: ") for cell in cells):
                rows.append(cells)
        elif header is not None:
            yield header, rows
            header = None
            rows = []


def is_figure(cell):
    """A figure cell holds a number, and no word in capitals other than a pin name."""
    words = set(CAPITALS.findall(cell)) - NAMES
    return bool(re.search(r"\d", cell)) and not words


def placeholders(text):
    """Return every figure cell that holds neither a number nor nothing."""
    found = []
    for header, rows in tables(text):
        columns = [index for index, name in enumerate(header) if name in FIGURE_COLUMNS]
        for row in rows:
            if len(row) != len(header):
                found.append(f"row of {len(row)} cells under a header of {len(header)}: {row}")
                continue
            for index in columns:
                cell = row[index]
                if cell and not is_figure(cell):
                    found.append(f"{row[0]}: {header[index]} is {cell!r}")
    return found


def test_datasheet_figures_are_filled():
    found = placeholders((ROOT / "doc" / "datasheet.md").read_text())
    print(f"placeholders in the datasheet: {len(found)}")
    assert not found, "\n".join(found)


def test_a_placeholder_is_found():
    text = "| parameter | min | typ | max |\n|---|---|---|---|\n| offset |  | OFFN | 1.2 |\n"
    assert placeholders(text) == ["offset: typ is 'OFFN'"]


def test_numbers_and_empty_cells_pass():
    text = (
        "| parameter | typ | LP typ | limit |\n|---|---|---|---|\n| gain | 86.1 |  | 66 |\n"
        "| noise | 1e-3 | -0.5 to 0.2 | 100 at tt, 1000 at every corner |\n| swing | 3.3 | | VDD - 0.3 |\n"
    )
    assert placeholders(text) == []


@pytest.mark.parametrize("cell", ["TBD", "x.y", "OFF1", "?", "0.8 to MAX"])
def test_other_fillers_are_found(cell):
    text = f"| parameter | max |\n|---|---|\n| current | {cell} |\n"
    assert len(placeholders(text)) == 1


def test_a_short_row_is_found():
    text = "| parameter | min | max |\n|---|---|---|\n| current | 1 |\n"
    assert placeholders(text)
