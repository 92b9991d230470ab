"""Datasheet plots of ibazero"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ibazero.rawfile import read_plot

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
LOADS = ("10p", "30p")


def simulate():
    command = ["signoff", "sim", "signoff/ibazero.toml", "loopgain", "smallstep", "--corner", "tt",
               "--samples", "0", "--out", str(RUNS.relative_to(ROOT))]
    print("plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1) or "exited" in result.stdout:
        raise SystemExit(f"plots: the simulation failed:\n{result.stdout}{result.stderr}")


def raw(bench, load, kind):
    path = RUNS / "spec" / bench / f"tt_cload_{load}" / f"{bench}.raw"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return read_plot(path, kind)


def plot_loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load in LOADS:
        plot = raw("loopgain", load, "ac")
        frequency = np.real(plot.scale)
        gain = -plot.vector("v(vout)") / plot.vector("v(vfb)")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{load}F")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=f"{load}F")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    magnitude.set_title("Loop gain at tt, schematic")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "loopgain.png", dpi=80)
    plt.close(figure)


def plot_small_step():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for load in LOADS:
        plot = raw("smallstep", load, "tran")
        time = plot.scale
        output = plot.vector("v(vout)")
        shown = (time > 0.95e-6) & (time < 1.5e-6)
        axis.plot((time[shown] - 1e-6) * 1e9, (output[shown] - 1.2) * 1e3, label=f"{load}F")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("V(VOUT) - 1.2 V (mV)")
    axis.set_title("10 mV input step at tt, schematic")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "smallstep.png", dpi=80)
    plt.close(figure)


def main():
    simulate()
    plot_loop_gain()
    plot_small_step()
    print(f"plots: wrote {DOC / 'loopgain.png'} and {DOC / 'smallstep.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
