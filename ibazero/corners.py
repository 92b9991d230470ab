"""Datasheet figures over the corners"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ibazero.model import CARD, LP_SUFFIX

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "corners"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"([a-z]\w*) = (\S+)")
GROUPS = {
    "loaded": (("loopgain", "smallstep", "settle", "psrr", "noise", "wakeup", "longpd", "modes", "handoff"),
               ("cload=10p,30p",), "signoff/ibazero.toml"),
    "model": (("model",), ("cload=10p,30p",), "signoff/ibazero.toml"),
    "levels": (("wakeup",), ("cload=10p,30p", "vin=0.7,0.95"), "signoff/ibazero.toml"),
    "startup": (("startup",), ("tramp=1u,1m",), "signoff/ibazero.toml"),
    "supply": (("supply", "pdlevels", "lplevels", "offset"), (), "signoff/ibazero.toml"),
    "held": (("pdhold",), (), "signoff/ibazero.toml"),
    "share": (("noiseshare",), ("cload=10p",), "bench/records.toml"),
    "lp_settle": (("settle_lp",), ("cload=10p,30p", "lp=1"), "signoff/ibazero.toml"),
    "lp_offset": (("offset",), ("lp=1",), "signoff/ibazero.toml"),
    "lpchange": (("lpchange",), ("cload=10p,30p",), "signoff/ibazero.toml"),
}

# LP runs, and the benches that hold a row's LP figure under another name
# signoff sim also runs every row's own settings at the given corners, so the groups above
# already hold the LP runs of the rows with lp = 1 (folders ..._lp_1). Only settle_lp and
# the offset without mismatch need groups of their own (folders ..._lp_1.0).
LOW_POWER = ("lp", ("1", "1.0"))
LOW_POWER_BENCH = {"settle": "settle_lp"}

# Groups run on the schematic
SCHEMATIC = ("share",)

# Figures of the table: bench, figure, what, unit, source, conditions (run folder suffixes)
ROWS = (
    ("loopgain", "a0_db", "open-loop DC gain", "dB", "extracted", ("cload_10p",)),
    ("loopgain", "ugf_mhz", "unity-gain frequency", "MHz", "extracted", ("cload_10p", "cload_30p")),
    ("loopgain", "pm_deg", "phase margin, loop gain", "deg", "extracted", ("cload_10p", "cload_30p")),
    ("smallstep", "pm_deg", "phase margin, 10 mV step", "deg", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "t_settle_ns", "settling to 0.1%, 0.7 V to 1.2 V", "ns", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "t_settle_fall_ns", "settling to 0.1%, 1.2 V to 0.7 V", "ns", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "slew_rise_v_us", "slew rate, rising", "V/us", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "slew_fall_v_us", "slew rate, falling", "V/us", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "overshoot_rise_mv", "overshoot, 0.5 V rising step", "mV", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "overshoot_fall_mv", "overshoot, 0.5 V falling step", "mV", "extracted", ("cload_10p", "cload_30p")),
    ("settle", "m8_forward_mv", "forward bias of M8's junctions", "mV", "extracted", ("cload_10p", "cload_30p")),
    ("psrr", "psrr_100k_db", "PSRR+ at 100 kHz", "dB", "extracted", ("cload_10p", "cload_30p")),
    ("noise", "noise_1k_nv", "input noise at 1 kHz (.noise estimate)", "nV/rtHz", "extracted", ("cload_10p",)),
    ("noise", "noise_lf_uv", "input noise, 0.1 Hz to 10 Hz (.noise estimate)", "uV rms", "extracted", ("cload_10p",)),
    ("noise", "noise_wide_uv", "input noise, 10 Hz to 1 MHz (.noise estimate)", "uV rms", "extracted", ("cload_10p",)),
    ("noiseshare", "noise_rs_wide_uv", "share of the bias rhigh XRS, 10 Hz to 1 MHz", "uV rms", "schematic",
     ("cload_10p",)),
    ("noise", "noise_load_wide_uv", "share of the rppd load, 10 Hz to 1 MHz", "uV rms", "extracted", ("cload_10p",)),
    ("supply", "idd_ua", "supply current", "uA", "extracted", ("",)),
    ("offset", "vos_mv", "input offset, no mismatch", "mV", "extracted", ("",)),
    ("startup", "time_us", "start-up after a 1 us supply ramp", "us", "extracted", ("tramp_1u",)),
    ("startup", "time_us", "start-up after a 1 ms supply ramp", "us", "extracted", ("tramp_1m",)),
    ("wakeup", "t_wake_us", "wake-up to 0.1% of 1.2 V after 30 us of power-down", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("longpd", "t_wake_us", "wake-up to 0.1% of 1.2 V after a long power-down", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "t_ramp_us", "wake-up after a supply ramp in power-down", "us", "extracted", ("cload_10p", "cload_30p")),
    ("modes", "t_fall_us", "wake-up after power-down during a falling step", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "t_rise_us", "wake-up after power-down during a rising step", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "t_retry_us", "wake-up after PD asserted again during a wake-up", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("wakeup", "idd_pd_na", "supply current in power-down, 26 us to 30 us after entry", "nA", "extracted",
     ("cload_10p",)),
    ("longpd", "idd_pd_na", "supply current in power-down, operating point", "nA", "extracted", ("cload_10p",)),
    ("modes", "idd_ramp_pd_na", "supply current in power-down, 8 us to 10 us after a supply ramp", "nA",
     "extracted", ("cload_10p",)),
    ("wakeup", "m8_forward_mv", "forward bias of M8's junctions, power-down and wake-up", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("longpd", "m8_forward_mv", "forward bias of M8's junctions, wake-up after a long power-down", "mV",
     "extracted", ("cload_10p", "cload_30p")),
    ("modes", "m8_forward_mv", "forward bias of M8's junctions, mode changes", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "m8_ramp_mv", "forward bias of N1 to NZ, supply ramp with PD high", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "m8_steps_mv", "forward bias of N1 to NZ, first wake-up and both steps", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("modes", "m8_retry_mv", "forward bias of N1 to NZ, PD asserted again during a wake-up", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("wakeup", "nz_min_v", "lowest V(NZ), power-down and wake-up", "V", "extracted", ("cload_10p", "cload_30p")),
    ("wakeup", "vout_entry_v", "peak of VOUT, entry into power-down", "V", "extracted", ("cload_10p", "cload_30p")),
    ("wakeup", "vout_wake_v", "peak of VOUT, wake-up", "V", "extracted", ("cload_10p", "cload_30p")),
    ("modes", "vout_peak_v", "peak of VOUT, mode changes", "V", "extracted", ("cload_10p", "cload_30p")),
    ("pdlevels", "pd_low_v", "PD level that first moves VOUT by 0.1 mV or IDD by 1%", "V", "extracted", ("",)),
    ("pdlevels", "pd_off_v", "PD level above which IDD stays under 100 nA", "V", "extracted", ("",)),
    ("pdlevels", "pd_inverter_v", "threshold of the PD inverter", "V", "extracted", ("",)),
    ("pdlevels", "cin_pd_ff", "PD input capacitance, buffer on", "fF", "extracted", ("",)),
    ("lplevels", "lp_low_v", "LP level that first moves VOUT by 0.1 mV or IDD by 1%", "V", "extracted", ("",)),
    ("lplevels", "lp_settled_v", "LP level above which IDD stays within 1% of its LP value", "V", "extracted", ("",)),
    ("lplevels", "lp_lpg_v", "LP level at which LPG falls through VDD / 2", "V", "extracted", ("",)),
    ("lplevels", "out_shift_max_mv", "largest move of VOUT over the LP sweep", "mV", "extracted", ("",)),
    ("lplevels", "idd_peak_ua", "largest IDD over the LP sweep", "uA", "extracted", ("",)),
    ("lplevels", "cin_lp_ff", "LP input capacitance, normal mode", "fF", "extracted", ("",)),
    ("pdhold", "held_max_na", "largest current into VOUT held at 0 V to 1.3 V in power-down", "nA", "extracted", ("",)),
    ("pdhold", "nz_min_v", "lowest V(NZ), held-output sweeps", "V", "extracted", ("",)),
    ("pdhold", "m8_forward_mv", "forward bias of M8's junctions, held-output sweeps", "mV", "extracted", ("",)),
    ("pdhold", "m10_forward_mv", "forward bias of M10's junctions, held-output sweeps", "mV", "extracted", ("",)),
    ("pdhold", "junction_mv", "forward bias of any probed junction, held-output sweeps", "mV", "extracted", ("",)),
    ("wakeup", "entry_bump_mv", "VOUT above its settled level at entry, VIN 0.7 V", "mV", "extracted",
     ("cload_10p_vin_0.7", "cload_30p_vin_0.7")),
    ("wakeup", "entry_bump_mv", "VOUT above its settled level at entry, VIN 0.95 V", "mV", "extracted",
     ("cload_10p_vin_0.95", "cload_30p_vin_0.95")),
    ("wakeup", "entry_bump_mv", "VOUT above its settled level at entry, VIN 1.2 V", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("wakeup", "wake_over_mv", "VOUT above VIN on wake-up, VIN 0.7 V", "mV", "extracted",
     ("cload_10p_vin_0.7", "cload_30p_vin_0.7")),
    ("wakeup", "wake_over_mv", "VOUT above VIN on wake-up, VIN 0.95 V", "mV", "extracted",
     ("cload_10p_vin_0.95", "cload_30p_vin_0.95")),
    ("wakeup", "wake_over_mv", "VOUT above VIN on wake-up, VIN 1.2 V", "mV", "extracted", ("cload_10p", "cload_30p")),
    ("wakeup", "t_wake_us", "wake-up to within 1.2 mV of VIN, VIN 0.7 V", "us", "extracted",
     ("cload_10p_vin_0.7", "cload_30p_vin_0.7")),
    ("wakeup", "t_wake_us", "wake-up to within 1.2 mV of VIN, VIN 0.95 V", "us", "extracted",
     ("cload_10p_vin_0.95", "cload_30p_vin_0.95")),
    ("wakeup", "m10_forward_mv", "forward bias of M10's junctions, power-down and wake-up", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("handoff", "vout_held_v", "VOUT held by the keeper in power-down", "V", "extracted", ("cload_10p",)),
    ("handoff", "handoff_dip_v", "lowest VOUT after release, hand-off", "V", "extracted", ("cload_10p", "cload_30p")),
    ("handoff", "handoff_over_mv", "VOUT above VIN, hand-off", "mV", "extracted", ("cload_10p", "cload_30p")),
    ("handoff", "t_handoff_us", "hand-off to 0.1% of 1.2 V", "us", "extracted", ("cload_10p", "cload_30p")),
    ("handoff", "m8_forward_mv", "forward bias of M8's junctions, hand-off", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("handoff", "m10_forward_mv", "forward bias of M10's junctions, hand-off", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "change_error_mv", "largest deviation of VOUT from 1.2 V, both LP changes", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "to_lp_error_mv", "largest deviation of VOUT from 1.2 V, LP rising and in LP", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "to_normal_error_mv", "largest deviation of VOUT from 1.2 V, LP falling and after", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "t_to_lp_us", "LP rising to VOUT within 1.2 mV of 1.2 V", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "t_to_normal_us", "LP falling to VOUT within 1.2 mV of 1.2 V", "us", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "m8_forward_mv", "forward bias of M8's junctions, LP changes", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("lpchange", "m10_forward_mv", "forward bias of M10's junctions, LP changes", "mV", "extracted",
     ("cload_10p", "cload_30p")),
    ("model", "t_settle_model_ns", "settling to 0.1%, 0.7 V to 1.2 V", "ns", "model", ("cload_10p", "cload_30p")),
    ("model", "settle_error_pct", "model against transistors, settling", "%", "model", ("cload_10p", "cload_30p")),
    ("model", "ugf_model_mhz", "unity-gain frequency", "MHz", "model", ("cload_10p", "cload_30p")),
    ("model", "pm_model_deg", "phase margin, loop gain", "deg", "model", ("cload_10p", "cload_30p")),
)

# Operating point per corner and mode, from the loop-gain bench at 10 pF
OPERATING_POINT = (
    ("k", "k = Rz gm6", ""),
    ("nb_n1_mv", "V(NB) - V(N1)", "mV"),
    ("vg_v", "V(G), gate of M8", "V"),
)

# Scale and unit of each parameter of the model card in the table
CARD_UNITS = {
    "vid0": (1e3, "mv"), "vn10": (1, "v"), "vout0": (1, "v"), "iout0": (1e6, "ua"), "idd0": (1e6, "ua"),
    "gm1": (1e6, "us"), "go1": (1e9, "ns"), "c1": (1e15, "ff"), "itail": (1e6, "ua"), "vsat4": (1e3, "mv"),
    "fpair": (1e-6, "mhz"), "rz": (1e-3, "kohm"), "i8sat": (1e6, "ua"), "cc": (1e12, "pf"), "c1z": (1e15, "ff"),
    "cnz": (1e15, "ff"), "gm6": (1e3, "ms"), "go2": (1e6, "us"), "c1o": (1e15, "ff"), "cout": (1e15, "ff"),
    "isource": (1e6, "ua"), "isink": (1e6, "ua"),
}
CARD_FIELD = re.compile(r"([a-z]\w*)=([^\s)]+)")

# Settings of the model group when it is run for its section alone
PARAMETER_SETTINGS = ("cload=10p",)


@dataclass(frozen=True)
class Runs:
    """Where the runs go, at which corners, and on which netlist."""
    folder: Path
    corners: tuple
    schematic: bool

    def is_schematic(self, group):
        return self.schematic or group in SCHEMATIC

    def source(self, source):
        return "schematic" if self.schematic and source == "extracted" else source


def simulate(runs, group, jobs, settings=None):
    benches, group_settings, config = GROUPS[group]
    settings = group_settings if settings is None else settings
    out = runs.folder / group
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(runs.corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    if runs.is_schematic(group):
        command.append("--schematic")
    for setting in settings:
        command += ["--at", setting]
    print("corners: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)
    if result.returncode not in (0, 1) or "exited" in result.stdout:
        raise SystemExit(f"corners: a simulation failed:\n{result.stdout}{result.stderr}")
    return " ".join(command)


def figures(folder):
    """Every figure that a run's deck, post script or command printed."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.fullmatch(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def low_power(runs, bench, condition):
    """Bench and run folder suffix of a row's LP counterpart at tt, or None when no run holds it."""
    bench = LOW_POWER_BENCH.get(bench, bench)
    words = condition.split("_") if condition else []
    pairs = list(zip(words[0::2], words[1::2]))
    name, spellings = LOW_POWER
    for spelling in spellings:
        leaf = "_".join(f"{key}_{value}" for key, value in sorted(pairs + [(name, spelling)]))
        if any((runs.folder / group / "spec" / bench / f"tt_{leaf}").is_dir() for group in GROUPS):
            return bench, leaf
    return None


