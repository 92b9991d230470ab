"""gm/ID tables of the sg13_hv devices"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
KIT = "ihp-sg13g2"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = {
    "sg13_hv_nmos": {"sign": 1.0, "lengths": (0.6, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0)},
    "sg13_hv_pmos": {"sign": -1.0, "lengths": (0.5, 1.0, 2.0, 3.0, 4.0, 5.0)},
}
WIDTH_UM = 10.0
VGS_MAX = 1.8
VGS_STEP = 0.005
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_gm", "ft", "vth")


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("gmid: PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (root / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").is_file():
        raise SystemExit(f"gmid: {KIT} models not found under {root}")
    return root


def ngspice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root().parent)
    env["PDK"] = KIT
    return env


def table_path(device, corner="tt", temp=27.0):
    return TABLE_DIR / f"{device}_{corner}_{temp:g}C.csv"


def sweep_deck(device, corner, temp, vds, data_file):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    sign = DEVICES[device]["sign"]
    lines = [
        f"* {device} gm/ID sweep",
        f".lib {models}/cornerMOShv.lib mos_{corner}",
        f".temp {temp}",
        ".option reltol=1e-5",
        f"VD d 0 {sign * vds}",
        "VG g 0 0",
    ]
    probes = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        lines.append(f"XM{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
        for quantity in ("ids", "gm", "gds", "cgg", "vth"):
            probes.append(f"@n.xm{index}.n{device}[{quantity}]")
    stop = sign * VGS_MAX
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc VG 0 {stop} {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {data_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, temp, vds):
    work = TABLE_DIR / "work"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    stem = f"{device}_{corner}_{temp:g}C"
    deck = work / f"{stem}.cir"
    data = work / f"{stem}.dat"
    if data.exists():
        data.unlink()
    deck.write_text(sweep_deck(device, corner, temp, vds, data.name))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=ngspice_env(),
                            capture_output=True, text=True)
    (work / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"gmid: ngspice failed on {deck}, see {stem}.log")
    return np.loadtxt(data, skiprows=1)


def build_table(device, corner="tt", temp=27.0, vds=1.0):
    raw = run_sweep(device, corner, temp, vds)
    sign = DEVICES[device]["sign"]
    vgs = np.abs(raw[:, 0])
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        ids, gm, gds, cgg, vth = (raw[:, 1 + 5 * index + k] for k in range(5))
        ids = np.abs(ids)
        gm = np.abs(gm)
        keep = ids > 1e-13
        gm_id = gm[keep] / ids[keep]
        rows.append(np.column_stack([
            np.full(keep.sum(), length),
            vgs[keep],
            ids[keep] / WIDTH_UM,
            gm_id,
            gm[keep] / np.abs(gds[keep]),
            np.abs(cgg[keep]) / gm[keep],
            gm[keep] / (2 * np.pi * np.abs(cgg[keep])),
            sign * vth[keep],
        ]))
    table = np.vstack(rows)
    path = table_path(device, corner, temp)
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="",
               fmt="%.6e")
    return path


def load_table(device, corner="tt", temp=27.0):
    path = table_path(device, corner, temp)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run python -m ibazero.gmid first")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(device, quantity, length, gm_id, corner="tt", temp=27.0):
    """Return quantity at the given gm/ID, interpolated in L between swept lengths."""
    table = load_table(device, corner, temp)
    lengths = np.unique(table["l_um"])
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"L {length} um outside the swept range {lengths[0]} to {lengths[-1]} um")

    def at_length(swept):
        rows = table[table["l_um"] == swept]
        # Keep the monotonic part above the weak-inversion plateau
        peak = int(np.argmax(rows["gm_id"]))
        rows = rows[peak:]
        order = np.argsort(rows["gm_id"])
        x = rows["gm_id"][order]
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"gm/ID {gm_id} outside {x[0]:.1f} to {x[-1]:.1f} at L {swept} um")
        return np.interp(gm_id, x, rows[quantity][order])

    upper = int(np.searchsorted(lengths, length))
    if lengths[upper] == length:
        return float(at_length(length))
    low, high = lengths[upper - 1], lengths[upper]
    weight = (length - low) / (high - low)
    return float((1 - weight) * at_length(low) + weight * at_length(high))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibazero.gmid")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vds", type=float, default=1.0, help="drain-source magnitude in V")
    args = parser.parse_args(argv)

    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        print(f"gmid: sweeping {device} at {args.corner}, {args.temp:g} C, |VDS| {args.vds} V",
              flush=True)
        path = build_table(device, args.corner, args.temp, args.vds)
        table = load_table(device, args.corner, args.temp)
        for length in DEVICES[device]["lengths"]:
            rows = table[table["l_um"] == length]
            print(f"  L {length:4.1f} um  peak gm/ID {rows['gm_id'].max():5.1f} /V  "
                  f"peak gm/gds {rows['gm_gds'].max():6.0f}")
        print(f"gmid: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
