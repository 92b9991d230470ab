"""First-cut sizes of the ibazero core"""

import math
import sys

import numpy as np

from ibazero import gmid

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Budgets at tt
VOUT = 1.2
R_LOAD = 100e3
I_TAIL = 25e-6
I_LOAD_STAGE = 175e-6
MIRROR_DENSITY = 1.25e-6
PAIR_L = 1.0
PAIR_GM_ID = 18.0
PAIR_UNITS = 2
STAGE_L = 1.5
STAGE_VOV = 0.45
LOAD_L = 4.0
STAGE_FINGERS = 4
NULL_L = 0.5
NULL_GM_ID = 11.0
NULL_CURRENT = 6.25e-6
CROSSOVER_10P = 17e6
LOAD_10P = 10e-12
ZERO_LOAD = 23e-12
MIM_DENSITY = 1.5e-15
THERMAL_VOLTAGE = 0.02585
PAIR_MISMATCH = 4.5e-3
MIRROR_MISMATCH = 7e-3


def at_vgs(device, quantity, length, vgs):
    table = gmid.load_table(device)
    rows = table[table["l_um"] == length]
    if rows.size == 0:
        raise ValueError(f"L {length} um was not swept for {device}")
    return float(np.interp(vgs, rows["vgs"], rows[quantity]))


def vgs_at_vov(device, length, vov):
    table = gmid.load_table(device)
    rows = table[table["l_um"] == length]
    overdrive = rows["vgs"] - rows["vth"] * (1 if device == NMOS else -1)
    return float(np.interp(vov, overdrive, rows["vgs"]))


def line(label, value, unit="", note=""):
    print(f"  {label:<28} {value:>10.4g} {unit:<6} {note}")


def main():
    print("sizing: reading gm/ID tables at tt, 27 C")

    # Size the input pair
    print("input pair M1/M2")
    side_current = I_TAIL / 2
    pair_density = gmid.lookup(PMOS, "id_per_um", PAIR_L, PAIR_GM_ID)
    pair_width = side_current / pair_density
    unit_width = math.ceil(pair_width / PAIR_UNITS / 8) * 8
    gm1 = PAIR_GM_ID * side_current
    line("I5 tail", I_TAIL * 1e6, "uA", "VBP mirror, w = I5 / 1.25 uA/um")
    line("gm/ID", PAIR_GM_ID, "1/V", "at VSB = 0, the well at VDD adds about 1")
    line("gm1", gm1 * 1e6, "uS", "150 to 300 uS")
    line("W per side", pair_width, "um", f"L {PAIR_L} um")
    line("unit width", unit_width, "um", f"{PAIR_UNITS} units a side, 8 um fingers")
    line("area per side", PAIR_UNITS * unit_width * PAIR_L, "um2", "at least 30 um2")

    # Size the second stage
    print("second stage M6/M7")
    stage_current = I_LOAD_STAGE - VOUT / R_LOAD
    vgs6 = vgs_at_vov(NMOS, STAGE_L, STAGE_VOV)
    density6 = at_vgs(NMOS, "id_per_um", STAGE_L, vgs6)
    gm_id6 = at_vgs(NMOS, "gm_id", STAGE_L, vgs6)
    gm6 = gm_id6 * stage_current
    line("I7", I_LOAD_STAGE * 1e6, "uA", "150 to 180 uA with the load current")
    line("I6", stage_current * 1e6, "uA", "I7 less 1.2 V / 100 kOhm")
    line("Vov6", STAGE_VOV, "V", "replica headroom at fs -40 C")
    line("VGS6", vgs6, "V")
    line("gm6", gm6 * 1e6, "uS", "0.7 to 1 mS")
    line("W6", stage_current / density6, "um", f"L {STAGE_L} um")
    line("W7", I_LOAD_STAGE / MIRROR_DENSITY, "um", "L 4 um, VBP mirror")

    # Match the mirror to M6
    print("mirror M3/M4")
    density3 = at_vgs(NMOS, "id_per_um", LOAD_L, vgs6)
    width3 = side_current / density3
    gm3 = at_vgs(NMOS, "gm_id", LOAD_L, vgs6) * side_current
    line("W3", width3, "um", f"L {LOAD_L} um, VGS3 = VGS6")
    line("area", width3 * LOAD_L, "um2", "at least 20 um2")
    line("gm3/gm1", gm3 / gm1, "", "at most 0.5")

    # Size the replica
    print("replica M11/M12/M13/M14")
    width11 = stage_current / density6 / STAGE_FINGERS
    current11 = density6 * width11
    ratio = stage_current / current11
    line("W11", width11, "um", f"L {STAGE_L} um, one of {STAGE_FINGERS} fingers of M6, near 10 um2")
    line("M7/M12 ratio", ratio, "", "I6 / I11 at one density")
    line("W12", I_LOAD_STAGE / ratio / MIRROR_DENSITY, "um", "I7 / ratio")
    line("copy resistor", ratio * R_LOAD * vgs6 / VOUT / 1e3, "kOhm",
         "rppd, ratio x load at VGS6 / 1.2 V")
    line("W13 = W14", NULL_CURRENT / MIRROR_DENSITY, "um",
         "M14 returns M13's current to NB")

    # Size the nulling device
    print("nulling device M8/M10 and Cc")
    # The loop at 10 pF crosses at gm1 (k - 1) / CL, which must stay well below Rz C1 on N1
    k = 1 + 2 * math.pi * CROSSOVER_10P * LOAD_10P / gm1
    cc = ZERO_LOAD / (k - 1)
    rz = k / gm6
    gm10 = NULL_GM_ID * NULL_CURRENT
    peak = gmid.load_table(PMOS)
    peak = peak[peak["l_um"] == NULL_L]["gm_id"].max()
    n_factor = 1 / (THERMAL_VOLTAGE * peak)
    width10 = NULL_CURRENT / gmid.lookup(PMOS, "id_per_um", NULL_L, NULL_GM_ID)
    width8 = width10 / (rz * n_factor * gm10)
    line("k = Rz gm6", k, "", "10 pF crossover at 17 MHz")
    line("Cc", cc * 1e12, "pF", "zero on the 23 pF load pole")
    cc = round(cc * 2e12) / 2e12
    line("Cc rounded", cc * 1e12, "pF", "0.5 pF steps")
    line("Cc side", math.sqrt(cc / MIM_DENSITY), "um", "square cap_cmim")
    line("Rz", rz / 1e3, "kOhm")
    line("M10 gm/ID", NULL_GM_ID, "1/V", "moderate inversion, IC near 3")
    line("n", n_factor, "", "from the weak-inversion peak of gm/ID")
    line("W10", width10, "um", f"L {NULL_L} um")
    line("W8", width8, "um", f"L {NULL_L} um, Rz = (W/L)10 / ((W/L)8 n gm10)")
    line("M8/M10 ratio", width8 / width10, "")

    # Estimate the offset
    print("offset by area")
    pair_sigma = math.sqrt(2) * PAIR_MISMATCH / math.sqrt(PAIR_UNITS * unit_width * PAIR_L)
    mirror_sigma = math.sqrt(2) * MIRROR_MISMATCH / math.sqrt(width3 * LOAD_L) * gm3 / gm1
    line("pair", pair_sigma * 1e3, "mV")
    line("mirror", mirror_sigma * 1e3, "mV", "referred by gm3/gm1")
    line("total sigma", math.hypot(pair_sigma, mirror_sigma) * 1e3, "mV", "2 mV limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