def run_folder(runs, bench, corner, condition):
    """Run folder of one bench, corner and setting, checked for the netlist that the runs name."""
    leaf = f"{corner}_{condition}" if condition else corner
    groups = [name for name, (benches, _, _) in GROUPS.items() if bench in benches]
    group = next((name for name in groups if (runs.folder / name / "spec" / bench / leaf).is_dir()), groups[0])
    folder = runs.folder / group / "spec" / bench / leaf
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"corners: {folder} holds no run")
    if ("* ibazero, extracted" in cells.read_text()) == runs.is_schematic(group):
        raise SystemExit(f"corners: {folder} does not hold the netlist that its source names")
    return folder


def card(runs, corner):
    """Every parameter of the model bench's fitted card at one corner."""
    path = run_folder(runs, "model", corner, "cload_10p") / "model.card"
    if not path.is_file():
        raise SystemExit(f"corners: {path} is missing")
    fields = {name: float(text) for name, text in CARD_FIELD.findall(path.read_text())}
    names = list(CARD) + [name + LP_SUFFIX for name in CARD]
    if sorted(fields) != sorted(names):
        raise SystemExit(f"corners: {path} does not hold exactly the parameters {', '.join(names)}")
    return fields


def value(runs, bench, corner, condition, name):
    folder = run_folder(runs, bench, corner, condition)
    found = figures(folder)
    if name not in found:
        raise SystemExit(f"corners: {folder} printed no {name}")
    return found[name]


