"""Tests of the model's parameter fit"""

import math

import numpy as np
import pytest

from ibazero import model
from ibazero.rawfile import MeasurementError

OMEGA = 2 * math.pi * model.TEST_HZ

# Known network over (n1, nz, out)
KNOWN = {
    "gm1": 233e-6, "go1": 0.55e-6, "c1": 208e-15, "rz": 7.96e3, "cc": 4.55e-12, "c1z": 2.7e-15,
    "cnz": 38e-15, "gm6": 0.76e-3, "go2": 5.9e-6, "c1o": 6.2e-15, "cout": 1.13e-12,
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


def test_small_signal_recovers_a_known_network():
    print("fitting a known network")
    responses = responses_of(KNOWN, [model.TEST_HZ], [KNOWN["gm1"]])
    stage, pair = model.admittances(responses, 0)
    found = model.small_signal(stage, pair["in"], OMEGA)
    for name, value in KNOWN.items():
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


def simulator(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return model.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 10e-12)


def test_run_reads_printed_figures(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n"
    assert simulator(tmp_path).run("divider", deck, ["half"])["half"] == pytest.approx(1.0)


def test_run_fails_on_a_missing_figure(tmp_path):
    deck = "* divider\nV1 a 0 2\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="was not printed"):
        simulator(tmp_path).run("divider", deck, ["half"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nV1 a 0 2\nQ1 a b c nomodel\n.control\nop\necho \"half = 1\"\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="ngspice"):
        simulator(tmp_path).run("broken", deck, ["half"])
