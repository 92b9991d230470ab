"""Datasheet plots of ibazero"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ibazero.rawfile import read_plot, read_raw
from ibazero.slew import large_step

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
LOADS = ("10p", "30p")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPERATURES = (-40, 0, 27, 85, 125)
NETLIST = "extracted macro"
SIZE = (6, 3.5)
FIGURE = re.compile(r"(\w+) = (\S+)")
PRINTED = re.compile(r"\w+=\S+")

# Runs of signoff sim, each into its own folder of RUNS
TEMPERATURE_LIST = ",".join(str(temperature) for temperature in TEMPERATURES)
SIMULATIONS = {
    "tt": (("loopgain", "smallstep", "settle", "noise"), ("tt",), ("cload=10p,30p",)),
    "psrr": (("psrr",), CORNERS, ("cload=10p,30p",)),
    "startup": (("startup",), CORNERS, ("tramp=1u",)),
    "supply": (("supply",), ("tt",), (f"temp={TEMPERATURE_LIST}",)),
    "temperature": (("loopgain",), ("tt",), ("cload=10p", f"temp={TEMPERATURE_LIST}")),
    "model": (("model",), ("tt",), ("cload=10p,30p",)),
    "wakeup": (("wakeup",), CORNERS, ("cload=10p,30p",)),
    "handoff": (("handoff",), CORNERS, ("cload=10p,30p",)),
    "share": (("noiseshare",), ("tt",), ("cload=10p",)),
}

# Groups run on the schematic, from the records configuration
SCHEMATIC = {"share": "bench/records.toml"}


def simulate(group, config, jobs):
    benches, corners, settings = SIMULATIONS[group]
    command = ["signoff", "sim", SCHEMATIC.get(group, config), *benches, "--corner", ",".join(corners),
               "--samples", "0", "--out", str((RUNS / group).relative_to(ROOT))]
    if group in SCHEMATIC:
        command.append("--schematic")
    for setting in settings:
        command += ["--at", setting]
    if jobs:
        command += ["-j", str(jobs)]
    print("plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # Accept missed rows, but no run that failed
    if result.returncode not in (0, 1) or "exited" in result.stdout:
        raise SystemExit(f"plots: the simulation failed:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        bench, _, rest = line.partition(" ")
        where, colon, printed = rest.partition(": ")
        if bench in benches and colon and not all(PRINTED.fullmatch(item) for item in printed.split(", ")):
            raise SystemExit(f"plots: a run failed: {line}")


def run_folder(group, bench, where):
    """Folder of one run, checked to hold the netlist that its titles name."""
    folder = RUNS / group / "spec" / bench / where
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"plots: {cells} is missing")
    extracted = "* ibazero, extracted" in cells.read_text()
    if extracted == (group in SCHEMATIC):
        raise SystemExit(f"plots: {cells} does not hold the netlist that the titles name")
    return folder


def raw(group, bench, where, kind):
    path = run_folder(group, bench, where) / f"{bench}.raw"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return read_plot(path, kind)


def figure_value(group, bench, where, name):
    """A figure that the deck or its post script printed as 'name = value'."""
    folder = run_folder(group, bench, where)
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.fullmatch(line.strip())
            if match and match.group(1) == name:
                return float(match.group(2))
    raise SystemExit(f"plots: {folder} holds no figure {name}")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {DOC / name}", flush=True)


def plot_loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load in LOADS:
        plot = raw("tt", "loopgain", f"tt_cload_{load}", "ac")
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
    magnitude.set_title(f"Loop gain at tt, {NETLIST}")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "loopgain.png")


def plot_small_step():
    figure, axis = plt.subplots(figsize=SIZE)
    for load in LOADS:
        plot = raw("tt", "smallstep", f"tt_cload_{load}", "tran")
        time = plot.scale
        output = plot.vector("v(vout)")
        shown = (time > 0.95e-6) & (time < 1.5e-6)
        axis.plot((time[shown] - 1e-6) * 1e9, (output[shown] - 1.2) * 1e3, label=f"{load}F")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("V(VOUT) - 1.2 V (mV)")
    axis.set_title(f"10 mV input step at tt, {NETLIST}")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(figure, "smallstep.png")


def plot_psrr():
    # Pick the corner with the lowest rejection at 100 kHz
    def worst_rejection(corner):
        return min(figure_value("psrr", "psrr", f"{corner}_cload_{load}", "psrr_100k_db") for load in LOADS)

    worst = min(CORNERS, key=worst_rejection)
    shown = ("tt",) if worst == "tt" else ("tt", worst)

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, style in zip(shown, ("-", "--")):
        for load, color in zip(LOADS, ("C0", "C1")):
            plot = raw("psrr", "psrr", f"{corner}_cload_{load}", "ac")
            rejection = -20 * np.log10(np.abs(plot.vector("v(vout)")))
            axis.semilogx(plot.scale, rejection, style, color=color, label=f"{corner}, {load}F")
    axis.axhline(28, color="grey", linestyle=":", linewidth=1, label="28 dB limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR+ (dB)")
    axis.set_ylim(bottom=20)
    axis.set_title(f"PSRR+ at tt and {worst}, {NETLIST}" if worst != "tt" else f"PSRR+ at tt, {NETLIST}",
                   fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "psrr.png")


def plot_temperature():
    current = [figure_value("supply", "supply", f"tt_temp_{temperature:.1f}", "idd_ua")
               for temperature in TEMPERATURES]
    ratio = [figure_value("temperature", "loopgain", f"tt_cload_10p_temp_{temperature:.1f}", "k")
             for temperature in TEMPERATURES]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(TEMPERATURES, current, "o-")
    left.set_ylabel("supply current (uA)")
    right.plot(TEMPERATURES, ratio, "o-", color="C2")
    right.set_ylabel("k = Rz gm6")
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Supply current and k at tt, 3.3 V, {NETLIST}", fontsize=10)
    save(figure, "temperature.png")


def plot_startup():
    times = {corner: figure_value("startup", "startup", f"{corner}_tramp_1u", "time_us") for corner in CORNERS}
    stop = 1 + 2 * max(times.values()) + 1

    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = raw("startup", "startup", f"{corner}_tramp_1u", "tran")
        time = plot.scale * 1e6
        shown = time <= stop
        axis.plot(time[shown], plot.vector("v(vout)")[shown], label=f"{corner}, {times[corner]:.2f} us")
    axis.axvline(1, color="grey", linestyle=":", linewidth=1, label="end of the ramp")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("V(VOUT) (V)")
    axis.set_title(f"Start-up, 1 us supply ramp, 30 pF, {NETLIST}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(title="corner, time from the ramp's end to 3 mV", fontsize=8, title_fontsize=8)
    save(figure, "startup.png")


def plot_power_cycle(bench, time_name, pd_place, whole_title, zoom_title, title):
    """VOUT through power-down and release at tt, and from PD's falling edge at every corner."""
    wake = 32.0
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.5))

    # Show the whole run at tt
    for load in LOADS:
        plot = raw(bench, bench, f"tt_cload_{load}", "tran")
        whole.plot(plot.scale * 1e6, plot.vector("v(vout)"), label=f"VOUT, {load}F")
    plot = raw(bench, bench, "tt_cload_10p", "tran")
    offset, height = pd_place
    whole.plot(plot.scale * 1e6, offset + plot.vector("v(pd)") / 3.3 * height, ":", color="grey", label="PD, scaled")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V(VOUT) (V)")
    whole.set_title(whole_title, fontsize=10)
    whole.grid(True, linewidth=0.3)
    whole.legend(fontsize=8)

    # Show each corner from PD's falling edge
    for corner, color in zip(CORNERS, ("C0", "C1", "C2", "C3")):
        for load, style in zip(LOADS, ("-", "--")):
            where = f"{corner}_cload_{load}"
            plot = raw(bench, bench, where, "tran")
            time = plot.scale * 1e6 - wake
            shown = (time >= -0.2) & (time <= 4.0)
            settled = figure_value(bench, bench, where, time_name)
            zoom.plot(time[shown], plot.vector("v(vout)")[shown], style, color=color, linewidth=1,
                      label=f"{corner} {load}F, {settled:.2f} us")
    zoom.axhline(1.2, color="grey", linewidth=0.5)
    zoom.set_xlabel("time from PD's falling edge (us)")
    zoom.set_title(zoom_title, fontsize=10)
    zoom.grid(True, linewidth=0.3)
    zoom.legend(fontsize=7, ncol=2)
    figure.suptitle(f"{title}, 100 kOhm load, {NETLIST}", fontsize=10)
    save(figure, f"{bench}.png")


