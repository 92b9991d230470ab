"""Verilog-A model of ibazero against its transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ibazero.phase_margin import loop_gain, phase_margin
from ibazero.rawfile import MeasurementError, parse_number, read_plot, read_raw
from ibazero.settling import settling_time

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "ibazero.osdi"

# Admittance runs, at a frequency where the capacitances stand well clear of rounding
TEST_HZ = 100e3
NODES = ("n1", "nz", "out")
PROBES = {"n1": "v(xdut.n1)", "nz": "v(xdut.nz)", "out": "v(vout)", "in": "v(vin)", "fb": "v(vfb)",
          "load": "i(vload)"}
RUNS = {"itn1": "n1", "itnz": "nz", "itout": "out", "vsrc": "in", "vfbac": "fb"}

# Excess phase of the pair, read near the highest crossover of the loop
PHASE_HZ = 20e6

# Step of the settling comparison, as in the settle bench
STEP_LOW = 0.7
STEP_HIGH = 1.2
STEP_AT = 1e-6
STEP_STOP = 4e-6

# LP settles within 1.6 us on the extracted macro, against 4 us allowed, so its window is 6 us
STEP_STOP_LP = 7e-6

# Levels of LP in the decks, and the suffix of the LP parameter set
MODES = (0, 1)
LP_SUFFIX = "_lp"

# Largest distance of VOUT from VIN at rest, far beyond the offset
REST_ERROR = 0.05

# Large-signal drive of the first stage, and a point near the floor of n1
OVERDRIVE = 0.5
FLOOR_V = 0.1

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
FAILURES = ("error", "timestep too small", "aborted", "no convergence")

LOAD = """\
Vload vout load 0
Xrl load 0 0 rppd w=1u l=389u
"""


class Simulator:
    """Runs ngspice decks in one folder and reads what they print."""

    def __init__(self, folder, header, netlist=None, cload=10e-12):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve() if netlist else None
        self.cload = cload
        for path in (self.header, self.netlist):
            if path and not path.is_file():
                raise MeasurementError(f"{path}: no such file")

    def transistors(self):
        if not self.netlist:
            raise MeasurementError("no netlist of the cells was given")
        text = self.netlist.read_text()
        if not re.search(r"^\.subckt\s+ibazero\s", text, re.MULTILINE | re.IGNORECASE):
            raise MeasurementError(f"{self.netlist}: no subcircuit ibazero")
        return f".include {self.header}\n.include {self.netlist}\n"

    def model(self, card):
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI}: not built, run make model")
        return f".control\npre_osdi {OSDI}\n.endc\n.include {self.header}\n{card}\n"

    def run(self, name, text, wanted=()):
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        print(f"model: simulating {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        lowered = output.lower()
        for word in FAILURES:
            if word in lowered:
                raise MeasurementError(f"{name}: ngspice reports '{word}', see {name}.log")
        if result.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        figures = {}
        for key, value in FIGURE.findall(output):
            try:
                figures[key] = float(value)
            except ValueError:
                raise MeasurementError(f"{name}: {key} = {value} is not a number") from None
        for key in wanted:
            if key not in figures:
                raise MeasurementError(f"{name}: {key} was not printed, see {name}.log")
            if not math.isfinite(figures[key]):
                raise MeasurementError(f"{name}: {key} is {figures[key]}")
        return figures


# Block simulations

def tag(lp):
    return LP_SUFFIX if lp else ""


def operating_point(simulator, lp=0):
    """Quiescent point, and the runs that give the admittances of n1, nz and out."""
    name = f"operating_point{tag(lp)}"
    saved = " ".join(PROBES.values())
    lines = []
    for source, run in RUNS.items():
        lines += [f"alter @{source}[acmag] = 1", f"ac dec 10 {TEST_HZ:g} {10 * PHASE_HZ:g}",
                  f"write admittance_{run}{tag(lp)}.raw {saved}", f"alter @{source}[acmag] = 0"]
    controls = "\n".join(lines)
    text = f"""* ibazero model parameters, operating point
{simulator.transistors()}
.param lp={lp:g}
Vdd vdd 0 {{vdd}}
Elp lp 0 vdd 0 {{lp}}
Vsrc vsrc 0 dc {STEP_HIGH} ac 0
Rsrc vsrc vin 1k
xdut vdd 0 vin vfb vout 0 lp ibazero
{LOAD}
* loop closed at DC only
Lfb vfb vout 1e9
Cfb vfb fbac 1
Vfbac fbac 0 dc 0 ac 0

