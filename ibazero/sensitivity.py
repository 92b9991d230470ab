"""Sensitivity runs of the design review"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sensitivity"
COPIED = ("design", "bench", "signoff", "ibazero")
COLUMNS = (
    ("loopgain", "pm_deg"),
    ("loopgain", "ugf_mhz"),
    ("smallstep", "pm_deg"),
    ("settle", "t_settle_ns"),
    ("settle", "t_settle_fall_ns"),
)
BENCHES = ("loopgain", "smallstep", "settle")


def widen_m8(factor):
    def edit(files):
        core = files["design/core.spice"]
        match = re.search(r"^(XM8 .*? w=)([0-9.]+)u", core, re.MULTILINE)
        if not match:
            raise SystemExit("sensitivity: XM8 width not found in design/core.spice")
        width = float(match.group(2)) * factor
        files["design/core.spice"] = core[:match.start(2)] + f"{width:.4g}" + core[match.end(2):]
    return edit


def load_n1(edit_files):
    core = edit_files["design/core.spice"]
    if "\n.ends core" not in core:
        raise SystemExit("sensitivity: end of the core subcircuit not found")
    edit_files["design/core.spice"] = core.replace(
        "\n.ends core", "\nCSENS N1 VSS 50f\n.ends core", 1)


def halve_tolerances(files):
    config = files["signoff/ibazero.toml"]
    options = 'options = "method=gear reltol=1e-4 vntol=1e-6"'
    if options not in config:
        raise SystemExit("sensitivity: the [spice] options line has changed")
    files["signoff/ibazero.toml"] = config.replace(
        options, 'options = "method=gear reltol=5e-5 vntol=5e-7"')


CASES = {
    "nominal": None,
    "m8_plus_15pct": widen_m8(1.15),
    "m8_minus_15pct": widen_m8(0.85),
    "n1_plus_50ff": load_n1,
    "half_tolerance": halve_tolerances,
}


def prepare(case, edit):
    folder = WORK / case
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "build").mkdir()
    os.symlink(ROOT / "build" / "venv", folder / "build" / "venv")
    if edit:
        files = {}
        for name in ("design/core.spice", "signoff/ibazero.toml"):
            files[name] = (folder / name).read_text()
        edit(files)
        for name, text in files.items():
            (folder / name).write_text(text)
    return folder


def simulate(folder, bench):
    # Run the schematic, because an edit of design/core.spice does not reach the drawn macro
    command = ["signoff", "sim", "signoff/ibazero.toml", bench, "--corner", "tt",
               "--at", "cload=10p,30p", "--samples", "0", "--schematic"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)

    # A missed row exits with 1 and still prints its figures
    if result.returncode not in (0, 1):
        raise SystemExit(f"sensitivity: {' '.join(command)} failed in {folder}:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"{bench} tt cload=(\S+): (.*)$", line)
        if not match:
            continue
        values = dict(item.split("=", 1) for item in match.group(2).split(", "))
        figures[match.group(1)] = values
    if set(figures) != {"10p", "30p"}:
        raise SystemExit(f"sensitivity: {bench} printed no figures for both loads:\n{result.stdout}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.sensitivity",
                                     description="Run the design-review sensitivity cases at tt.")
    parser.add_argument("cases", nargs="*", help=f"cases to run, of {', '.join(CASES)} (default: all)")
    arguments = parser.parse_args(argv)
    unknown = set(arguments.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown cases: {', '.join(sorted(unknown))}")

    rows = []
    for case in arguments.cases or list(CASES):
        print(f"sensitivity: {case}", flush=True)
        folder = prepare(case, CASES[case])
        figures = {bench: simulate(folder, bench) for bench in BENCHES}
        for load in ("10p", "30p"):
            rows.append((case, load, [figures[bench][load].get(name, "") for bench, name in COLUMNS]))

    # Print the table
    print()
    print("| case | load | " + " | ".join(f"{bench}.{name}" for bench, name in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for case, load, values in rows:
        print(f"| {case} | {load} | " + " | ".join(values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