def plot_wakeup():
    plot_power_cycle("wakeup", "t_wake_us", (0.0, 0.5), "Power-down and wake-up at tt", "Wake-up to 0.1% of 1.2 V",
                     "Wake-up")


def plot_handoff():
    plot_power_cycle("handoff", "t_handoff_us", (0.9, 0.1), "Keeper of 1.2 V through 10 kOhm, tt",
                     "Hand-off to 0.1% of 1.2 V", "Hand-off from a keep-alive reference")


def noise_density(where, group="tt", bench="noise"):
    path = run_folder(group, bench, where) / f"{bench}.raw"
    plots = [plot for plot in read_raw(path) if not plot.is_complex and plot.variables[0].lower() == "frequency"]
    if len(plots) != 1:
        raise SystemExit(f"plots: {path} holds {len(plots)} noise plots, expected one")
    return plots[0]


def plot_noise():
    figure, axis = plt.subplots(figsize=SIZE)
    for load in LOADS:
        plot = noise_density(f"tt_cload_{load}")
        spot = figure_value("tt", "noise", f"tt_cload_{load}", "noise_1k_nv")
        axis.loglog(plot.scale, plot.vector("input") * 1e9, label=f"buffer, {load}F, {spot:.0f} nV at 1 kHz")
    plot = noise_density("tt_cload_10p")
    axis.loglog(plot.scale, plot.vector("source") * 1e9, "--", color="grey", label="1 kOhm source, not included")
    share = noise_density("tt_cload_10p", "share", "noiseshare")
    axis.loglog(share.scale, share.vector("bias") * 1e9, ":", color="grey", label="Rs of the bias, 10pF, schematic")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title(f"Input-referred noise at tt, {NETLIST}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png")