def number(figure):
    return f"{figure:.4g}"


def load_of(condition):
    if condition.startswith("tramp"):
        return "30 pF"
    load = re.search(r"cload_(\d+)p", condition)
    return f"{load.group(1)} pF" if load else ""


def table(runs, commands):
    corners = runs.corners
    lines = ["# ibazero characteristics over the corners", "",
             "This file is written by `make corners` (ibazero/corners.py), which ran:", ""]
    lines += [f"    {command}" for command in commands]
    if runs.schematic:
        netlist = ("Every transistor figure comes from the schematics, not from the drawn macro, so this "
                   "file is a trial and not the datasheet's source.")
    else:
        netlist = ("Every transistor figure comes from the whole drawn macro, extracted flat with its wiring "
                   "capacitance, except the rows marked schematic.")
    folder = runs.folder.relative_to(ROOT) if runs.folder.is_relative_to(ROOT) else runs.folder
    lines += ["", f"{netlist} Model figures come from the Verilog-A model with its parameters fitted at the same "
              f"corner. No mismatch is applied. Run folders are under {folder}/.", "",
              "The LP columns hold the same figure with LP high: its value at tt and the least and greatest over "
              "the corners. In LP the large steps come from bench settle_lp, which holds each input level for 6 us, "
              "the wake-up wakes into LP, and the start-up follows the same supply ramps. The rows of the LP "
              "changes come from bench lpchange, where LP rises at 5 us and falls at 25 us with VIN at 1.2 V.", "",
              "| figure | load | source | " + " | ".join(corners) + " | min | max | LP tt | LP min | LP max | unit |",
              "|---|---|---|" + "---|" * len(corners) + "---|" * 6]
    for bench, name, what, unit, source, conditions in ROWS:
        for condition in conditions:
            values = [value(runs, bench, corner, condition, name) for corner in corners]
            cells = [number(v) for v in values] + [number(min(values)), number(max(values))]
            counterpart = low_power(runs, bench, condition)
            if counterpart:
                lp_bench, lp_condition = counterpart
                lp_values = {corner: value(runs, lp_bench, corner, lp_condition, name) for corner in corners}
                cells += [number(lp_values["tt"]), number(min(lp_values.values())), number(max(lp_values.values()))]
            else:
                cells += ["", "", ""]
            lines.append(f"| {what} | {load_of(condition)} | {runs.source(source)} | " + " | ".join(cells)
                         + f" | {unit} |")

    # Operating point in both modes
    lines += ["", "## Operating point", "",
              "From the loop-gain bench at 10 pF, at every corner, in normal mode and with LP high.", "",
              "| figure | mode | " + " | ".join(corners) + " | unit |", "|---|---|" + "---|" * len(corners) + "---|"]
    for name, what, unit in OPERATING_POINT:
        for mode, condition in (("normal", "cload_10p"), ("LP", low_power(runs, "loopgain", "cload_10p")[1])):
            values = [value(runs, "loopgain", corner, condition, name) for corner in corners]
            lines.append(f"| {what} | {mode} | " + " | ".join(number(v) for v in values) + f" | {unit} |")

    lines += parameter_section(runs)
    return "\n".join(lines) + "\n"