* test currents
Itn1 0 xdut.n1 dc 0 ac 0
Itnz 0 xdut.nz dc 0 ac 0
Itout 0 vout dc 0 ac 0

.control
set num_threads=1
op
write {name}.raw v(vin) v(vfb) v(xdut.n1) v(vout) v(xdut.tail) i(vload) i(vdd)
{controls}
.endc
.end
"""
    simulator.run(name, text)
    plot = read_raw(simulator.folder / f"{name}.raw")[0]

    def value(name):
        return float(np.real(plot.vector(name)[0]))

    point = {
        "vid0": value("v(vin)") - value("v(vfb)"),
        "vn10": value(PROBES["n1"]),
        "vout0": value("v(vout)"),
        "vtail0": value("v(xdut.tail)"),
        "iout0": value("i(vload)"),
        "idd": -value("i(vdd)"),
    }
    if abs(point["vout0"] - STEP_HIGH) > REST_ERROR:
        raise MeasurementError(f"{name}: VOUT rests at {point['vout0']:.4g} V, the operating point is wrong")
    responses = {}
    for run in RUNS.values():
        plot = read_plot(simulator.folder / f"admittance_{run}{tag(lp)}.raw", "ac")
        responses[run] = {probe: np.asarray(plot.vector(vector), dtype=complex) for probe, vector in PROBES.items()}
        responses["frequency"] = plot.scale
    return point, responses


def admittances(responses, index):
    """Stage admittance matrix over (n1, nz, out) and the pair's transadmittances from VIN and VFB."""
    def vector(run):
        return np.array([responses[run][node][index] for node in NODES])

    def load(run):
        return responses[run]["load"][index]

    # Solve Y V = J over the three test currents
    voltages = np.column_stack([vector(run) for run in NODES])
    currents = np.eye(3, dtype=complex)
    for column, run in enumerate(NODES):
        currents[2, column] -= load(run)
    stage = currents @ np.linalg.inv(voltages)

    # Read the input columns from the VIN and VFB runs
    pair = {}
    for run in ("in", "fb"):
        drive = responses[run][run][index]
        if abs(drive) < 0.5:
            raise MeasurementError(f"the {run} run carries {abs(drive):.3g} V of its 1 V test signal")
        injected = np.array([0, 0, -load(run)])
        pair[run] = (injected - stage @ vector(run)) / drive
    return stage, pair


def pair_phase(responses):
    """All-pass corner that gives the phase of the VFB transadmittance at PHASE_HZ."""
    frequency = responses["frequency"]
    index = int(np.argmin(np.abs(np.log(frequency / PHASE_HZ))))
    low = admittances(responses, 0)[1]["fb"][0]
    high = admittances(responses, index)[1]["fb"][0]
    lag = -np.angle(high * np.sign(low.real))
    if not 0 < lag < math.pi / 2:
        raise MeasurementError(f"the VFB path turns by {math.degrees(-lag):.1f} deg at {frequency[index]:.3g} Hz")
    return frequency[index] / math.tan(lag / 2)