def plot_large_steps():
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    edges = (("falling", 1e-6, 4e-6, -1), ("rising", 4e-6, 7e-6, 1))
    for axis, (name, start, stop, direction) in zip(axes, edges):
        for load in LOADS:
            plot = raw("tt", "settle", f"tt_cload_{load}", "tran")
            time, output = plot.scale, plot.vector("v(vout)")
            edge = large_step(time, output, start, stop, direction)
            shown = (time >= start - 50e-9) & (time <= start + 800e-9)
            label = f"{load}F, {edge.slew * 1e-6:.1f} V/us, {edge.overshoot * 1e3:.1f} mV"
            axis.plot((time[shown] - start) * 1e9, output[shown], label=label)
        axis.set_xlabel(f"time after the {name} step (ns)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, title="slew, overshoot", title_fontsize=7)
    axes[0].set_ylabel("V(VOUT) (V)")
    figure.suptitle(f"0.5 V input steps at tt, {NETLIST}", fontsize=10)
    save(figure, "steps.png")


def plot_model_steps():
    figure, axes = plt.subplots(2, 2, figsize=(6, 5), sharex=True)
    for column, load in enumerate(LOADS):
        folder = run_folder("model", "model", f"tt_cload_{load}")
        for name, label in (("step_transistors", NETLIST.split(" (")[0]), ("step_model", "model")):
            path = folder / f"{name}.raw"
            if not path.is_file():
                raise SystemExit(f"plots: {path} is missing")
            plot = read_plot(path, "tran")
            time, output = plot.scale, plot.vector("v(vout)")
            shown = (time >= 0.95e-6) & (time <= 1.8e-6)
            elapsed = (time[shown] - 1e-6) * 1e9
            axes[0, column].plot(elapsed, output[shown], label=label)
            axes[1, column].plot(elapsed, (output[shown] - output[-1]) * 1e3, label=label)
        settled = figure_value("model", "model", f"tt_cload_{load}", "t_settle_transistors_ns")
        modelled = figure_value("model", "model", f"tt_cload_{load}", "t_settle_model_ns")
        axes[0, column].set_title(f"{load}F, settled {settled:.0f} ns, model {modelled:.0f} ns", fontsize=9)
        axes[1, column].set_ylim(-2, 2)
        for level in (-0.5, 0.5):
            axes[1, column].axhline(level, color="grey", linewidth=0.5)
        axes[1, column].set_xlabel("time after the step (ns)")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("V(VOUT) (V)")
    axes[1, 0].set_ylabel("error (mV), 0.1% band")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(f"0.7 V to 1.2 V step at tt, {NETLIST} and model", fontsize=10)
    save(figure, "model_step.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.plots", description="Write the datasheet plots in doc/.")
    parser.add_argument("--config", default="signoff/ibazero.toml", help="signoff configuration with every bench")
    parser.add_argument("-j", "--jobs", type=int, help="cores for each signoff sim")
    arguments = parser.parse_args(argv)

    for group in SIMULATIONS:
        simulate(group, arguments.config, arguments.jobs)
    plot_loop_gain()
    plot_small_step()
    plot_psrr()
    plot_temperature()
    plot_startup()
    plot_noise()
    plot_large_steps()
    plot_model_steps()
    plot_wakeup()
    plot_handoff()
    return 0


if __name__ == "__main__":
    sys.exit(main())