def parameter_section(runs, command=None):
    """Section Model parameters: the whole fitted card at each corner."""
    corners = runs.corners
    cards = {corner: card(runs, corner) for corner in corners}
    source = "schematic" if runs.schematic else "extracted macro"
    lines = ["## Model parameters", "",
             f"The model bench fitted these cards from block simulations of the {source} at each corner, and "
             "wrote each one into its run folder as model.card. The table holds every parameter of the card, "
             "the LP twins included, in the unit that ends its name."]
    if command:
        lines += ["", "This section was rewritten by `python -m ibazero.corners --parameters`, which ran:", "",
                  f"    {command}"]
    lines += ["", "| parameter | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for suffix in ("", LP_SUFFIX):
        for name in CARD:
            scale, unit = CARD_UNITS[name]
            values = [cards[corner][name + suffix] * scale for corner in corners]
            lines.append(f"| {name}{suffix}_{unit} | " + " | ".join(f"{v:.6g}" for v in values) + " |")
    return [""] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.corners", description="Write doc/characteristics.md.")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--out", default=str(ROOT / "doc" / "characteristics.md"), help="table to write")
    parser.add_argument("--runs", default=str(OUT), help="folder for the run folders, emptied group by group")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas, tt among them")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics in place of the drawn macro")
    parser.add_argument("--parameters", action="store_true",
                        help="run the model bench alone and rewrite only the section Model parameters")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corners.split(","))
    if "tt" not in corners:
        parser.error("--corners must hold tt, the typical column")
    runs = Runs(Path(arguments.runs).resolve(), corners, arguments.schematic)

    out = Path(arguments.out)
    if arguments.parameters:
        text = out.read_text()
        start = text.find("\n## Model parameters\n")
        if start < 0:
            raise SystemExit(f"corners: {out} has no section Model parameters")
        end = text.find("\n## ", start + 1)
        command = simulate(runs, "model", arguments.jobs, PARAMETER_SETTINGS)
        section = "\n".join(parameter_section(runs, command)) + "\n"
        out.write_text(text[:start] + section + (text[end:] if end >= 0 else ""))
        print(f"corners: rewrote the section Model parameters of {out}")
        return 0

    commands = [simulate(runs, group, arguments.jobs) for group in GROUPS]
    out.write_text(table(runs, commands))
    print(f"corners: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
