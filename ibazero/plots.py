"""Datasheet plots of ibazero"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ibazero.rawfile import read_plot, read_raw
from ibazero.settling import clip_window, window_mean
from ibazero.slew import large_step

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
LOADS = ("10p", "30p")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPERATURES = (-40, 0, 27, 85, 125)
SIZE = (6, 3.5)
FIGURE = re.compile(r"(\w+) = (\S+)")
PRINTED = re.compile(r"\w+=\S+")
# signoff sim ends a long list of figures with "and N more"
MORE = re.compile(r" and \d+ more$")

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
    "lpchange": (("lpchange",), ("tt",), ("cload=10p,30p",)),
    "loadstep": (("loadstep",), ("tt",), ("cload=10p,30p", "istep=25u,-25u")),
    "zout": (("zout",), ("tt",), ("cload=10p,30p",)),
}

# Run folder suffix of the LP runs
# signoff sim also runs every row's own settings, so the tt group already holds the LP
# loop gain and small step of rows lp_phase_margin and lp_phase_margin_step.
LOW_POWER = "lp_1"

# Groups run on the schematic, from the records configuration
SCHEMATIC = {"share": "bench/records.toml"}


@dataclass(frozen=True)
class Runs:
    """Where the runs and plots go, at which corners, and on which netlist."""
    folder: Path
    doc: Path
    corners: tuple
    schematic: bool

    @property
    def netlist(self):
        return "schematic" if self.schematic else "extracted macro"

    def is_schematic(self, group):
        return self.schematic or group in SCHEMATIC


def simulate(runs, group, config, jobs):
    benches, corners, settings = SIMULATIONS[group]
    corners = [corner for corner in corners if corner in runs.corners]
    out = runs.folder / group
    command = ["signoff", "sim", SCHEMATIC.get(group, config), *benches, "--corner", ",".join(corners),
               "--samples", "0", "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    if runs.is_schematic(group):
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
        printed = MORE.sub("", printed)
        if bench in benches and colon and not all(PRINTED.fullmatch(item) for item in printed.split(", ")):
            raise SystemExit(f"plots: a run failed: {line}")


def run_folder(runs, group, bench, where):
    """Folder of one run, checked to hold the netlist that its titles name."""
    folder = runs.folder / group / "spec" / bench / where
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"plots: {cells} is missing")
    extracted = "* ibazero, extracted" in cells.read_text()
    if extracted == runs.is_schematic(group):
        raise SystemExit(f"plots: {cells} does not hold the netlist that the titles name")
    return folder


def raw(runs, group, bench, where, kind):
    path = run_folder(runs, group, bench, where) / f"{bench}.raw"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return read_plot(path, kind)


def figure_value(runs, group, bench, where, name):
    """A figure that the deck or its post script printed as 'name = value'."""
    folder = run_folder(runs, group, bench, where)
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.fullmatch(line.strip())
            if match and match.group(1) == name:
                return float(match.group(2))
    raise SystemExit(f"plots: {folder} holds no figure {name}")


def save(runs, figure, name):
    figure.tight_layout()
    figure.savefig(runs.doc / name, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {runs.doc / name}", flush=True)


def modes(load):
    """Group, run folder and label of each mode at one load, normal mode first."""
    return (("tt", f"tt_cload_{load}", f"{load}F"), ("tt", f"tt_cload_{load}_{LOW_POWER}", f"{load}F, LP"))


def plot_loop_gain(runs):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load, color in zip(LOADS, ("C0", "C1")):
        for (group, where, label), style in zip(modes(load), ("-", "--")):
            plot = raw(runs, group, "loopgain", where, "ac")
            frequency = np.real(plot.scale)
            gain = -plot.vector("v(vout)") / plot.vector("v(vfb)")
            margin = figure_value(runs, group, "loopgain", where, "pm_deg")
            label = f"{label}, {margin:.0f} deg"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=color, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=color, label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8, title="load, phase margin", title_fontsize=8)
    magnitude.set_title(f"Loop gain at tt, normal and LP, {runs.netlist}", fontsize=10)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(runs, figure, "loopgain.png")


def plot_small_step(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for load, color in zip(LOADS, ("C0", "C1")):
        for (group, where, label), style in zip(modes(load), ("-", "--")):
            plot = raw(runs, group, "smallstep", where, "tran")
            time = plot.scale
            output = plot.vector("v(vout)")
            shown = (time > 0.95e-6) & (time < 2e-6)
            margin = figure_value(runs, group, "smallstep", where, "pm_deg")
            axis.plot((time[shown] - 1e-6) * 1e9, (output[shown] - 1.2) * 1e3, style, color=color,
                      label=f"{label}, {margin:.0f} deg")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("V(VOUT) - 1.2 V (mV)")
    axis.set_title(f"10 mV input step at tt, normal and LP, {runs.netlist}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, title="load, phase margin", title_fontsize=8)
    save(runs, figure, "smallstep.png")


def plot_psrr(runs):
    # Pick the corner with the lowest rejection at 100 kHz
    def worst_rejection(corner):
        return min(figure_value(runs, "psrr", "psrr", f"{corner}_cload_{load}", "psrr_100k_db") for load in LOADS)

    worst = min(runs.corners, key=worst_rejection)
    shown = ("tt",) if worst == "tt" else ("tt", worst)

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, style in zip(shown, ("-", "--")):
        for load, color in zip(LOADS, ("C0", "C1")):
            plot = raw(runs, "psrr", "psrr", f"{corner}_cload_{load}", "ac")
            rejection = -20 * np.log10(np.abs(plot.vector("v(vout)")))
            axis.semilogx(plot.scale, rejection, style, color=color, label=f"{corner}, {load}F")
    axis.axhline(28, color="grey", linestyle=":", linewidth=1, label="28 dB limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR+ (dB)")
    axis.set_ylim(bottom=20)
    axis.set_title(f"PSRR+ at tt and {worst}, {runs.netlist}" if worst != "tt" else f"PSRR+ at tt, {runs.netlist}",
                   fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(runs, figure, "psrr.png")


def plot_temperature(runs):
    current = [figure_value(runs, "supply", "supply", f"tt_temp_{temperature:.1f}", "idd_ua")
               for temperature in TEMPERATURES]
    ratio = [figure_value(runs, "temperature", "loopgain", f"tt_cload_10p_temp_{temperature:.1f}", "k")
             for temperature in TEMPERATURES]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(TEMPERATURES, current, "o-")
    left.set_ylabel("supply current (uA)")
    right.plot(TEMPERATURES, ratio, "o-", color="C2")
    right.set_ylabel("k = Rz gm6")
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Supply current and k at tt, 3.3 V, {runs.netlist}", fontsize=10)
    save(runs, figure, "temperature.png")


def plot_startup(runs):
    times = {corner: figure_value(runs, "startup", "startup", f"{corner}_tramp_1u", "time_us")
             for corner in runs.corners}
    stop = 1 + 2 * max(times.values()) + 1

    figure, axis = plt.subplots(figsize=SIZE)
    for corner in runs.corners:
        plot = raw(runs, "startup", "startup", f"{corner}_tramp_1u", "tran")
        time = plot.scale * 1e6
        shown = time <= stop
        axis.plot(time[shown], plot.vector("v(vout)")[shown], label=f"{corner}, {times[corner]:.2f} us")
    axis.axvline(1, color="grey", linestyle=":", linewidth=1, label="end of the ramp")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("V(VOUT) (V)")
    axis.set_title(f"Start-up, 1 us supply ramp, 30 pF, {runs.netlist}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(title="corner, time from the ramp's end to 3 mV", fontsize=8, title_fontsize=8)
    save(runs, figure, "startup.png")


def plot_power_cycle(runs, bench, time_name, pd_place, whole_title, zoom_title, title):
    """VOUT through power-down and release at tt, and from PD's falling edge at every corner."""
    wake = 32.0
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.5))

    # Show the whole run at tt
    for load in LOADS:
        plot = raw(runs, bench, bench, f"tt_cload_{load}", "tran")
        whole.plot(plot.scale * 1e6, plot.vector("v(vout)"), label=f"VOUT, {load}F")
    plot = raw(runs, bench, bench, "tt_cload_10p", "tran")
    offset, height = pd_place
    whole.plot(plot.scale * 1e6, offset + plot.vector("v(pd)") / 3.3 * height, ":", color="grey", label="PD, scaled")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V(VOUT) (V)")
    whole.set_title(whole_title, fontsize=10)
    whole.grid(True, linewidth=0.3)
    whole.legend(fontsize=8)

    # Show each corner from PD's falling edge
    for corner, color in zip(runs.corners, ("C0", "C1", "C2", "C3")):
        for load, style in zip(LOADS, ("-", "--")):
            where = f"{corner}_cload_{load}"
            plot = raw(runs, bench, bench, where, "tran")
            time = plot.scale * 1e6 - wake
            shown = (time >= -0.2) & (time <= 4.0)
            settled = figure_value(runs, bench, bench, where, time_name)
            zoom.plot(time[shown], plot.vector("v(vout)")[shown], style, color=color, linewidth=1,
                      label=f"{corner} {load}F, {settled:.2f} us")
    zoom.axhline(1.2, color="grey", linewidth=0.5)
    zoom.set_xlabel("time from PD's falling edge (us)")
    zoom.set_title(zoom_title, fontsize=10)
    zoom.grid(True, linewidth=0.3)
    zoom.legend(fontsize=7, ncol=2)
    figure.suptitle(f"{title}, 100 kOhm load, {runs.netlist}", fontsize=10)
    save(runs, figure, f"{bench}.png")


