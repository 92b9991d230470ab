"""Tests of the net names that benches and scripts probe"""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A name through two instances, such as xdut.xcore.n1 or xdut.xcore_n1, exists on the
# schematic or on the flat extraction but never on both.
HIERARCHICAL = re.compile(r"\bx\w*\.x\w*", re.IGNORECASE)

# Schematic-only records, each with its reason
SCHEMATIC_ONLY = {
    "bench/noiseshare.spice": "the share of the bias resistor XRS needs its device name",
}


def probing_files():
    files = sorted(ROOT.glob("bench/*.spice")) + sorted(ROOT.glob("bench/*.inc")) + sorted(ROOT.glob("ibazero/*.py"))
    assert files, "no decks or scripts found"
    return files


def configuration_decks():
    decks = set()
    for path in ROOT.glob("signoff/*.toml"):
        if path.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            if "deck" in bench:
                decks.add(bench["deck"])
    assert decks, "no decks listed in signoff/"
    return decks


def test_no_hierarchical_names():
    found = []
    for path in probing_files():
        name = path.relative_to(ROOT).as_posix()
        if name in SCHEMATIC_ONLY:
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            for match in HIERARCHICAL.finditer(line):
                found.append(f"{name}:{number}: {match.group()}")
    assert not found, "hierarchical names:\n" + "\n".join(found)


def test_pattern_finds_both_forms():
    assert HIERARCHICAL.search("let n1 = v(xdut.xcore.n1)")
    assert HIERARCHICAL.search("let n1 = v(xdut.xcore_n1)")
    assert HIERARCHICAL.search("onoise_n.xdut.xbias.xrs.nr1")
    assert not HIERARCHICAL.search("let n1 = v(xdut.n1) + v(xdut.tail)")
    assert not HIERARCHICAL.search("Xrl vout 0 0 rppd w=1u l=389u")


def test_schematic_only_decks_stay_out_of_sign_off():
    listed = configuration_decks()
    for name in SCHEMATIC_ONLY:
        assert (ROOT / name).is_file(), f"{name} is missing"
        assert name not in listed, f"{name} is a deck of a sign-off configuration"