def large_signal(simulator, point, lp=0):
    """Slew currents of the first stage and current limits of the second, held at the quiescent point."""
    vfb0 = STEP_HIGH - point["vid0"]
    text = f"""* ibazero model parameters, large signal
{simulator.transistors()}
.param lp={lp:g}
Vdd vdd 0 {{vdd}}
Elp lp 0 vdd 0 {{lp}}
Vin vin 0 {STEP_HIGH}
Vfb vfb 0 {vfb0:.9g}
Vout vout 0 {point["vout0"]:.9g}
xdut vdd 0 vin vfb vout 0 lp ibazero
Vn1 xdut.n1 0 {point["vn10"]:.9g}
Vnz xdut.nz 0 {point["vn10"]:.9g}

.control
set num_threads=1

* first stage, both ways
alter vfb dc = {vfb0 + OVERDRIVE:.9g}
op
let value = i(vn1)
echo "islew_up = $&value"
alter vfb dc = {vfb0 - OVERDRIVE:.9g}
op
let value = -i(vn1)
echo "islew_dn = $&value"

* mirror at the floor of n1, M8 pinched off
alter vn1 dc = {FLOOR_V:g}
op
let value = -i(vnz) - i(vn1)
echo "ifloor = $&value"
let value = -i(vnz)
echo "i8sat = $&value"
alter vn1 dc = {point["vn10"]:.9g}

* second stage, M6 off and fully on
alter vfb dc = {vfb0:.9g}
alter vn1 dc = 0
op
let value = i(vout)
echo "isource = $&value"
alter vn1 dc = {point["vtail0"]:.9g}
op
let value = -i(vout)
echo "isink = $&value"
.endc
.end
"""
    return simulator.run(f"large_signal{tag(lp)}", text, ["islew_up", "islew_dn", "ifloor", "i8sat", "isource", "isink"])


def capacitance(value, name):
    # Allow a rounding residue, but not a negative element
    if value < -1e-15:
        raise MeasurementError(f"{name} comes out at {value * 1e15:.2f} fF, the admittance fit is wrong")
    return max(value, 0.0)


def small_signal(stage, pair, omega):
    """Model elements from the stage admittance matrix and the pair's transadmittance."""
    rz = -1 / stage[0, 1].real
    c1z = capacitance(-stage[0, 1].imag / omega, "c1z")
    c1o = capacitance(-stage[0, 2].imag / omega, "c1o")
    cc = capacitance(-stage[1, 2].imag / omega, "cc")
    return {
        "gm1": pair[0].real,
        "go1": stage[0, 0].real - 1 / rz,
        "c1": capacitance(stage[0, 0].imag / omega - c1z - c1o, "c1"),
        "rz": rz,
        "cc": cc,
        "c1z": c1z,
        "cnz": capacitance(stage[1, 1].imag / omega - c1z - cc, "cnz"),
        "gm6": stage[2, 0].real,
        "go2": stage[2, 2].real,
        "c1o": c1o,
        "cout": capacitance(stage[2, 2].imag / omega - cc - c1o, "cout"),
    }


def large_signal_values(point, limits):
    """Tail current, mirror floor and quiescent supply current from the held-node runs."""
    values = dict(limits)
    values["itail"] = 0.5 * (limits["islew_up"] + limits["islew_dn"])
    share = limits["ifloor"] / limits["islew_dn"]
    if not 0 < share < 1:
        raise MeasurementError(f"the mirror sinks {share:.3g} of its full current with n1 at {FLOOR_V} V")
    values["vsat4"] = FLOOR_V / (1 - math.sqrt(1 - share))
    if not values["vsat4"] < point["vn10"]:
        raise MeasurementError(f"the mirror leaves saturation at {values['vsat4']:.3g} V, above n1 at {point['vn10']:.3g} V")
    values["idd0"] = point["idd"] - limits["isource"]
    return values


