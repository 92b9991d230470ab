"""Tests of the model's parameter fit"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ibazero import model
from ibazero.rawfile import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * model.TEST_HZ

# Known networks over (n1, nz, out), normal and LP
KNOWN = {
    "gm1": 233e-6, "go1": 0.55e-6, "c1": 208e-15, "rz": 7.96e3, "cc": 4.55e-12, "c1z": 2.7e-15,
    "cnz": 38e-15, "gm6": 0.76e-3, "go2": 5.9e-6, "c1o": 6.2e-15, "cout": 1.13e-12,
}
KNOWN_LP = {
    "gm1": 90e-6, "go1": 0.23e-6, "c1": 194e-15, "rz": 18.5e3, "cc": 4.55e-12, "c1z": 2.0e-15,
    "cnz": 14e-15, "gm6": 0.34e-3, "go2": 2.5e-6, "c1o": 6.4e-15, "cout": 1.22e-12,
}
LOAD = 1 / 100e3 + 1j * OMEGA * 10e-12


def stage_matrix(values, omega):
    g = 1 / values["rz"]
    c = values
    return np.array([
        [c["go1"] + g + 1j * omega * (c["c1"] + c["c1z"] + c["c1o"]), -g - 1j * omega * c["c1z"],
         -1j * omega * c["c1o"]],
        [-g - 1j * omega * c["c1z"], g + 1j * omega * (c["c1z"] + c["cc"] + c["cnz"]), -1j * omega * c["cc"]],
        [c["gm6"] - 1j * omega * c["c1o"], -1j * omega * c["cc"], c["go2"] + 1j * omega * (c["cc"] + c["c1o"] + c["cout"])],
    ])


def responses_of(values, frequencies, pair_fb):
    """Node voltages of the five test runs on the known network, with the load outside the stage."""
    runs = {name: {probe: [] for probe in model.PROBES} for name in ("n1", "nz", "out", "in", "fb")}
    for frequency, fb in zip(frequencies, pair_fb):
        omega = 2 * math.pi * frequency
        total = stage_matrix(values, omega)
        total[2, 2] += LOAD
        drives = {
            "n1": (np.array([1, 0, 0]), 0, 0),
            "nz": (np.array([0, 1, 0]), 0, 0),
            "out": (np.array([0, 0, 1]), 0, 0),
            "in": (np.array([-values["gm1"], 0, 0]), 1, 0),
            "fb": (np.array([fb, 0, 0]), 0, 1),
        }
        for name, (current, vin, vfb) in drives.items():
            voltages = np.linalg.solve(total, current.astype(complex))
            sample = {"n1": voltages[0], "nz": voltages[1], "out": voltages[2], "in": vin, "fb": vfb,
                      "load": LOAD * voltages[2]}
            for probe in model.PROBES:
                runs[name][probe].append(sample[probe])
    responses = {name: {probe: np.array(values_, dtype=complex) for probe, values_ in run.items()}
                 for name, run in runs.items()}
    responses["frequency"] = np.asarray(frequencies, dtype=float)
    return responses


@pytest.mark.parametrize("known", [KNOWN, KNOWN_LP], ids=["normal", "lp"])
def test_small_signal_recovers_a_known_network(known):
    print(f"fitting a known network with gm1 {known['gm1'] * 1e6:g} uS")
    responses = responses_of(known, [model.TEST_HZ], [known["gm1"]])
    stage, pair = model.admittances(responses, 0)
    found = model.small_signal(stage, pair["in"], OMEGA)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_small_signal_keeps_the_sign_of_gm():
    flipped = dict(KNOWN, gm6=-KNOWN["gm6"])
    responses = responses_of(flipped, [model.TEST_HZ], [KNOWN["gm1"]])
    stage, pair = model.admittances(responses, 0)
    assert model.small_signal(stage, pair["in"], OMEGA)["gm6"] == pytest.approx(-KNOWN["gm6"], rel=1e-6)


def test_negative_capacitance_fails():
    wrong = dict(KNOWN, cnz=-50e-15)
    responses = responses_of(wrong, [model.TEST_HZ], [KNOWN["gm1"]])
    stage, pair = model.admittances(responses, 0)
    with pytest.raises(MeasurementError, match="cnz"):
        model.small_signal(stage, pair["in"], OMEGA)


@pytest.mark.parametrize("corner_hz", [80e6, 150e6])
def test_pair_phase_reads_a_known_all_pass(corner_hz):
    print(f"all-pass at {corner_hz / 1e6:g} MHz")
    frequencies = model.TEST_HZ * 10 ** (np.arange(31) / 10)
    all_pass = (1 - 1j * frequencies / corner_hz) / (1 + 1j * frequencies / corner_hz)
    responses = responses_of(KNOWN, frequencies, KNOWN["gm1"] * all_pass)
    assert model.pair_phase(responses) == pytest.approx(corner_hz, rel=1e-6)


def test_pair_phase_fails_on_a_lead():
    frequencies = model.TEST_HZ * 10 ** (np.arange(31) / 10)
    lead = 1 + 1j * frequencies / 100e6
    responses = responses_of(KNOWN, frequencies, KNOWN["gm1"] * lead)
    with pytest.raises(MeasurementError, match="turns"):
        model.pair_phase(responses)


def test_large_signal_values_read_the_mirror_floor():
    point = {"vn10": 1.0, "idd": 300e-6}
    vsat = 0.4
    share = 1 - (1 - model.FLOOR_V / vsat) ** 2
    limits = {"islew_up": 24e-6, "islew_dn": 26e-6, "ifloor": 26e-6 * share, "i8sat": 8e-6,
              "isource": 175e-6, "isink": 2e-3}
    values = model.large_signal_values(point, limits)
    assert values["vsat4"] == pytest.approx(vsat, rel=1e-9)
    assert values["itail"] == pytest.approx(25e-6)
    assert values["idd0"] == pytest.approx(125e-6)


def test_large_signal_values_fail_on_a_full_floor_current():
    limits = {"islew_up": 25e-6, "islew_dn": 25e-6, "ifloor": 30e-6, "i8sat": 8e-6,
              "isource": 175e-6, "isink": 2e-3}
    with pytest.raises(MeasurementError, match="mirror"):
        model.large_signal_values({"vn10": 1.0, "idd": 300e-6}, limits)


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(MeasurementError, match="no such file"):
        model.Simulator(tmp_path, tmp_path / "header.spice", netlist, 10e-12)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "no folder" in capsys.readouterr().err


# LP parameter set and mode

def va_text():
    return (ROOT / "model" / "ibazero.va").read_text()


def va_parameters():
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", va_text(), re.MULTILINE))


def fitted(scale):
    return {name: (index + 1) * scale for index, name in enumerate(model.CARD)}


def test_card_holds_both_parameter_sets():
    print("writing a card from two known sets")
    card = model.model_card(fitted(1.0), fitted(0.31))
    fields = dict(re.findall(r"(\w+)=(\S+?)[ )]", card))
    assert card.startswith(".model buffer ibazero_va (")
    assert len(fields) == 2 * len(model.CARD)
    for index, name in enumerate(model.CARD):
        assert float(fields[name]) == pytest.approx(index + 1)
        assert float(fields[name + model.LP_SUFFIX]) == pytest.approx(0.31 * (index + 1))


def test_card_names_are_parameters_of_the_model():
    declared = va_parameters()
    for name in model.CARD:
        assert name in declared, name
        assert name + model.LP_SUFFIX in declared, name + model.LP_SUFFIX


def test_instances_match_the_ports():
    ports = re.search(r"^module\s+ibazero_va\s*\(([^)]*)\)", va_text(), re.MULTILINE).group(1)
    ports = [port.strip() for port in ports.split(",")]
    assert ports == ["vdd", "vss", "inp", "inn", "out", "pd", "lp"]
    macro = re.search(r"^\.subckt\s+ibazero\s+(.*)$", (ROOT / "design" / "ibazero.spice").read_text(),
                      re.MULTILINE | re.IGNORECASE).group(1).split()
    assert [port.lower() for port in macro] == ["vdd", "vss", "vin", "vfb", "vout", "pd", "lp"]
    for instance, count in ((model.MODEL_INSTANCE, len(ports)), (model.TRANSISTOR_INSTANCE, len(macro))):
        nodes = instance.format(feedback="vout").split()[1:-1]
        assert len(nodes) == count, instance
        assert nodes[5:] == ["0", "lp"], instance


@pytest.mark.parametrize("text, level", [("0", 0), ("1", 1), ("0.0", 0), ("1.0", 1)])
def test_mode_reads_the_lp_level(text, level):
    assert model.mode(text) == level


@pytest.mark.parametrize("text", ["0.5", "2", "high", ""])
def test_mode_fails_on_another_level(text):
    with pytest.raises(MeasurementError, match="not 0 or 1"):
        model.mode(text)


def test_lp_from_the_environment_is_checked(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_LP", "0.5")
    arguments = ["--folder", str(tmp_path), "--header", "header.spice", "--netlist", "cells.spice"]
    assert model.main(arguments) == 1
    assert "LP is '0.5'" in capsys.readouterr().err


@pytest.mark.parametrize("lp, stop", [(0, model.STEP_STOP), (1, model.STEP_STOP_LP)])
def test_step_deck_carries_the_lp_level(lp, stop):
    deck = model.step_deck("* device", model.TRANSISTOR_INSTANCE.format(feedback="vout"), 10e-12, lp=lp, stop=stop)
    assert f".param lp={lp}\n" in deck
    assert "Elp lp 0 vdd 0 {lp}" in deck
    assert f"tran 1n {stop:g} 0 1n" in deck
    assert "xdut vdd 0 vin vout vout 0 lp ibazero" in deck


def test_lp_window_holds_a_settling_at_its_limit():
    assert model.STEP_STOP_LP - model.STEP_AT > 4e-6
    assert model.STEP_STOP_LP > model.STEP_STOP


def test_loop_deck_carries_the_lp_level():
    deck = model.loop_deck("* device", model.MODEL_INSTANCE.format(feedback="vfb"), 30e-12, 1)
    assert ".param lp=1\n" in deck
    assert "Nbuf vdd 0 vin vfb vout 0 lp buffer" in deck