def plot_wakeup(runs):
    plot_power_cycle(runs, "wakeup", "t_wake_us", (0.0, 0.5), "Power-down and wake-up at tt",
                     "Wake-up to 0.1% of 1.2 V", "Wake-up")


def plot_handoff(runs):
    plot_power_cycle(runs, "handoff", "t_handoff_us", (0.9, 0.1), "Keeper of 1.2 V through 10 kOhm, tt",
                     "Hand-off to 0.1% of 1.2 V", "Hand-off from a keep-alive reference")


def noise_density(runs, where, group="tt", bench="noise"):
    path = run_folder(runs, group, bench, where) / f"{bench}.raw"
    plots = [plot for plot in read_raw(path) if not plot.is_complex and plot.variables[0].lower() == "frequency"]
    if len(plots) != 1:
        raise SystemExit(f"plots: {path} holds {len(plots)} noise plots, expected one")
    return plots[0]


def plot_noise(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for load in LOADS:
        plot = noise_density(runs, f"tt_cload_{load}")
        spot = figure_value(runs, "tt", "noise", f"tt_cload_{load}", "noise_1k_nv")
        axis.loglog(plot.scale, plot.vector("input") * 1e9, label=f"buffer, {load}F, {spot:.0f} nV at 1 kHz")
    plot = noise_density(runs, "tt_cload_10p")
    axis.loglog(plot.scale, plot.vector("source") * 1e9, "--", color="grey", label="1 kOhm source, not included")
    share = noise_density(runs, "tt_cload_10p", "share", "noiseshare")
    axis.loglog(share.scale, share.vector("bias") * 1e9, ":", color="grey", label="Rs of the bias, 10pF, schematic")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title(f"Input-referred noise at tt, {runs.netlist}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(runs, figure, "noise.png")


def plot_large_steps(runs):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    edges = (("falling", 1e-6, 4e-6, -1), ("rising", 4e-6, 7e-6, 1))
    for axis, (name, start, stop, direction) in zip(axes, edges):
        for load in LOADS:
            plot = raw(runs, "tt", "settle", f"tt_cload_{load}", "tran")
            time, output = plot.scale, plot.vector("v(vout)")
            edge = large_step(time, output, start, stop, direction)
            shown = (time >= start - 50e-9) & (time <= start + 800e-9)
            label = f"{load}F, {edge.slew * 1e-6:.1f} V/us, {edge.overshoot * 1e3:.1f} mV"
            axis.plot((time[shown] - start) * 1e9, output[shown], label=label)
        axis.set_xlabel(f"time after the {name} step (ns)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, title="slew, overshoot", title_fontsize=7)
    axes[0].set_ylabel("V(VOUT) (V)")
    figure.suptitle(f"0.5 V input steps at tt, {runs.netlist}", fontsize=10)
    save(runs, figure, "steps.png")


def plot_mode_change(runs):
    figure, axes = plt.subplots(2, 2, figsize=(7, 4), sharex="col", sharey="row", height_ratios=(1, 3))
    edges = (("rising", 5.0, "t_to_lp_us"), ("falling", 25.0, "t_to_normal_us"))
    for column, (name, edge, time_name) in enumerate(edges):
        level, error = axes[:, column]
        for load, style in zip(LOADS, ("-", "--")):
            where = f"tt_cload_{load}"
            plot = raw(runs, "lpchange", "lpchange", where, "tran")
            time = plot.scale * 1e6 - edge
            shown = (time >= -1.0) & (time <= 6.0)
            settled = figure_value(runs, "lpchange", "lpchange", where, time_name)
            error.plot(time[shown], (plot.vector("v(vout)")[shown] - 1.2) * 1e3, style,
                       label=f"{load}F, {settled:.2f} us")
            if load == LOADS[0]:
                level.plot(time[shown], plot.vector("v(lp)")[shown], color="grey")
        for band in (-1.2, 1.2):
            error.axhline(band, color="grey", linestyle=":", linewidth=1)
        level.set_title(f"LP {name} at {edge:.0f} us", fontsize=9)
        error.set_xlabel(f"time after LP {name} (us)")
        error.legend(fontsize=7, title="load, to 0.1%", title_fontsize=7)
        for axis in (level, error):
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("V(LP) (V)")
    axes[1, 0].set_ylabel("V(VOUT) - 1.2 V (mV)")
    figure.suptitle(f"LP mode changes at tt, VIN 1.2 V, 100 kOhm load, {runs.netlist}", fontsize=10)
    save(runs, figure, "lpchange.png")


def plot_load_step(runs):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    edges = (("applied", 2e-6, 5e-6, "t_recover_on_us"), ("released", 5e-6, 8e-6, "t_recover_off_us"))
    for axis, (name, start, stop, time_name) in zip(axes, edges):
        for load, color in zip(LOADS, ("C0", "C1")):
            for current, label, style in (("25u", "drawn", "-"), ("-25u", "pushed", "--")):
                where = f"tt_cload_{load}_istep_{current}"
                plot = raw(runs, "loadstep", "loadstep", where, "tran")
                time, output = plot.scale, plot.vector("v(vout)")

                # Measure from the level this phase settles to, as the bench does
                final = window_mean(*clip_window(time, output, stop - 0.2e-6, stop))
                shown = (time >= start - 0.1e-6) & (time <= start + 1e-6)
                recovered = figure_value(runs, "loadstep", "loadstep", where, time_name)
                axis.plot((time[shown] - start) * 1e6, (output[shown] - final) * 1e3, style, color=color,
                          label=f"{load}F, {label}, {recovered:.2f} us")
        for band in (-1.2, 1.2):
            axis.axhline(band, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel(f"time after the load is {name} (us)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, title="load, 25 uA, time to 1.2 mV", title_fontsize=7)
    axes[0].set_ylabel("V(VOUT) - settled level (mV)")
    figure.suptitle(f"25 uA load step in 5 ns at tt, 100 kOhm load, {runs.netlist}", fontsize=10)
    save(runs, figure, "loadstep.png")


def plot_output_impedance(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for load in LOADS:
        where = f"tt_cload_{load}"
        plot = raw(runs, "zout", "zout", where, "ac")
        impedance = np.abs(plot.vector("v(vout)"))
        spot = figure_value(runs, "zout", "zout", where, "zout_100k_ohm")
        axis.loglog(np.real(plot.scale), impedance, label=f"{load}F, {spot:.1f} Ohm at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zout| (Ohm)")
    axis.set_title(f"Output impedance in unity gain at tt, {runs.netlist}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(runs, figure, "zout.png")


def plot_model_steps(runs):
    figure, axes = plt.subplots(2, 2, figsize=(6, 5), sharex=True)
    for column, load in enumerate(LOADS):
        folder = run_folder(runs, "model", "model", f"tt_cload_{load}")
        for name, label in (("step_transistors", runs.netlist.split(" (")[0]), ("step_model", "model")):
            path = folder / f"{name}.raw"
            if not path.is_file():
                raise SystemExit(f"plots: {path} is missing")
            plot = read_plot(path, "tran")
            time, output = plot.scale, plot.vector("v(vout)")
            shown = (time >= 0.95e-6) & (time <= 1.8e-6)
            elapsed = (time[shown] - 1e-6) * 1e9
            axes[0, column].plot(elapsed, output[shown], label=label)
            axes[1, column].plot(elapsed, (output[shown] - output[-1]) * 1e3, label=label)
        settled = figure_value(runs, "model", "model", f"tt_cload_{load}", "t_settle_transistors_ns")
        modelled = figure_value(runs, "model", "model", f"tt_cload_{load}", "t_settle_model_ns")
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
    figure.suptitle(f"0.7 V to 1.2 V step at tt, {runs.netlist} and model", fontsize=10)
    save(runs, figure, "model_step.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.plots", description="Write the datasheet plots in doc/.")
    parser.add_argument("--config", default="signoff/ibazero.toml", help="signoff configuration with every bench")
    parser.add_argument("-j", "--jobs", type=int, help="cores for each signoff sim")
    parser.add_argument("--out", default=str(DOC), help="folder for the plots")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the run folders, emptied group by group")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas, tt among them")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics in place of the drawn macro")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corners.split(","))
    if "tt" not in corners:
        parser.error("--corners must hold tt, where most plots are drawn")
    runs = Runs(Path(arguments.runs).resolve(), Path(arguments.out), corners, arguments.schematic)
    runs.doc.mkdir(parents=True, exist_ok=True)

    for group in SIMULATIONS:
        simulate(runs, group, arguments.config, arguments.jobs)
    plot_loop_gain(runs)
    plot_small_step(runs)
    plot_mode_change(runs)
    plot_psrr(runs)
    plot_temperature(runs)
    plot_startup(runs)
    plot_noise(runs)
    plot_large_steps(runs)
    plot_load_step(runs)
    plot_output_impedance(runs)
    plot_model_steps(runs)
    plot_wakeup(runs)
    plot_handoff(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