def parameters(simulator, lp=0):
    """Every parameter of the model at this corner and in one mode, from the block simulations."""
    print(f"model: fitting the {'LP' if lp else 'normal'} parameter set", flush=True)
    point, responses = operating_point(simulator, lp)
    stage, pair = admittances(responses, 0)
    values = {name: point[name] for name in ("vid0", "vn10", "vout0", "iout0")}
    values.update(small_signal(stage, pair["in"], 2 * math.pi * TEST_HZ))
    values["fpair"] = pair_phase(responses)
    values.update(large_signal_values(point, large_signal(simulator, point, lp)))
    for name in ("gm1", "go1", "rz", "i8sat", "gm6", "go2", "islew_up", "islew_dn", "isource", "isink", "idd0"):
        if not values[name] > 0:
            raise MeasurementError(f"{name}{tag(lp)} comes out at {values[name]:.4g}, not positive")
    return values


# Model and transistor runs

CARD = ("vid0", "vn10", "vout0", "iout0", "idd0", "gm1", "go1", "c1", "itail", "vsat4", "fpair",
        "rz", "i8sat", "cc", "c1z", "cnz", "gm6", "go2", "c1o", "cout", "isource", "isink")

# Instances in the comparison, PD tied low and LP on the deck's level
MODEL_INSTANCE = "Nbuf vdd 0 vin {feedback} vout 0 lp buffer"
TRANSISTOR_INSTANCE = "xdut vdd 0 vin {feedback} vout 0 lp ibazero"


def model_card(values, values_lp):
    fields = [f"{name}={values[name]:.9g}" for name in CARD]
    fields += [f"{name}{LP_SUFFIX}={values_lp[name]:.9g}" for name in CARD]
    return f".model buffer ibazero_va ({' '.join(fields)})"


def step_deck(device, instance, cload, start=STEP_LOW, final=STEP_HIGH, lp=0, stop=STEP_STOP):
    return f"""* ibazero step
{device}
.param cload={cload:g}
.param lp={lp:g}
Vdd vdd 0 {{vdd}}
Elp lp 0 vdd 0 {{lp}}
Vsrc vsrc 0 pwl(0 {start:g} {STEP_AT:g} {start:g} {STEP_AT + 5e-9:g} {final:g})
Rsrc vsrc vin 1k
{instance}
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {{cload}}

.control
set num_threads=1
tran 1n {stop:g} 0 1n
write step.raw v(vout)
.endc
.end
"""


def loop_deck(device, instance, cload, lp=0):
    return f"""* ibazero loop gain
{device}
.param cload={cload:g}
.param lp={lp:g}
Vdd vdd 0 {{vdd}}
Elp lp 0 vdd 0 {{lp}}
Vsrc vsrc 0 {STEP_HIGH}
Rsrc vsrc vin 1k
{instance}
Vinj vfb vout dc 0 ac 1
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {{cload}}

.control
set num_threads=1
ac dec 20 1 1g
write loop.raw v(vout) v(vfb)
.endc
.end
"""


