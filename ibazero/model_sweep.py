"""Settling sweeps of the Verilog-A model"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ibazero.model import MODEL_INSTANCE, STEP_AT, STEP_HIGH, STEP_STOP, Simulator, step_deck
from ibazero.rawfile import MeasurementError, read_plot
from ibazero.settling import settling_time

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model-sweep"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LOADS_PF = tuple(range(10, 31))
STEPS_V = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
STEP_LOADS_PF = (10, 30)
MODEL = MODEL_INSTANCE.format(feedback="vout")


def fit_corners():
    """Run the model bench at every corner, which leaves each corner's model card and header."""
    command = ["signoff", "sim", "signoff/ibazero.toml", "model", "--corner", ",".join(CORNERS),
               "--at", "cload=10p", "-j", "4", "--out", str(OUT.relative_to(ROOT) / "fit")]
    print("model-sweep: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)
    if result.returncode not in (0, 1) or "exited" in result.stdout:
        raise MeasurementError(f"the model bench failed:\n{result.stdout}{result.stderr}")


def corner_files(corner):
    folder = OUT / "fit" / "spec" / "model" / f"{corner}_cload_10p"
    card = folder / "model.card"
    header = folder / "header.spice"
    for path in (card, header):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    return card.read_text(), header


def spice_init(folder):
    """Load the kit's compiled device models, as the sign-off runs do."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(kit.glob("*.osdi"))
    if not libraries:
        raise MeasurementError(f"no compiled device models in {kit}")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def settle_ns(simulator, device, start, final, cload_pf):
    """Settling time of one model step in ns, or the reason it has none."""
    name = f"step_{cload_pf}p_{start:.3f}_{final:.3f}".replace(".", "v")
    deck = step_deck(device, MODEL, cload_pf * 1e-12, start, final).replace("step.raw", f"{name}.raw")
    try:
        simulator.run(name, deck)
        plot = read_plot(simulator.folder / f"{name}.raw", "tran")
        return 1e9 * settling_time(plot.scale, plot.vector("v(vout)"), STEP_AT, STEP_STOP), ""
    except MeasurementError as error:
        return float("nan"), str(error)


def sweep_corner(corner):
    card, header = corner_files(corner)
    folder = OUT / "runs" / corner
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    simulator = Simulator(folder, header)
    device = simulator.model(card)
    loads = []
    for cload in LOADS_PF:
        loads.append((cload,) + settle_ns(simulator, device, 0.7, STEP_HIGH, cload))
    steps = []
    for cload in STEP_LOADS_PF:
        for size in STEPS_V:
            rising = settle_ns(simulator, device, STEP_HIGH - size, STEP_HIGH, cload)
            falling = settle_ns(simulator, device, STEP_HIGH, STEP_HIGH - size, cload)
            steps.append((cload, size, rising, falling))
    return loads, steps


def cell(result):
    value, reason = result
    return f"{value:.0f}" if np.isfinite(value) else f"failed ({reason.splitlines()[0][:60]})"


def report(results):
    print("\n## Settling of the 0.7 V to 1.2 V step over the load, model\n")
    print("| load (pF) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for index, cload in enumerate(LOADS_PF):
        row = [cell(results[corner][0][index][1:]) for corner in CORNERS]
        print(f"| {cload} | " + " | ".join(row) + " |")
    print("\n## Settling over the step size, rising to 1.2 V / falling from 1.2 V, ns, model\n")
    print("| load (pF) | step (V) | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for index, (cload, size, _, _) in enumerate(results[CORNERS[0]][1]):
        row = [f"{cell(results[corner][1][index][2])} / {cell(results[corner][1][index][3])}" for corner in CORNERS]
        print(f"| {cload} | {size:g} | " + " | ".join(row) + " |")
    failures = sum(1 for corner in CORNERS for load in results[corner][0] if not np.isfinite(load[1]))
    failures += sum(1 for corner in CORNERS for step in results[corner][1]
                    for result in step[2:] if not np.isfinite(result[0]))
    print(f"\nmodel-sweep: {failures} runs gave no settling time")
    return failures


def plot(results, path):
    figure, (by_load, by_step) = plt.subplots(1, 2, figsize=(8, 3.5))
    for corner in CORNERS:
        loads = results[corner][0]
        by_load.plot([load[0] for load in loads], [load[1] for load in loads], marker=".", label=corner)
        steps = [step for step in results[corner][1] if step[0] == STEP_LOADS_PF[-1]]
        by_step.plot([step[1] for step in steps], [step[2][0] for step in steps], marker=".", label=corner)
    by_load.axhline(1000, color="grey", linewidth=0.5)
    by_load.set_xlabel("load (pF)")
    by_load.set_ylabel("0.1% settling (ns)")
    by_load.set_title("0.7 V to 1.2 V step, model")
    by_step.set_xlabel("rising step to 1.2 V (V)")
    by_step.set_title(f"{STEP_LOADS_PF[-1]} pF, model")
    for axis in (by_load, by_step):
        axis.grid(True, linewidth=0.3)
    by_load.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.model_sweep",
                                     description="Sweep the model's settling over load and step size at every corner.")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "model_sweep.png"))
    arguments = parser.parse_args(argv)
    try:
        fit_corners()
        results = {}
        for corner in CORNERS:
            print(f"model-sweep: {corner}", flush=True)
            results[corner] = sweep_corner(corner)
    except MeasurementError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    report(results)
    plot(results, arguments.plot)
    print(f"model-sweep: wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
