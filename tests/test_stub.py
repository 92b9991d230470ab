"""Tests of the Verilog stub of the macro"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "VOUT": "output"}


def spice_ports():
    text = (ROOT / "design" / "ibazero.spice").read_text()
    match = re.search(r"^\.subckt\s+ibazero\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, "no .subckt ibazero in design/ibazero.spice"
    return match.group(1).split()


def stub_ports():
    text = (ROOT / "design" / "ibazero.v").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(r"\bmodule\s+ibazero\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    assert match, "no module ibazero in design/ibazero.v"
    ports = []
    for item in match.group(1).split(","):
        words = item.split()
        assert len(words) == 2 and words[0] in ("input", "output", "inout"), f"unparsed port {item.strip()!r}"
        ports.append((words[1], words[0]))
    assert not match.group(2).strip(), "the stub has a body"
    return ports


def test_port_order_matches_the_netlist():
    names = [name for name, _ in stub_ports()]
    print(f"stub ports: {' '.join(names)}")
    assert names == spice_ports()


def test_port_directions():
    for name, direction in stub_ports():
        assert direction == DIRECTIONS.get(name, "input"), f"{name} is {direction}"