def settle(simulator, name, text, stop=STEP_STOP):
    simulator.run(name, text.replace("step.raw", f"{name}.raw"))
    plot = read_plot(simulator.folder / f"{name}.raw", "tran")
    if plot.scale[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{name}: the run stops at {plot.scale[-1]:g} s")
    return settling_time(plot.scale, plot.vector("v(vout)"), STEP_AT, stop)


def loop(simulator, name, text):
    simulator.run(name, text.replace("loop.raw", f"{name}.raw"))
    plot = read_plot(simulator.folder / f"{name}.raw", "ac")
    _, ugf, margin = phase_margin(plot.scale, loop_gain(plot.vector("v(vout)"), plot.vector("v(vfb)")))
    return ugf, margin


def parameter_figures(values, suffix=""):
    """Fitted parameters of one set in the units of the report."""
    zero = 1 / (2 * math.pi * values["cc"] * (values["rz"] - 1 / values["gm6"]))
    figures = [
        ("gm1", values["gm1"] * 1e6, "us"),
        ("go1", values["go1"] * 1e9, "ns"),
        ("c1", values["c1"] * 1e15, "ff"),
        ("fpair", values["fpair"] / 1e6, "mhz"),
        ("gm6", values["gm6"] * 1e3, "ms"),
        ("go2", values["go2"] * 1e6, "us"),
        ("cout", values["cout"] * 1e15, "ff"),
        ("rz", values["rz"] / 1e3, "kohm"),
        ("i8sat", values["i8sat"] * 1e6, "ua"),
        ("cc", values["cc"] * 1e12, "pf"),
        ("zero", zero / 1e6, "mhz"),
        ("itail", values["itail"] * 1e6, "ua"),
        ("vsat4", values["vsat4"] * 1e3, "mv"),
        ("isource", values["isource"] * 1e6, "ua"),
        ("isink", values["isink"] * 1e6, "ua"),
        ("idd0", values["idd0"] * 1e6, "ua"),
    ]
    named = [(f"{name}{suffix}_{unit}", value) for name, value, unit in figures]
    return named + [(f"k{suffix}", values["rz"] * values["gm6"])]


def compare(simulator, cload, lp=0):
    values = parameters(simulator, 0)
    values_lp = parameters(simulator, 1)
    card = model_card(values, values_lp)
    (simulator.folder / "model.card").write_text(card + "\n")
    model = simulator.model(card)
    transistors = simulator.transistors()
    stop = STEP_STOP_LP if lp else STEP_STOP
    print(f"model: comparing in the {'LP' if lp else 'normal'} mode, settling window {(stop - STEP_AT) * 1e6:g} us",
          flush=True)

    # Settle the rising step on both
    t_model = settle(simulator, "step_model",
                     step_deck(model, MODEL_INSTANCE.format(feedback="vout"), cload, lp=lp, stop=stop), stop)
    t_transistors = settle(simulator, "step_transistors",
                           step_deck(transistors, TRANSISTOR_INSTANCE.format(feedback="vout"), cload, lp=lp,
                                     stop=stop), stop)

    # Break both loops at VFB
    ugf_model, pm_model = loop(simulator, "loop_model",
                               loop_deck(model, MODEL_INSTANCE.format(feedback="vfb"), cload, lp))
    ugf_transistors, pm_transistors = loop(simulator, "loop_transistors",
                                           loop_deck(transistors, TRANSISTOR_INSTANCE.format(feedback="vfb"), cload, lp))

    return parameter_figures(values) + parameter_figures(values_lp, LP_SUFFIX) + [
        ("t_settle_model_ns", t_model * 1e9),
        ("t_settle_transistors_ns", t_transistors * 1e9),
        ("settle_error_pct", 100 * abs(t_model - t_transistors) / t_transistors),
        ("ugf_model_mhz", ugf_model / 1e6),
        ("ugf_transistors_mhz", ugf_transistors / 1e6),
        ("pm_model_deg", pm_model),
        ("pm_transistors_deg", pm_transistors),
    ]


def mode(text):
    """Level of LP in the comparison, 0 or 1, as signoff writes it (1.0) or by hand (1)."""
    try:
        level = parse_number(str(text))
    except ValueError:
        level = None
    if level not in MODES:
        raise MeasurementError(f"LP is {text!r}, not 0 or 1")
    return int(level)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ibazero.model",
        description="Fit the Verilog-A model from block simulations and compare its settling with the transistors.",
    )
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the macro ibazero (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cload", default=os.environ.get("SIGNOFF_CLOAD", "10p"), help="load capacitance")
    parser.add_argument("--lp", default=os.environ.get("SIGNOFF_LP", "0"),
                        help="LP level of the comparison, 0 or 1 (default $SIGNOFF_LP, else 0)")
    arguments = parser.parse_args(argv)

    try:
        for name in ("folder", "header", "netlist"):
            if not getattr(arguments, name):
                raise MeasurementError(f"no {name} given and no SIGNOFF_{name.upper()} set")
        lp = mode(arguments.lp)
        simulator = Simulator(arguments.folder, arguments.header, arguments.netlist, parse_number(arguments.cload))
        figures = compare(simulator, simulator.cload, lp)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (MeasurementError, ValueError, OSError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
