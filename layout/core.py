"""ibazero core layout"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

# layers
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = ((50, 2), (50, 25))

# pitches
GAP = 1.0
M3_WIDTH = 0.30
M4_WIDTH = 0.36
STRAP = 0.30
PAD = 0.205
RAIL = 1.0
PIECE_PITCH = 2.0


def parse_value(text):
    scale = {"u": 1.0, "n": 1e-3}
    match = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not match:
        raise ValueError(f"cannot read size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def pcell_width(params):
    """Drawn width of a MOS PCell, from its first stripe to its last."""
    return int(params.get("ng", "1")) * (parse_value(params["l"]) + 0.38) + 0.3


def read_schematic(path):
    """Devices of a schematic file, by instance name."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        model = words[-1]
        devices[fields[0].upper()] = {"model": model, "nodes": words[:-1], "params": params}
    if not devices:
        raise SystemExit(f"no devices read from {path}")
    return devices


class Core:
    """The drawn cell and its wires, with a record of metal by net."""

    def __init__(self, masters):
        self.cell = gdstk.Cell("core")
        self.masters = masters
        self.metal = {METAL2: [], METAL3: [], METAL4: []}

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))
        if layer in self.metal:
            self.metal[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def place(self, name, x, y, rotation=0):
        self.cell.add(gdstk.Reference(self.masters[name], (x, y), rotation=rotation))

    def via1(self, x, y, net):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD, net)

    def via2(self, x, y, net):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - PAD, y - PAD, x + PAD, y + PAD, net)
        self.box(METAL3, x - PAD, y - PAD, x + PAD, y + PAD, net)

    def via3(self, x, y, net):
        self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL3, x - PAD, y - PAD, x + PAD, y + PAD, net)
        self.box(METAL4, x - PAD, y - PAD, x + PAD, y + PAD, net)

    def vertical(self, x, y0, y1, net):
        """M3 line, as wide as its landings where it is too short to leave a notch."""
        half = PAD if abs(y1 - y0) < 1.0 else M3_WIDTH / 2
        self.box(METAL3, x - half, min(y0, y1), x + half, max(y0, y1), net)

    def riser(self, x, y0, y1, net):
        """M3 from a via2 at y0 up or down to a via3 at y1."""
        self.via2(x, y0, net)
        self.vertical(x, y0, y1, net)
        self.via3(x, y1, net)

    def jumper(self, x, y0, y1, net):
        """M3 between two via2 landings."""
        self.via2(x, y0, net)
        self.via2(x, y1, net)
        self.vertical(x, y0, y1, net)

    def link(self, x, y0, y1, net):
        """M3 between two M4 tracks."""
        self.via3(x, y0, net)
        self.via3(x, y1, net)
        self.vertical(x, y0, y1, net)

    def track(self, x0, x1, y, net, width=M4_WIDTH):
        self.box(METAL4, x0 - 0.2, y - width / 2, x1 + 0.2, y + width / 2, net)

    def check_shorts(self):
        """Fail on metal of two nets that touch or sit closer than 0.21 um."""
        for layer, shapes in self.metal.items():
            for index, first in enumerate(shapes):
                for second in shapes[index + 1:]:
                    if first[4] is None or second[4] is None or first[4] == second[4]:
                        continue
                    if (first[0] < second[2] + 0.21 and second[0] < first[2] + 0.21
                            and first[1] < second[3] + 0.21 and second[1] < first[3] + 0.21):
                        raise SystemExit(f"layer {layer}: {first[4]} at {first[:4]} meets {second[4]} at {second[:4]}")


class Mos:
    """One kit MOS PCell and its straps."""

    def __init__(self, core, name, device, x, y):
        self.core = core
        self.name = name
        self.nodes = device["nodes"]
        params = device["params"]
        self.w = parse_value(params["w"])
        self.l = parse_value(params["l"])
        self.ng = int(params.get("ng", "1"))
        self.finger = self.w / self.ng
        self.pitch = self.l + 0.38
        self.width = pcell_width(params)
        self.x = x
        self.y = y
        self.top = y + self.finger
        core.place(name, x, y)

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_centre(self, index):
        return self.x + 0.34 + index * self.pitch + self.l / 2

    def strap_vias(self, parity, height):
        """Via1 on every other stripe, at a fraction of the finger."""
        y = self.y + height * self.finger
        stripes = [self.stripe(i) for i in range(self.ng + 1) if i % 2 == parity]
        for x in stripes:
            self.core.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            self.core.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return y, stripes

    def gate_bar(self, net, extend_left=0.0, extend_right=0.0):
        """Poly bar over the fingers, contacted and strapped in M1."""
        x0 = self.x + 0.34 - extend_left
        x1 = self.x + 0.34 + (self.ng - 1) * self.pitch + self.l + extend_right
        self.core.box(POLY, x0, self.top + 0.10, x1, self.top + 0.50)
        for i in range(self.ng):
            x = self.gate_centre(i)
            self.core.box(CONT, x - 0.08, self.top + 0.23, x + 0.08, self.top + 0.39)
        self.core.box(METAL1, x0, self.top + 0.20, x1, self.top + 0.42)
        return self.top + 0.31

    def short(self, net):
        """Tie every terminal of a dummy together in M1."""
        self.gate_bar(net)
        self.core.box(METAL1, self.stripe(0) - 0.08, self.top + 0.20, self.stripe(self.ng) + 0.08, self.top + 0.42)
        for index in range(self.ng + 1):
            x = self.stripe(index)
            self.core.box(METAL1, x - 0.08, self.top - 0.1, x + 0.08, self.top + 0.3)

    def gate_pad(self, x, net):
        """Via1 on the gate bar, with its M2 landing."""
        y = self.top + 0.31
        self.core.via1(x, y, net)
        return y


def build(schematic, masters_path, output):
    devices = read_schematic(schematic)
    masters = {cell.name: cell for cell in gdstk.read_gds(masters_path).cells}
    core = Core(masters)

    def mos(name, x, y):
        return Mos(core, name, devices[name], x, y)

    def width(name):
        return pcell_width(devices[name]["params"])

    def finger(name):
        params = devices[name]["params"]
        return parse_value(params["w"]) / int(params.get("ng", "1"))

    def pitch(name):
        return parse_value(devices[name]["params"]["l"]) + 0.38

    def row(names, left, y):
        placed = {}
        x = left
        for name in names:
            placed[name] = mos(name, x, y)
            x += width(name) + GAP
        return placed

    def centred(names, centre, y):
        total = sum(width(name) for name in names) + GAP * (len(names) - 1)
        return row(names, centre - total / 2, y)

    def strap(devices_on, parity, height, net):
        """One M2 strap over several devices of a row."""
        ys, xs = [], []
        for device in devices_on:
            y, stripes = device.strap_vias(parity, height)
            ys.append(y)
            xs += stripes
        core.box(METAL2, min(xs) - 0.145, ys[0] - STRAP / 2, max(xs) + 0.145, ys[0] + STRAP / 2, net)
        return ys[0]

    def tie_dummy(device, net, y_track):
        """Short a dummy in M1 and take its gate to a rail."""
        device.short(net)
        x = device.x + 0.34 + 0.75 * device.l
        y = device.gate_pad(x, net)
        core.riser(x, y, y_track, net)

    def tap_strip(master, unit, x0, x1, y):
        """Kit tap units in a row, with a gap so their contacts keep their spacing."""
        centres = []
        x = x0
        while x + unit <= x1 + 1e-6:
            core.place(master, x, y)
            centres.append(x + unit / 2)
            x += unit + 0.4
        return centres

    centre = 80.0

    # rows, bottom to top
    pieces = sorted((name for name in devices if devices[name]["model"] == "rppd"),
                    key=lambda name: int(re.sub(r"\D", "", name)))
    piece_length = parse_value(devices[pieces[0]]["params"]["l"])
    y_t1 = len(pieces) * PIECE_PITCH + 1.5
    y_d = y_t1 + 2.5
    y_t2 = y_d + 8.0
    y_well = y_t2 + 2.1
    y_ntap_low = y_well + 0.8
    y_c = y_ntap_low + 2.4
    y_b = y_c + parse_value(devices["XM1A"]["params"]["w"]) / 12 + 2.0
    y_a = y_b + 7.0
    y_ntap_high = y_a + 6.4
    y_top = y_ntap_high + 1.8
    left_edge, right_edge = 10.0, 150.0

    # tracks
    y_vdd_top = y_ntap_high + 0.5
    y_vdd_low = y_ntap_low + 0.5
    y_vss_low = y_t1 + 0.5
    y_vss_high = y_t2 + 0.5
    y_nb = y_t1 - 1.0
    y_nz = y_t1 + 1.6
    y_lp = y_t1 + 3.8
    y_vout = y_t2 - 0.9
    y_gate = y_t2 - 0.9
    y_vbn = y_t2 - 2.1
    y_pd = y_t2 - 3.9
    y_holdp = y_t2 - 4.7
    y_gd = y_t2 - 5.5
    y_n1 = y_well - 0.3
    y_pdb = y_ntap_low + 1.6
    y_vfb = y_c + 9.1
    y_vin = y_c + 9.8
    y_vbp = y_a - 1.0

    # wells, oxide and ties
    core.box(NWELL, left_edge + 2.0, y_well, right_edge - 2.0, y_top)
    core.box(TGO, left_edge + 1.0, y_t1 - 0.8, right_edge - 1.0, y_top + 0.8)
    ptaps = tap_strip("PTAP", 5.0, left_edge + 2.0, right_edge - 2.0, y_t1)
    tap_strip("PTAP", 5.0, left_edge + 2.0, right_edge - 2.0, y_t2)
    ntaps = tap_strip("NTAP", 5.0, left_edge + 3.0, right_edge - 3.0, y_ntap_low)
    tap_strip("NTAP", 5.0, left_edge + 3.0, right_edge - 3.0, y_ntap_high)

    # rails
    core.track(left_edge, right_edge, y_vss_low, "VSS", RAIL)
    core.track(left_edge, right_edge, y_vss_high, "VSS", RAIL)
    core.track(left_edge + 3.0, right_edge - 3.0, y_vdd_low, "VDD", RAIL)
    core.track(left_edge + 3.0, right_edge - 3.0, y_vdd_top, "VDD", RAIL)
    for x in (ptaps[0], ptaps[4], ptaps[-5], ptaps[-1]):
        for y_tie in (y_t1, y_t2):
            tie_stack(core, x, y_tie + 0.5, "VSS")
    for x in (ntaps[0], ntaps[4], ntaps[-5], ntaps[-1]):
        for y_tie in (y_ntap_low, y_ntap_high):
            tie_stack(core, x, y_tie + 0.5, "VDD")
    core.link(left_edge + 1.0, y_vss_low, y_vss_high, "VSS")
    x_vdd_link = ntaps[-1]
    core.link(x_vdd_link, y_vdd_low, y_vdd_top, "VDD")

    # current sources
    # XM15 follows M14 in the row of M5, which keeps its origin, so M5, M12 and M14 stay
    # where they were and XMD8 still ends the row.
    row_a = centred(["XMD5", "XM7", "XMD6"], centre, y_a)
    row_b_left = centre - (sum(width(name) for name in ("XMD7", "XM5", "XM12", "XM14", "XMD8")) + 4 * GAP) / 2
    row_b = row(["XMD7", "XM5", "XM12", "XM14", "XM15", "XMD8"], row_b_left, y_b)
    m7, m5, m12, m14, m15 = row_a["XM7"], row_b["XM5"], row_b["XM12"], row_b["XM14"], row_b["XM15"]
    y_vdd_a = strap([m7], 0, 0.25, "VDD")
    y_out_a = strap([m7], 1, 0.75, "VOUT")
    y_vdd_b = strap([m5, m12, m14, m15], 0, 0.25, "VDD")
    y_tail_b = strap([m5], 1, 0.75, "TAIL")
    y_nb_b = strap([m12, m14], 1, 0.75, "NB")
    y_nh_b = strap([m15], 1, 0.75, "NH")
    for i in range(2, m7.ng + 1, 6):
        core.riser(m7.stripe(i), y_vdd_a, y_vdd_top, "VDD")
    core.track(m5.stripe(0), x_vdd_link, y_vdd_b, "VDD")
    for device in (m5, m12, m14, m15):
        core.riser(device.stripe(0), y_vdd_b, y_vdd_b, "VDD")
    core.via3(x_vdd_link, y_vdd_b, "VDD")
    m7.gate_bar("VBP")
    m5.gate_bar("VBP", extend_right=m15.x + m15.width - m5.x - m5.width)
    x_vbp_a = m7.gate_centre(m7.ng // 2)
    core.riser(x_vbp_a, m7.gate_pad(x_vbp_a, "VBP"), y_vbp, "VBP")
    x_vbp_b = m12.gate_centre(3)
    core.riser(x_vbp_b, m5.gate_pad(x_vbp_b, "VBP"), y_vbp, "VBP")
    core.track(left_edge, max(x_vbp_a, x_vbp_b), y_vbp, "VBP")
    for name in ("XMD5", "XMD6"):
        tie_dummy(row_a[name], "VDD", y_vdd_top)
    for name in ("XMD7", "XMD8"):
        tie_dummy(row_b[name], "VDD", y_vdd_b)
    core.track(row_b["XMD7"].x, m5.stripe(0), y_vdd_b, "VDD")
    core.track(m14.stripe(0), row_b["XMD8"].x + 1.0, y_vdd_b, "VDD")
    x_nb_b = m14.stripe(1)
    core.track(m12.stripe(1), right_edge - 1.0, y_nb_b, "NB")
    core.riser(m12.stripe(1), y_nb_b, y_nb_b, "NB")
    core.riser(x_nb_b, y_nb_b, y_nb_b, "NB")

    # input pair, common centroid
    row_c = centred(["XMD1", "XM1A", "XM2A", "XM2B", "XM1B", "XMD2"], centre, y_c)
    m1a, m2a, m2b, m1b = row_c["XM1A"], row_c["XM2A"], row_c["XM2B"], row_c["XM1B"]
    y_tail_c = strap([m1a, m2a, m2b, m1b], 0, 0.25, "TAIL")
    y_n1_c = strap([m2a, m2b], 1, 0.5, "N1")
    y_mir_c = strap([m1a, m1b], 1, 0.75, "MIR")
    core.jumper(m5.stripe(1), y_tail_b, y_tail_c, "TAIL")
    m1a.gate_bar("VFB")
    m1b.gate_bar("VFB")
    m2a.gate_bar("VIN", extend_right=m2b.x - m2a.x)
    x_vfb_a = m1a.gate_centre(5)
    x_vfb_b = m1b.gate_centre(6)
    core.riser(x_vfb_a, m1a.gate_pad(x_vfb_a, "VFB"), y_vfb, "VFB")
    core.riser(x_vfb_b, m1b.gate_pad(x_vfb_b, "VFB"), y_vfb, "VFB")
    core.track(left_edge, x_vfb_b, y_vfb, "VFB")
    x_vin = m2a.gate_centre(9)
    core.riser(x_vin, m2a.gate_pad(x_vin, "VIN"), y_vin, "VIN")
    core.track(left_edge, x_vin, y_vin, "VIN")
    for name in ("XMD1", "XMD2"):
        tie_dummy(row_c[name], "VDD", y_vdd_low)

    # mirror, second stage, replica and nulling device
    mirror = centred(["XMD3", "XM3A", "XM4A", "XM4B", "XM3B", "XMD4"], centre, y_d)
    m3a, m4a, m4b, m3b = mirror["XM3A"], mirror["XM4A"], mirror["XM4B"], mirror["XM3B"]
    m11 = mos("XM11", mirror["XMD3"].x - 2.0 - width("XM11"), y_d)
    m6 = mos("XM6", m11.x - GAP - width("XM6"), y_d)
    x_well8 = mirror["XMD4"].x + width("XMD4") + 3.0
    place_ntap(core, x_well8, y_d, "NTAPV")
    m8 = mos("XM8", x_well8 + 2.0, y_d)
    x_well10 = m8.x + width("XM8") + 4.4
    m10 = mos("XM10", x_well10, y_d)
    place_ntap(core, m10.x + width("XM10") + 1.0, y_d, "NTAPV")
    m13 = mos("XM13", m10.x + width("XM10") + 5.0, y_d)
    core.box(NWELL, x_well8 - 0.62, y_d - 0.62, m8.x + width("XM8") + 0.62, y_d + m8.finger + 0.62)
    core.box(NWELL, m10.x - 0.62, y_d - 0.62, m10.x + width("XM10") + 2.62, y_d + m8.finger + 0.62)

    # mirror wiring
    y_vss_d = strap([m3a, m4a, m4b, m3b], 0, 0.25, "VSS")
    y_n1_d = strap([m4a, m4b], 1, 0.5, "N1")
    y_mir_d = strap([m3a, m3b], 1, 0.75, "MIR")
    m3a.gate_bar("MIR", extend_right=m3b.x - m3a.x)
    x_mir = m4a.gate_centre(0) + 1.0
    core.jumper(x_mir, m3a.gate_pad(x_mir, "MIR"), y_mir_d, "MIR")
    core.jumper(m3a.stripe(1), y_mir_c, y_mir_d, "MIR")
    core.riser(m3a.stripe(0), y_vss_d, y_vss_low, "VSS")
    core.riser(m3b.stripe(0), y_vss_d, y_vss_low, "VSS")
    for name in ("XMD3", "XMD4"):
        tie_dummy(mirror[name], "VSS", y_vss_high)

    # second stage and replica diode
    y_vss_6 = strap([m6, m11], 0, 0.25, "VSS")
    y_out_6 = strap([m6], 1, 0.75, "VOUT")
    y_nb_11 = strap([m11], 1, 0.75, "NB")
    core.riser(m6.stripe(0), y_vss_6, y_vss_low, "VSS")
    core.riser(m6.stripe(4), y_vss_6, y_vss_low, "VSS")
    core.riser(m6.stripe(3), y_out_6, y_vout, "VOUT")
    core.riser(m7.stripe(1), y_out_a, y_vout, "VOUT")
    core.track(left_edge, m6.stripe(3), y_vout, "VOUT")
    m6.gate_bar("N1")
    x_n1_6 = m6.gate_centre(1)
    core.riser(x_n1_6, m6.gate_pad(x_n1_6, "N1"), y_n1, "N1")
    m11.gate_bar("NB", extend_right=1.2)
    x_nb_11 = m11.x + m11.width + 0.5
    core.jumper(x_nb_11, m11.gate_pad(x_nb_11, "NB"), y_nb_11, "NB")
    core.box(METAL2, m11.stripe(1), y_nb_11 - STRAP / 2, x_nb_11 + 0.145, y_nb_11 + STRAP / 2, "NB")
    core.riser(m11.stripe(1), y_nb_11, y_nb, "NB")

    # first-stage output
    core.riser(m2a.stripe(11), y_n1_c, y_n1, "N1")
    core.riser(m4a.stripe(1), y_n1_d, y_n1, "N1")
    core.riser(m4b.stripe(1), y_n1_d, y_n1, "N1")

    # nulling device in its own well on NZ
    y_nz_8 = strap([m8], 0, 0.25, "NZ")
    y_n1_8 = strap([m8], 1, 0.75, "N1")
    core.box(METAL2, x_well8 + 0.3, y_nz_8 - STRAP / 2, m8.stripe(0), y_nz_8 + STRAP / 2, "NZ")
    core.via1(x_well8 + 0.5, y_nz_8, "NZ")
    core.riser(x_well8 + 0.5, y_nz_8, y_nz, "NZ")
    core.track(x_well8 + 0.5, right_edge, y_nz, "NZ")
    core.riser(m8.stripe(1), y_n1_8, y_n1, "N1")
    core.track(x_n1_6, m8.stripe(1), y_n1, "N1")
    m8.gate_bar("G", extend_right=1.3)
    x_g8 = m8.x + m8.width + 0.7
    core.riser(x_g8, m8.gate_pad(x_g8, "G"), y_gate, "G")

    # gate device in its own well on NB, with its drain on GD, and its sink
    y_nb_10 = strap([m10], 0, 0.25, "NB")
    y_gd_10 = strap([m10], 1, 0.75, "GD")
    x_tap10 = m10.x + width("XM10") + 1.5
    core.box(METAL2, m10.stripe(2), y_nb_10 - STRAP / 2, x_tap10 + 0.145, y_nb_10 + STRAP / 2, "NB")
    core.via1(x_tap10, y_nb_10, "NB")
    core.riser(m10.stripe(0), y_nb_10, y_nb, "NB")
    m10.gate_bar("G", extend_left=1.3)
    x_g10 = m10.x - 0.6
    core.riser(x_g10, m10.gate_pad(x_g10, "G"), y_gate, "G")
    x_gd = m10.stripe(1)
    core.riser(x_gd, y_gd_10, y_gd, "GD")
    y_vss_13 = strap([m13], 0, 0.25, "VSS")
    y_g_13 = strap([m13], 1, 0.75, "G")
    core.riser(m13.stripe(0), y_vss_13, y_vss_low, "VSS")
    core.riser(m13.stripe(1), y_g_13, y_gate, "G")
    core.track(x_g8, m13.stripe(1), y_gate, "G")
    m13.gate_bar("VBN")
    x_vbn = m13.gate_centre(0)
    core.riser(x_vbn, m13.gate_pad(x_vbn, "VBN"), y_vbn, "VBN")
    core.track(x_vbn, right_edge, y_vbn, "VBN")

    # power-down and hold switches
    # MS1, MS14 above it and MS12 sit over the mirror with their drains on the N1 risers of
    # M4A and M4B, so N1 gains only a via stack and a switch junction for each. MS7 sits
    # under the left end of the TAIL strap.
    x_n1_riser = m4a.stripe(1)
    y_over_mirror = y_d + m4a.finger + 1.0
    ms1 = mos("XMS1", x_n1_riser - 0.15, y_over_mirror)
    ms14 = mos("XMS14", ms1.x, y_over_mirror + finger("XMS1") + 1.0)
    ms12 = mos("XMS12", m4b.stripe(1) - 0.15, y_over_mirror)
    ms11 = mos("XMS11", ms12.x + width("XMS12") + 1.5, y_over_mirror)
    ms7 = mos("XMS7", m1a.x, y_d)
    switches = {}
    x = m13.x + width("XM13") + GAP
    for name in ("XMS8", "XMS2", "XMS9", "XMS3"):
        switches[name] = mos(name, x, y_d)
        x += width(name) + 2.0
    ms8, ms2, ms9, ms3 = (switches[name] for name in ("XMS8", "XMS2", "XMS9", "XMS3"))

    # join N1 to NB in hold and while VDD ramps
    y_ms1 = strap([ms1], 0, 0.5, "N1")
    strap([ms1], 1, 0.5, "NB")
    y_ms14 = strap([ms14], 0, 0.5, "N1")
    strap([ms14], 1, 0.5, "NB")
    core.via2(x_n1_riser, y_ms1, "N1")
    core.via2(x_n1_riser, y_ms14, "N1")
    core.box(METAL2, ms1.stripe(1) - 0.145, y_ms14 - STRAP / 2, ms14.stripe(1), y_ms14 + STRAP / 2, "NB")
    core.riser(ms1.stripe(1), y_ms14, y_nb, "NB")
    core.via2(ms1.stripe(1), y_ms1, "NB")
    ms14.gate_bar("PD", extend_left=1.3)
    x_pd_ms14 = ms14.x - 0.6
    core.riser(x_pd_ms14, ms14.gate_pad(x_pd_ms14, "PD"), y_pd, "PD")

    # let NZ follow N1 in hold, through NS
    y_ms12 = strap([ms12], 0, 0.5, "N1")
    core.via2(ms12.stripe(0), y_ms12, "N1")
    core.box(METAL2, ms12.stripe(1) - 0.145, y_ms12 - STRAP / 2, ms11.stripe(0) + 0.145, y_ms12 + STRAP / 2, "NS")
    ms12.strap_vias(1, 0.5)
    ms11.strap_vias(0, 0.5)
    y_ms11 = strap([ms11], 1, 0.5, "NZ")
    core.riser(ms11.stripe(1), y_ms11, y_nz, "NZ")
    core.track(ms11.stripe(1), x_well8 + 0.5, y_nz, "NZ")

    # pull TAIL to VSS in hold
    y_ms7 = strap([ms7], 0, 0.5, "TAIL")
    strap([ms7], 1, 0.5, "VSS")
    core.jumper(ms7.stripe(0), y_ms7, y_tail_c, "TAIL")
    core.riser(ms7.stripe(1), y_ms7, y_vss_low, "VSS")

    # join XM15 to NB in hold
    # NH drops from the XM15 strap straight onto MS8. When a narrower M5 moves XM15 left of
    # MS8, NH hops the rest of the way in Metal4 at the height of the VFB track, right of its end.
    y_ms8 = strap([ms8], 0, 0.5, "NB")
    strap([ms8], 1, 0.5, "NH")
    core.riser(ms8.stripe(0), y_ms8, y_nb, "NB")
    x_nh = min(ms8.stripe(1), m15.stripe(m15.ng))
    core.riser(x_nh, y_nh_b, y_vfb, "NH")
    core.track(x_nh, ms8.stripe(1), y_vfb, "NH")
    core.riser(ms8.stripe(1), y_ms8, y_vfb, "NH")

    # join G to NZ
    y_ms2 = strap([ms2], 0, 0.5, "NZ")
    strap([ms2], 1, 0.5, "G")
    core.riser(ms2.stripe(0), y_ms2, y_nz, "NZ")
    core.riser(ms2.stripe(1), y_ms2, y_gate, "G")

    # open M10's drain from G
    y_ms9 = strap([ms9], 0, 0.5, "G")
    strap([ms9], 1, 0.5, "GD")
    core.riser(ms9.stripe(0), y_ms9, y_gate, "G")
    core.track(m13.stripe(1), ms9.stripe(0), y_gate, "G")
    core.track(x_gd, ms9.stripe(1), y_gd, "GD")

    # short NZ to VOUT, with VOUT taken up to the M7 strap
    y_nz_s3 = strap([ms3], 0, 0.25, "NZ")
    y_out_s3 = strap([ms3], 1, 0.75, "VOUT")
    core.riser(ms3.stripe(0), y_nz_s3, y_nz, "NZ")
    core.jumper(ms3.stripe(1), y_out_s3, y_out_a, "VOUT")

    # take each switch gate to its track
    gates = [(ms1, "HOLDN"), (ms12, "PDB"), (ms11, "HOLDP"), (ms7, "HOLDP"), (ms8, "HOLDN"), (ms2, "PD"),
             (ms9, "PDB"), (ms3, "PD")]
    pads = {}
    for device, net in gates:
        device.gate_bar(net, extend_right=1.3)
        x = device.x + device.width + 0.7
        pads[device.name] = (x, device.gate_pad(x, net))
    y_holdn = pads["XMS1"][1]
    y_track = {"HOLDN": y_holdn, "HOLDP": y_holdp, "PD": y_pd, "PDB": y_pdb}
    for device, net in gates:
        x, y = pads[device.name]
        core.riser(x, y, y_track[net], net)

    # slow switches and delays below the VSS rail, right of the load copy
    # XMS10 is too tall for the switch row. It sits under XMS9, on the GD column, with XMS6
    # below it on the same VSS riser, and both take PD from the column of XMS2.
    y_caps = 2.0
    y_sinks = y_caps + finger("XMC1") + 1.3
    x_pd_column = pads["XMS2"][0]
    ms10 = mos("XMS10", ms9.stripe(1) - 0.15 - pitch("XMS10"), y_caps + finger("XMC1") - finger("XMS10"))
    ms6 = mos("XMS6", ms10.x, y_caps)
    x_holdp_devices = ms6.x + width("XMS6") + GAP
    x_holdn_devices = x_holdp_devices + width("XMC1") + 2.0
    mc1 = mos("XMC1", x_holdp_devices, y_caps)
    mc2 = mos("XMC2", x_holdn_devices, y_caps)
    mn11 = mos("XMN11", x_holdp_devices, y_sinks)
    mn13 = mos("XMN13", x_holdn_devices, y_sinks)
    core.box(TGO, x_pd_column - 0.6, y_caps - 0.6, mc2.x + width("XMC2") + 0.6, y_t1 - 0.8)

    # pull GD and NB to VSS
    y_ms6 = strap([ms6], 0, 0.5, "VSS")
    strap([ms6], 1, 0.5, "NB")
    y_ms10 = strap([ms10], 0, 0.25, "VSS")
    y_gd_10 = strap([ms10], 1, 0.75, "GD")
    core.riser(ms10.stripe(0), y_ms6, y_vss_low, "VSS")
    core.via2(ms10.stripe(0), y_ms10, "VSS")
    core.riser(ms6.stripe(1), y_ms6, y_nb, "NB")
    core.jumper(ms9.stripe(1), y_gd_10, y_ms9, "GD")
    core.vertical(ms9.stripe(1), y_ms9, y_gd, "GD")
    core.via3(ms9.stripe(1), y_gd, "GD")
    for device in (ms6, ms10):
        device.gate_bar("PD", extend_left=device.x + 0.34 - x_pd_column + 0.3)
    y_pd_6 = ms6.gate_pad(x_pd_column, "PD")
    core.via2(x_pd_column, y_pd_6, "PD")
    core.via2(x_pd_column, ms10.gate_pad(x_pd_column, "PD"), "PD")
    core.vertical(x_pd_column, y_pd_6, pads["XMS2"][1], "PD")

    # tie the gate capacitors' diffusion to VSS
    y_plate = y_caps + 0.5 * finger("XMC1")
    for device in (mc1, mc2):
        strap([device], 0, 0.5, "VSS")
        strap([device], 1, 0.5, "VSS")
        core.box(METAL2, device.stripe(0), y_plate - STRAP / 2, device.stripe(1), y_plate + STRAP / 2, "VSS")
    core.riser(mc1.stripe(0), y_plate, y_vss_low, "VSS")
    core.riser(mc2.stripe(1), y_plate, y_vss_low, "VSS")

    # sink the delay nodes from VBN
    y_sink = strap([mn11], 0, 0.5, "VSS")
    strap([mn11], 1, 0.5, "HOLDP")
    strap([mn13], 0, 0.5, "HOLDN")
    strap([mn13], 1, 0.5, "VSS")
    core.via2(mn11.stripe(0), y_sink, "VSS")
    core.riser(mn13.stripe(1), y_sink, y_vss_low, "VSS")
    mn11.gate_bar("VBN", extend_right=mn13.x - mn11.x)
    x_holdp, x_holdn = mn11.stripe(1), mn13.stripe(0)
    x_vbn_delay = (x_holdp + x_holdn) / 2
    core.riser(x_vbn_delay, mn11.gate_pad(x_vbn_delay, "VBN"), y_vbn, "VBN")

    # charge the delay nodes from VDD through PDB, in the pair well above
    mp7 = mos("XMP7", x_holdp - 0.15 - pitch("XMP7"), y_c)
    mp9 = mos("XMP9", x_holdn - 0.15 - pitch("XMP9"), y_c)
    y_pullups = strap([mp7], 0, 0.5, "VDD")
    strap([mp7], 1, 0.5, "HOLDP")
    strap([mp9], 0, 0.5, "VDD")
    strap([mp9], 1, 0.5, "HOLDN")
    for device in (mp7, mp9):
        core.riser(device.stripe(0), y_pullups, y_vdd_low, "VDD")
    mp7.gate_bar("PDB", extend_right=mp9.x - mp7.x)
    x_pdb_pad = (x_holdp + mp9.stripe(0)) / 2
    core.riser(x_pdb_pad, mp7.gate_pad(x_pdb_pad, "PDB"), y_pdb, "PDB")

    # run the delay nodes down to their capacitors
    mc1.gate_bar("HOLDP", extend_right=0.5)
    mc2.gate_bar("HOLDN", extend_left=0.5)
    for x, device, net, y_hold in ((x_holdp, mc1, "HOLDP", y_holdp), (x_holdn, mc2, "HOLDN", y_holdn)):
        core.jumper(x, device.gate_pad(x, net), y_pullups, net)
        core.via2(x, y_sink, net)
        core.via3(x, y_hold, net)

    # hold and power-down tracks
    # PDB enters from the bias above, by a Metal5 drop onto the left end of its track.
    x_pdb = m1a.x - 2.0
    core.track(pads["XMS7"][0], x_holdp, y_holdp, "HOLDP")
    core.track(pads["XMS1"][0], x_holdn, y_holdn, "HOLDN")
    core.track(x_pd_ms14, right_edge, y_pd, "PD")
    core.track(x_pdb, x_pdb_pad, y_pdb, "PDB")

    # load copy in rppd, serpentine
    x_piece = centre - piece_length / 2
    ends = []
    for k, name in enumerate(pieces):
        y = k * PIECE_PITCH + 0.5
        core.place(name, x_piece, y, rotation=-math.pi / 2)
        ends.append(y - 0.25)
    for k in range(len(pieces) - 1):
        x = x_piece + piece_length + 0.28 if k % 2 == 0 else x_piece - 0.28
        core.box(METAL1, x - 0.15, ends[k] - 0.23, x + 0.15, ends[k + 1] + 0.23)
    x_nb_end = x_piece - 0.28
    core.via1(x_nb_end, ends[0], "NB")
    core.riser(x_nb_end, ends[0], y_nb, "NB")
    core.track(x_nb_end, right_edge - 1.0, y_nb, "NB")
    x_vss_end = x_piece - 3.0 if len(pieces) % 2 == 0 else x_piece + piece_length + 3.0
    x_last = x_piece - 0.28 if len(pieces) % 2 == 0 else x_piece + piece_length + 0.28
    core.box(METAL1, min(x_last, x_vss_end) - 0.15, ends[-1] - 0.15, max(x_last, x_vss_end) + 0.15, ends[-1] + 0.15)
    core.via1(x_vss_end, ends[-1], "VSS")
    core.riser(x_vss_end, ends[-1], y_vss_low, "VSS")
    core.link(right_edge - 1.0, y_nb_b, y_nb, "NB")

    # short the last pieces in LP
    # XMSL sits left of the serpentine, level with the joint of its drain node, and takes
    # LP from a track that runs to the right edge beside PD.
    drain = devices["XMSL"]["nodes"][0]
    joint = [k for k, name in enumerate(pieces) if devices[name]["nodes"][1] == drain]
    if not joint or joint[0] % 2 == 0:
        raise SystemExit(f"layout: XMSL's drain {drain} is not a joint on the left of the load copy")
    x_joint = x_piece - 0.28
    y_joint = (ends[joint[0]] + ends[joint[0] + 1]) / 2
    msl = mos("XMSL", x_joint - 3.3 - 0.15 - pitch("XMSL"), y_joint - finger("XMSL") / 2)
    core.box(TGO, msl.x - 1.6, msl.y - 0.6, msl.x + msl.width + 0.6, msl.top + 1.1)
    y_msl = strap([msl], 0, 0.5, "VSS")
    strap([msl], 1, 0.5, drain)
    core.box(METAL2, msl.stripe(1), y_msl - STRAP / 2, x_joint, y_msl + STRAP / 2, drain)
    core.via1(x_joint, y_msl, drain)
    core.riser(msl.stripe(0), y_msl, y_vss_low, "VSS")
    msl.gate_bar("LP", extend_left=1.3)
    x_lp = msl.x - 0.6
    core.riser(x_lp, msl.gate_pad(x_lp, "LP"), y_lp, "LP")
    core.track(x_lp, right_edge, y_lp, "LP")

    # stub TAIL up to Metal4 on its jumper
    x_tail = m5.stripe(1)
    core.via3(x_tail, y_tail_b, "TAIL")

    # take VOUT from the M7 strap to the top edge, under Cc
    x_out_top = m7.stripe(m7.ng - 1)
    y_out_top = y_top + 0.3
    core.riser(x_out_top, y_out_a, y_out_top, "VOUT")
    core.box(METAL4, x_out_top - 0.3, y_out_top - 0.3, x_out_top + 0.3, y_top + 0.8, "VOUT")

    # ports
    ports = [("VDD", left_edge + 3.0, y_vdd_top), ("VSS", left_edge, y_vss_low), ("VIN", left_edge, y_vin),
             ("VFB", left_edge, y_vfb), ("VOUT", left_edge, y_vout), ("VOUT", x_out_top, y_top + 0.5),
             ("VBP", left_edge, y_vbp), ("NZ", right_edge, y_nz), ("VBN", right_edge, y_vbn),
             ("PD", right_edge, y_pd), ("LP", right_edge, y_lp), ("PDB", x_pdb, y_pdb), ("N1", x_n1_6, y_n1),
             ("NB", x_nb_end, y_nb), ("G", x_g8, y_gate), ("GD", x_gd, y_gd), ("TAIL", x_tail, y_tail_b)]
    for net, x, y in ports:
        add_pin(core.cell, net, x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    # write
    core.check_shorts()
    library = gdstk.Library("ibazero", unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    width_um = right_edge - left_edge
    print(f"layout: wrote {output}, {width_um:.1f} x {y_top:.1f} um")


def add_pin(cell, net, x0, y0, x1, y1):
    """Metal4 pin box with its label at the centre."""
    pin, text = PIN
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin[0], datatype=pin[1]))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


def tie_stack(core, x, y, net):
    """Via1 to Via3 on a tap strip, onto its rail."""
    core.via1(x, y, net)
    core.via2(x, y, net)
    core.via3(x, y, net)


def place_ntap(core, x, y, master):
    core.place(master, x, y)


def make_masters(schematic, folder):
    """Ask KLayout for every PCell the floorplan places."""
    devices = read_schematic(schematic)
    request = []
    for name, device in devices.items():
        params = device["params"]
        if device["model"] in ("sg13_hv_pmos", "sg13_hv_nmos"):
            pcell = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
            request.append({"name": name, "pcell": pcell,
                            "params": {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")}})
        elif device["model"] == "rppd":
            request.append({"name": name, "pcell": "rppd",
                            "params": {"w": params["w"], "l": params["l"], "b": "0"}})
    for name, pcell, params in TAPS:
        request.append({"name": name, "pcell": pcell, "params": params})
    return make_pcells(request, folder, "core")


def make_pcells(request, folder, what):
    """Run the KLayout PCell script on a request and return the GDS of its masters."""
    folder.mkdir(parents=True, exist_ok=True)
    request_path = folder / "pcells.json"
    request_path.write_text(json.dumps(request, indent=1))
    masters_path = folder / "pcells.gds"
    masters_path.unlink(missing_ok=True)

    # The kit's PCell library writes preprocessed modules under fixed names in the temporary
    # folder, so two KLayout runs at once (the fault builds of a sign-off run) share files
    # and one fails. Each run gets a temporary folder of its own.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch.resolve()))
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-rd", f"request={request_path}", "-rd", f"output={masters_path}",
               "-r", str(Path(__file__).with_name("pcells.py"))]
    print(f"layout: making {len(request)} {what} PCells in KLayout")
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not masters_path.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("layout: KLayout PCell run failed")
    return masters_path


TAPS = [("PTAP", "ptap1", {"w": "5u", "l": "1u"}),
        ("NTAP", "ntap1", {"w": "5u", "l": "1u"}),
        ("NTAPV", "ntap1", {"w": "1u", "l": "4u"})]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="design/core.spice")
    parser.add_argument("--out", default="build/gds/core.gds")
    arguments = parser.parse_args()
    output = Path(arguments.out)
    masters = make_masters(arguments.schematic, output.parent / "pcells")
    build(arguments.schematic, masters, output)


if __name__ == "__main__":
    main()
