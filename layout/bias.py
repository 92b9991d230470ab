"""ibazero bias layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import (METAL1, METAL2, METAL4, NWELL, TGO, VIA1, Core, Mos, add_pin, make_pcells, parse_value,  # noqa: E402
                  pcell_width, read_schematic)

PREFIX = "bias_"
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# pitches
GAP = 1.0
ROW_GAP = 1.2
TRACK = 0.7
LINK = 0.9
RAIL = 1.0
STRAP = 0.30
TAP = 1.0
SWITCH_GAP = 1.12

SWITCHES = ("XMN8", "XMN9", "XMN10", "XMI2")
ARRAY = [["XMD1", "XMN2A", "XMN2B", "XMN2C", "XMD2"],
         ["XMD3", "XMN2D", "XMN1", "XMN2E", "XMD4"],
         ["XMD5", "XMN2F", "XMN2G", "XMN2H", "XMD6"]]


class Bias(Core):
    """The drawn cell, on the wiring helpers of the core."""

    def __init__(self, masters):
        super().__init__(masters)
        self.cell.name = "bias"

    def drop(self, x, y, net):
        """Via2 and via3 stacked, from an M2 pad onto an M4 track."""
        self.via2(x, y, net)
        self.via3(x, y, net)

    def strap(self, stripes, y, net):
        """Via1 on stripes of one or more devices at one height, joined in M2."""
        xs = []
        for device, indices in stripes:
            for index in indices:
                x = device.stripe(index)
                self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                xs.append(x)
        self.box(METAL2, min(xs) - 0.145, y - STRAP / 2, max(xs) + 0.145, y + STRAP / 2, net)
        return xs

    def lift(self, device, index, y, y_track, net):
        """Via1 on one stripe, then in M3 to an M4 track, stacked where the track is at that height."""
        self.strap([(device, [index])], y, net)
        if abs(y_track - y) < 1e-6:
            self.drop(device.stripe(index), y, net)
        else:
            self.riser(device.stripe(index), y, y_track, net)


def even(device):
    return range(0, device.ng + 1, 2)


def odd(device):
    return range(1, device.ng + 1, 2)


def build(devices, masters_path, output, floorplan):
    masters = {cell.name[len(PREFIX):]: cell for cell in gdstk.read_gds(masters_path).cells
               if cell.name.startswith(PREFIX)}
    bias = Bias(masters)

    def mos(name, x, y):
        return Mos(bias, name, devices[name], x, y)

    # place the pair array and its ring
    # The gap between units is one finger pitch less the diffusion ends, so the gates of a
    # row stay on one pitch and the ring rows run under every one of them.
    pitch = parse_value(devices["XMN1"]["params"]["l"]) + 0.38
    finger = finger_of(devices, "XMN1")
    array_gap = pitch - 0.3
    x_array = floorplan["x_array"]
    y_tap_low = floorplan["y_tap_low"]
    y_ring_low = y_tap_low + TAP + 0.6
    ring = finger_of(devices, "XMD7")
    y_rows = [y_ring_low + ring + ROW_GAP + k * (finger + ROW_GAP) for k in range(3)]
    y_ring_high = y_rows[2] + finger + ROW_GAP
    y_tap_high = y_ring_high + ring + 1.1

    rows = []
    for names, y in zip(ARRAY, y_rows):
        placed, x = {}, x_array
        for name in names:
            placed[name] = mos(name, x, y)
            x += placed[name].width + array_gap
        rows.append(placed)
    ring_low = mos("XMD7", x_array, y_ring_low)
    ring_high = mos("XMD8", x_array, y_ring_high)
    x_array_end = ring_low.x + ring_low.width
    if abs(x - array_gap - x_array_end) > 1e-6:
        raise SystemExit("the ring rows do not span the pair array")
    column_a = [rows[k][ARRAY[k][1]] for k in range(3)]
    column_c = [rows[k][ARRAY[k][3]] for k in range(3)]
    xmn1 = rows[1]["XMN1"]

    # place the right column
    x_right = floorplan["x_right"]
    x_column = floorplan["x_column"]
    x_cell = floorplan["x_cell"]
    xrs_length = parse_value(devices["XRS"]["params"]["l"])
    bias.place("XRS", x_right, y_rows[0])
    xmn3 = mos("XMN3", x_column, y_rows[0])
    xmn4 = mos("XMN4", xmn3.x + xmn3.width + GAP, y_rows[0])
    xmn6 = mos("XMN6", x_column, y_rows[1])
    xmn7 = mos("XMN7", x_right, y_rows[2])
    xmn5 = mos("XMN5", x_column, y_rows[2])
    y_switch = xmn5.top + 2.2
    switches = []
    x = x_right
    for name in SWITCHES:
        switches.append(mos(name, x, y_switch))
        x += switches[-1].width + SWITCH_GAP
    y_switch_tracks = {net: y_switch + 2.1 + k * TRACK for k, net in enumerate(("gate", "start", "VBN", "PDB", "PD"))}

    # place the low-power column
    # XRA stands beside XRS with its RSL end at the bottom, next to XML. XMLD2 ends flush
    # with XMLD3, so LS runs straight up between their outer stripes. XMLI2 sits above
    # XMLD3 with its source stripe on XMLF2's VSS riser, and XMLS on the LPG spine level
    # with XMLI2's LPB strap.
    x_ra = floorplan["x_resistor"]
    x_low = floorplan["x_low_power"]
    x_lp = floorplan["x_lp"]
    x_lpg = x_low + 1.5
    xra_length = parse_value(devices["XRA"]["params"]["l"])
    y_ra = y_tap_low + TAP + 1.3
    bias.place("XRA", x_ra, y_ra)
    xml = mos("XML", x_low, y_tap_low + TAP + 1.0)
    xmlc = mos("XMLC", x_low, xml.top + 1.5)
    xmld1 = mos("XMLD1", x_low, xmlc.top + 1.5)
    y_ld = xmld1.y + 0.25 * xmld1.finger
    y_lpg = xmld1.y + 0.75 * xmld1.finger
    xmld3 = mos("XMLD3", x_low, y_switch_tracks["VBN"] - 0.31 - finger_of(devices, "XMLD3"))
    x_low_end = x_low + xmld3.width
    xmld2 = mos("XMLD2", x_low_end - pcell_width(devices["XMLD2"]["params"]), y_ld - finger_of(devices, "XMLD2") / 2)
    xmlf1 = mos("XMLF1", xmld1.x + xmld1.width + GAP, y_lpg - finger_of(devices, "XMLF1") / 2)
    xmlf2 = mos("XMLF2", xmlf1.stripe(1) + 0.15 - pcell_width(devices["XMLF2"]["params"]), xmld2.top + 1.5)
    xmli2 = mos("XMLI2", xmlf2.stripe(0) + 0.15 - pcell_width(devices["XMLI2"]["params"]), xmld3.top + 1.5)
    y_lpb_low = xmli2.y + 0.5 * xmli2.finger
    xmls = mos("XMLS", x_lpg - 0.15, y_lpb_low - 0.5 * finger_of(devices, "XMLS"))

    # place the pmos band
    y_well = y_tap_high + TAP + 0.8
    xmp4 = mos("XMP4", x_array + 0.2, y_well + 0.7)
    y_mirror = xmp4.top + 1.5
    mirror, x = {}, x_array + 0.2
    for name in ("XMD9", "XMP2", "XMP1", "XMP3", "XMD10"):
        mirror[name] = mos(name, x, y_mirror)
        x += mirror[name].width + GAP
    xmp1, xmp2, xmp3 = mirror["XMP1"], mirror["XMP2"], mirror["XMP3"]
    y_mirror_top = xmp1.top
    x_links = xmn1.stripe(5) + 1.37
    x_switch = x_links + 6 * LINK + 1.7
    xmi1 = mos("XMI1", x_switch, y_mirror_top - finger_of(devices, "XMI1"))
    xmp5 = mos("XMP5", xmi1.x + xmi1.width + GAP, y_mirror_top - finger_of(devices, "XMP5"))
    xmp6 = mos("XMP6", xmp5.x + xmp5.width + 1.2, y_mirror_top - finger_of(devices, "XMP6"))
    xmlu = mos("XMLU", xmp4.x + xmp4.width + GAP, xmp4.y)
    y_lpg_hold = xmlu.top + 2.0
    xmli1 = mos("XMLI1", x_low_end - 2.5, y_lpg_hold)
    xmlp1 = mos("XMLP1", xmli1.x - GAP - pcell_width(devices["XMLP1"]["params"]), y_lpg_hold)
    y_ntap = y_mirror_top + 1.3
    y_top = y_ntap + TAP + 0.62

    # space the links from the pins up into the pmos band
    link = {net: x_links + k * LINK for k, net in enumerate(("VBP", "VBN", "PD"))}
    link.update({net: link["PD"] + (k + 1) * TRACK for k, net in enumerate(("cascode", "start", "PDB"))})
    link["VDD"] = link["PDB"] + LINK
    y_pin = 0.3

    # set the tracks, bottom up
    y_vss_low = y_tap_low + TAP / 2
    y_vss_high = y_tap_high + TAP / 2
    y_vdd = y_ntap + TAP / 2
    y_gate_a = y_rows[0] + 1.0
    y_cascode_a = y_rows[0] + 4.5
    y_drain = y_rows[0] + 0.75 * finger
    y_vbp_a = y_rows[0] + 0.92 * finger
    y_degen = y_rows[0] + xrs_length + 0.28
    y_start_b = y_rows[1] + 0.75 * finger
    y_gate_b = y_rows[1] + finger + 0.31
    y_vbp_c = xmn7.y + xmn7.finger / 2
    y_start_c = xmn7.top + 0.31
    y_vbn_c = xmn5.y + 0.75 * xmn5.finger
    y_band = {"start": xmp4.y + xmp4.finger / 2, "cascode": xmp4.top + 1.0, "VBN": xmp4.top + 1.8,
              "pullup": xmp4.top + 3.2, "PDB": xmp4.top + 3.9, "VBP": xmp4.top + 4.6, "PD": y_mirror_top + 0.31}

    # draw wells, oxide, ties and rails
    bias.box(NWELL, x_array - 0.5, y_well, x_cell - 1.0, y_top)
    # Keep the thick oxide off both source resistors, because the kit's LVS deck does not
    # extract a poly resistor under it.
    oxide = gdstk.rectangle((0.0, y_tap_low - 0.5), (x_cell, y_top + 0.4))
    holes = [gdstk.rectangle((x_right - 0.8, y_rows[0] - 1.3), (x_column - 0.55, y_rows[0] + xrs_length + 1.5)),
             gdstk.rectangle((x_ra - 0.8, y_ra - 0.9), (x_low - 0.55, y_ra + xra_length + 0.9))]
    for polygon in gdstk.boolean(oxide, holes, "not", layer=TGO[0], datatype=TGO[1]):
        bias.cell.add(polygon)
    bias.place("PTAP", floorplan["x_ptap"], y_tap_low)
    bias.place("PTAP", floorplan["x_ptap"], y_tap_high)
    bias.place("NTAP", floorplan["x_ntap"], y_ntap)
    bias.track(0.2, x_cell - 0.2, y_vss_low, "VSS", RAIL)
    bias.track(0.2, x_cell - 0.2, y_vss_high, "VSS", RAIL)
    bias.track(0.2, x_cell - 0.2, y_vdd, "VDD", RAIL)
    x_ra_centre = x_ra + parse_value(devices["XRA"]["params"]["w"]) / 2
    for x in (3.0, 15.0, 33.0, 41.0, x_ra_centre, x_low + 7.0):
        for y in (y_vss_low, y_vss_high):
            bias.via1(x, y, "VSS")
            bias.drop(x, y, "VSS")
    for x in (3.0, 20.0, 40.0, 48.0, x_low + 5.0):
        bias.via1(x, y_vdd, "VDD")
        bias.drop(x, y_vdd, "VDD")

    # short the ring to the substrate ties
    for device in (ring_low, ring_high, *(row[ARRAY[k][0]] for k, row in enumerate(rows)),
                   *(row[ARRAY[k][4]] for k, row in enumerate(rows))):
        device.short("VSS")
    for x in (ring_low.stripe(0), ring_low.stripe(ring_low.ng)):
        bias.box(METAL1, x - 0.08, y_tap_low + 0.5, x + 0.08, y_tap_high + 0.5)
    bias.box(METAL1, ring_low.stripe(0) - 0.08, y_tap_low + 0.8, ring_low.stripe(ring_low.ng) + 0.08, y_tap_low + 1.2)
    for index in range(ring_low.ng + 1):
        x = ring_low.stripe(index)
        bias.box(METAL1, x - 0.08, y_tap_low + 0.8, x + 0.08, ring_low.y + 0.1)
    bias.box(METAL1, ring_high.stripe(0) - 0.08, ring_high.top + 0.20, ring_high.stripe(ring_high.ng) + 0.08,
             y_tap_high + 0.1)

    # strap the pair, sources low and drains high
    for k, row in enumerate(rows):
        units = [row[name] for name in ARRAY[k][1:4]]
        y_source = units[0].y + 0.25 * finger
        y_drain_row = units[0].y + 0.75 * finger
        if k == 1:
            for device in units:
                source, drain = ("VSS", "gate") if device is xmn1 else ("degen", "drain")
                bias.strap([(device, even(device))], y_source, source)
                bias.strap([(device, odd(device))], y_drain_row, drain)
        else:
            bias.strap([(device, even(device)) for device in units], y_source, "degen")
            bias.strap([(device, odd(device)) for device in units], y_drain_row, "drain")
        units[0].gate_bar("gate", extend_right=units[2].x - units[0].x)
        for device in units[1:]:
            device.gate_bar("gate")

    # join degen and drain in columns mirrored about the centre
    for devices_column, degen_index, drain_index in ((column_a, 2, 3), (column_c, 6, 5)):
        x_degen = devices_column[0].stripe(degen_index)
        x_drain = devices_column[0].stripe(drain_index)
        for device in devices_column:
            bias.via2(x_degen, device.y + 0.25 * finger, "degen")
            bias.via2(x_drain, device.y + 0.75 * finger, "drain")
        bias.vertical(x_degen, column_a[0].y + 0.25 * finger, column_a[2].y + 0.25 * finger, "degen")
        bias.vertical(x_drain, column_a[0].y + 0.75 * finger, column_a[2].y + 0.75 * finger, "drain")
    x_degen_c = column_c[0].stripe(6)
    x_drain_c = column_c[0].stripe(5)

    # run the gate lines through the centre unit
    x_gates = (xmn1.stripe(3), xmn1.stripe(5))
    y_bars = [row[ARRAY[k][1]].top + 0.31 for k, row in enumerate(rows)]
    for x in x_gates:
        for k, row in enumerate(rows):
            row[ARRAY[k][1]].gate_pad(x, "gate")
            bias.via2(x, y_bars[k], "gate")
        bias.via2(x, xmn1.y + 0.75 * finger, "gate")
    x_gate = x_gates[1]
    bias.vertical(x_gates[0], y_bars[0], y_bars[2], "gate")
    bias.vertical(x_gate, y_gate_a, y_bars[2], "gate")
    x_vss_centre = xmn1.stripe(4)
    bias.riser(x_vss_centre, xmn1.y + 0.25 * finger, y_vss_low, "VSS")

    # connect the source resistor
    x_rs = x_right + parse_value(devices["XRS"]["params"]["w"]) / 2
    y_rsl = y_rows[0] - 0.28
    for y, net in ((y_rsl, "RSL"), (y_degen, "degen")):
        bias.via1(x_rs, y, net)
    bias.drop(x_rs, y_degen, "degen")
    bias.via3(x_degen_c, y_degen, "degen")
    bias.track(x_degen_c, x_rs, y_degen, "degen")

    # wire the cascode pair
    xmn3.gate_bar("cascode", extend_right=xmn4.x - xmn3.x)
    bias.lift(xmn3, 0, y_gate_a, y_gate_a, "gate")
    bias.via3(x_gate, y_gate_a, "gate")
    bias.track(x_gate, xmn3.stripe(0), y_gate_a, "gate")
    bias.lift(xmn3, 1, y_cascode_a, y_cascode_a, "cascode")
    xmn3.gate_pad(xmn3.stripe(1), "cascode")
    bias.box(METAL2, xmn3.stripe(1) - 0.145, y_cascode_a, xmn3.stripe(1) + 0.145, xmn3.top + 0.31, "cascode")
    bias.track(link["cascode"], xmn3.stripe(1), y_cascode_a, "cascode")
    bias.lift(xmn4, 0, y_drain, y_drain, "drain")
    bias.via3(x_drain_c, y_drain, "drain")
    bias.track(x_drain_c, xmn4.stripe(0), y_drain, "drain")
    bias.lift(xmn4, 1, y_vbp_a, y_vbp_a, "VBP")
    bias.track(link["VBP"], xmn4.stripe(1), y_vbp_a, "VBP")

    # wire the start-up sense
    bias.strap([(xmn6, even(xmn6))], y_rows[1] + 0.25 * finger, "VSS")
    bias.riser(xmn6.stripe(xmn6.ng), y_rows[1] + 0.25 * finger, y_vss_low, "VSS")
    bias.strap([(xmn6, odd(xmn6))], y_start_b, "start")
    bias.drop(xmn6.stripe(1), y_start_b, "start")
    bias.track(link["start"], xmn6.stripe(1), y_start_b, "start")
    xmn6.gate_bar("gate")
    x_gate_6 = xmn6.gate_centre(1)
    xmn6.gate_pad(x_gate_6, "gate")
    bias.drop(x_gate_6, y_gate_b, "gate")
    bias.via3(x_gate, y_gate_b, "gate")
    bias.track(x_gate, x_gate_6, y_gate_b, "gate")

    # wire the kick device
    bias.lift(xmn7, 0, y_vbp_c, y_vbp_c, "VBP")
    bias.track(link["VBP"], xmn7.stripe(0), y_vbp_c, "VBP")
    bias.strap([(xmn7, [1])], y_vbp_c, "gate")
    bias.via2(xmn7.stripe(1), y_vbp_c, "gate")
    bias.vertical(xmn7.stripe(1), y_vbp_c, y_gate_b, "gate")
    bias.via3(xmn7.stripe(1), y_gate_b, "gate")
    xmn7.gate_bar("start")
    x_kick = xmn7.gate_centre(0)
    xmn7.gate_pad(x_kick, "start")
    bias.drop(x_kick, y_start_c, "start")
    bias.track(link["start"], x_kick, y_start_c, "start")

    # wire the VBN diode, its source through the sense strap
    y_vss_5 = xmn5.y + 0.25 * xmn5.finger
    bias.strap([(xmn5, [0])], y_vss_5, "VSS")
    bias.via2(xmn5.stripe(0), y_vss_5, "VSS")
    bias.via2(xmn5.stripe(0), y_rows[1] + 0.25 * finger, "VSS")
    bias.vertical(xmn5.stripe(0), y_rows[1] + 0.25 * finger, y_vss_5, "VSS")
    bias.lift(xmn5, 1, y_vbn_c, y_vbn_c, "VBN")
    bias.track(link["VBN"], xmn5.stripe(1), y_vbn_c, "VBN")
    xmn5.gate_bar("VBN", extend_right=0.6)
    xmn5.gate_pad(xmn5.stripe(1), "VBN")
    bias.box(METAL2, xmn5.stripe(1) - 0.145, y_vbn_c, xmn5.stripe(1) + 0.145, xmn5.top + 0.31, "VBN")

    # wire the nmos switches and the inverter's pull-down
    y_switch_vss = y_switch + 0.2
    y_switch_drain = y_switch + 0.8
    bias.strap([(device, [0]) for device in switches], y_switch_vss, "VSS")
    bias.riser(switches[0].stripe(0), y_switch_vss, y_vss_high, "VSS")
    for device, net in zip(switches, ("gate", "start", "VBN", "PDB")):
        bias.lift(device, 1, y_switch_drain, y_switch_tracks[net], net)
        x_from = x_gate if net == "gate" else link[net]
        if net == "gate":
            bias.via3(x_gate, y_switch_tracks[net], "gate")
        bias.track(x_from, device.stripe(1), y_switch_tracks[net], net)
    switches[0].gate_bar("PD", extend_right=switches[-1].x - switches[0].x)
    x_pd = (switches[2].stripe(1) + switches[3].stripe(0)) / 2
    switches[0].gate_pad(x_pd, "PD")
    bias.riser(x_pd, switches[0].top + 0.31, y_switch_tracks["PD"], "PD")
    bias.track(link["PD"], x_pd, y_switch_tracks["PD"], "PD")

    # wire the mirror row
    for name in ("XMD9", "XMD10"):
        device = mirror[name]
        device.short("VDD")
        bias.box(METAL1, device.stripe(0) - 0.08, device.top + 0.20, device.stripe(1) + 0.08, y_ntap + 0.2)
    xmp2.gate_bar("VBP", extend_right=xmp3.x - xmp2.x)
    xmp1.gate_bar("VBP")
    xmp3.gate_bar("VBP")
    y_source_mirror = y_mirror + 0.25 * xmp1.finger
    bias.strap([(device, [0]) for device in (xmp2, xmp1, xmp3)], y_source_mirror, "VDD")
    bias.riser(xmp1.stripe(0), y_source_mirror, y_vdd, "VDD")
    y_drains = y_band["VBP"]
    bias.lift(xmp1, 1, y_drains, y_drains, "VBP")
    xmp1.gate_pad(xmp1.stripe(1), "VBP")
    bias.box(METAL2, xmp1.stripe(1) - 0.145, y_drains, xmp1.stripe(1) + 0.145, xmp1.top + 0.31, "VBP")
    bias.lift(xmp2, 1, y_drains, y_band["cascode"], "cascode")
    bias.lift(xmp3, 1, y_drains, y_band["VBN"], "VBN")

    # wire the start-up pull-up
    xmp4.gate_bar("cascode")
    x_pullup_gate = xmp1.stripe(0) + 1.5
    xmp4.gate_pad(x_pullup_gate, "cascode")
    bias.riser(x_pullup_gate, xmp4.top + 0.31, y_band["cascode"], "cascode")
    bias.track(xmp2.stripe(1), link["cascode"], y_band["cascode"], "cascode")
    bias.lift(xmp4, 1, y_band["start"], y_band["start"], "start")
    bias.track(link["start"], xmp4.stripe(1), y_band["start"], "start")
    bias.lift(xmp4, 0, y_band["start"], y_band["pullup"], "pullup")

    # wire the pmos switches and the inverter's pull-up
    bias.track(xmp3.stripe(1), link["VBN"], y_band["VBN"], "VBN")
    for device in (xmi1, xmp5, xmp6):
        y_source = device.y + min(0.5, 0.25 * device.finger)
        bias.lift(device, 0, y_source, y_vdd, "VDD")
    bias.lift(xmi1, 1, y_band["PDB"], y_band["PDB"], "PDB")
    y_pullup_drain = xmp5.y + 0.5
    bias.lift(xmp5, 1, y_pullup_drain, y_band["pullup"], "pullup")
    bias.track(xmp4.stripe(0), xmp5.stripe(1), y_band["pullup"], "pullup")
    bias.lift(xmp6, 1, y_band["VBP"], y_band["VBP"], "VBP")
    bias.track(xmp1.stripe(1), xmp6.stripe(1), y_band["VBP"], "VBP")
    xmi1.gate_bar("PD", extend_right=xmp5.x - xmi1.x)
    x_pd_band = (xmi1.stripe(1) + xmp5.stripe(0)) / 2
    xmi1.gate_pad(x_pd_band, "PD")
    bias.drop(x_pd_band, y_band["PD"], "PD")
    bias.track(link["PD"], x_pd_band, y_band["PD"], "PD")
    xmp6.gate_bar("PDB", extend_right=1.16)
    x_pdb = xmp6.stripe(1) + 0.67
    xmp6.gate_pad(x_pdb, "PDB")
    bias.riser(x_pdb, y_band["PD"], y_band["PDB"], "PDB")
    bias.track(link["PDB"], x_pdb, y_band["PDB"], "PDB")

    # join RSL, XRA and the shunt XML
    y_ra_low = y_ra - 0.28
    bias.via1(x_ra_centre, y_ra_low, "RSL")
    bias.box(METAL2, x_ra_centre - 0.145, y_ra_low, x_ra_centre + 0.145, y_rsl, "RSL")
    bias.strap([(xml, odd(xml))], y_rsl, "RSL")
    bias.box(METAL2, x_rs, y_rsl - STRAP / 2, xml.stripe(1), y_rsl + STRAP / 2, "RSL")
    y_ra_high = y_ra + xra_length + 0.28
    bias.via1(x_ra_centre, y_ra_high, "VSS")
    bias.riser(x_ra_centre, y_ra_high, y_vss_high, "VSS")
    y_xml_vss = xml.y + 0.8 * xml.finger
    bias.strap([(xml, even(xml))], y_xml_vss, "VSS")
    bias.riser(xml.stripe(xml.ng), y_xml_vss, y_vss_low, "VSS")

    # tie the LPG capacitor's diffusion to VSS
    y_plate = xmlc.y + 0.5 * xmlc.finger
    bias.strap([(xmlc, [0, 1])], y_plate, "VSS")
    bias.riser(xmlc.stripe(1), y_plate, y_vss_low, "VSS")

    # run LPG up the column
    # One Metal3 spine over the left of the column takes every terminal on LPG, from
    # XML at the bottom to the charge device XMLU in the pmos band.
    y_lpg_band = xmlu.y + xmlu.finger / 2
    for device in (xml, xmlc, xmld1):
        device.gate_bar("LPG")
        bias.via2(x_lpg, device.gate_pad(x_lpg, "LPG"), "LPG")
    bias.strap([(xmld1, odd(xmld1)), (xmlf1, [0])], y_lpg, "LPG")
    bias.via2(x_lpg, y_lpg, "LPG")
    bias.vertical(x_lpg, xml.top + 0.31, y_lpg_band, "LPG")
    bias.via2(x_lpg, y_lpg_band, "LPG")
    y_lpg_label = xmld3.top + 2.0
    bias.via3(x_lpg, y_lpg_label, "LPG")
    bias.track(x_lpg, x_lpg + 1.0, y_lpg_label, "LPG")

    # wire the fast fall
    xmlf1.gate_bar("LPG", extend_left=0.4)
    xmlf1.gate_pad(xmlf1.stripe(0), "LPG")
    bias.box(METAL2, xmlf1.stripe(0) - 0.205, y_lpg, xmlf1.stripe(0) + 0.205, xmlf1.top + 0.31, "LPG")
    y_lf = xmlf2.y + 0.5 * xmlf2.finger
    bias.strap([(xmlf1, [1])], y_lpg, "LF")
    bias.strap([(xmlf2, [1])], y_lf, "LF")
    bias.box(METAL2, xmlf2.stripe(1) - 0.145, y_lf, xmlf2.stripe(1) + 0.145, y_lpg, "LF")
    bias.strap([(xmlf2, [0])], y_lf, "VSS")
    bias.riser(xmlf2.stripe(0), y_lf, y_vss_high, "VSS")

    # wire the slow fall
    bias.strap([(xmld1, even(xmld1)), (xmld2, [0])], y_ld, "LD")
    bias.strap([(xmld2, [1])], y_ld, "LS")
    y_ls = xmld3.y + 0.5 * xmld3.finger
    bias.strap([(xmld3, [1])], y_ls, "LS")
    bias.jumper(xmld2.stripe(1), y_ld, y_ls, "LS")
    bias.strap([(xmld3, [0])], y_ls, "VSS")
    bias.riser(xmld3.stripe(0), y_ls, y_vss_high, "VSS")
    xmld3.gate_bar("VBN")
    x_vbn_low = x_low + 3.0
    xmld3.gate_pad(x_vbn_low, "VBN")
    bias.drop(x_vbn_low, y_switch_tracks["VBN"], "VBN")
    bias.track(switches[2].stripe(1), x_vbn_low, y_switch_tracks["VBN"], "VBN")

    # run LP up the right edge onto the enable gates
    for device in (xmld2, xmlf2, xmli2, xmli1):
        device.gate_bar("LP", extend_right=x_lp + 0.2 - (device.x + device.width - 0.34))
        bias.via2(x_lp, device.gate_pad(x_lp, "LP"), "LP")
    bias.vertical(x_lp, y_pin, xmli1.top + 0.31, "LP")
    bias.via3(x_lp, y_pin, "LP")
    bias.box(METAL4, x_lp - 0.205, 0.0, x_lp + 0.205, y_pin + 0.205, "LP")
    add_pin(bias.cell, "LP", x_lp - 0.205, 0.0, x_lp + 0.205, y_pin + 0.205)

    # charge LPG from VBP
    bias.strap([(xmlu, [1])], y_lpg_band, "LPG")
    bias.box(METAL2, x_lpg, y_lpg_band - STRAP / 2, xmlu.stripe(1), y_lpg_band + STRAP / 2, "LPG")
    bias.lift(xmlu, 0, y_lpg_band, y_vdd, "VDD")
    xmlu.gate_bar("VBP")
    x_vbp_low = xmlu.stripe(0) + 1.2
    bias.riser(x_vbp_low, xmlu.gate_pad(x_vbp_low, "VBP"), y_band["VBP"], "VBP")
    bias.track(xmp6.stripe(1), x_vbp_low, y_band["VBP"], "VBP")

    # join LPG to LPB in power-down
    y_lpb = xmlp1.y + 0.5 * xmlp1.finger
    bias.strap([(xmlp1, [1]), (xmli1, [0])], y_lpb, "LPB")
    bias.strap([(xmlp1, [0])], y_lpb, "LPG")
    bias.box(METAL2, xmlp1.stripe(0) - 0.145, y_lpg_band, xmlp1.stripe(0) + 0.145, y_lpb, "LPG")
    xmlp1.gate_bar("PDB", extend_left=1.3)
    x_pdb_low = xmlp1.x - 0.6
    bias.riser(x_pdb_low, xmlp1.gate_pad(x_pdb_low, "PDB"), y_band["PDB"], "PDB")
    bias.track(x_pdb, x_pdb_low, y_band["PDB"], "PDB")

    # wire the LP inverter
    bias.lift(xmli1, 1, y_lpb, y_vdd, "VDD")
    bias.strap([(xmli2, [1])], y_lpb_low, "VSS")
    bias.via2(xmli2.stripe(1), y_lpb_low, "VSS")
    bias.strap([(xmls, [1]), (xmli2, [0])], y_lpb_low, "LPB")
    bias.jumper(xmli2.stripe(0), y_lpb_low, y_lpb, "LPB")

    # join LPG to LPB while the core starts
    # The start node leaves XMN9's riser on the height of the gate track, which ends at XMN8,
    # so it runs apart from the VBN track and clear of VBP and the core gate.
    bias.strap([(xmls, [0])], y_lpb_low, "LPG")
    bias.via2(x_lpg, y_lpb_low, "LPG")
    x_start_low = x_vbn_low + 0.9
    xmls.gate_bar("start", extend_right=x_start_low + 0.4 - (xmls.x + xmls.width - 0.34))
    bias.riser(x_start_low, xmls.gate_pad(x_start_low, "start"), y_switch_tracks["gate"], "start")
    bias.via3(switches[1].stripe(1), y_switch_tracks["gate"], "start")
    bias.track(switches[1].stripe(1), x_start_low, y_switch_tracks["gate"], "start")

    # draw the links and the bottom pins
    tops = {"VBP": y_band["VBP"], "VBN": y_band["VBN"], "PD": y_band["PD"], "cascode": y_band["cascode"],
            "start": y_band["start"], "PDB": y_band["PDB"], "VDD": y_vdd}
    bottoms = {"cascode": y_cascode_a, "start": y_start_b, "PDB": y_switch_tracks["PDB"]}
    taps = {"VBP": (y_vbp_a, y_vbp_c), "VBN": (y_vbn_c, y_switch_tracks["VBN"]), "PD": (y_switch_tracks["PD"],),
            "start": (y_start_c, y_switch_tracks["start"])}
    for net, x in link.items():
        y_low = bottoms.get(net, y_pin)
        bias.via3(x, y_low, net)
        bias.via3(x, tops[net], net)
        for y in taps.get(net, ()):
            bias.via3(x, y, net)
        bias.vertical(x, y_low, tops[net], net)
        if net in ("VBP", "VBN", "PD", "VDD"):
            bias.box(METAL4, x - 0.205, 0.0, x + 0.205, y_pin + 0.205, net)
            add_pin(bias.cell, net, x - 0.205, 0.0, x + 0.205, y_pin + 0.205)
    x_vss_pin = link["VDD"] + 1.7
    bias.box(METAL4, x_vss_pin - RAIL / 2, 0.0, x_vss_pin + RAIL / 2, y_vss_low, "VSS")
    add_pin(bias.cell, "VSS", x_vss_pin - RAIL / 2, 0.0, x_vss_pin + RAIL / 2, 0.5)
    x_label = link["VDD"] + 1.0
    add_pin(bias.cell, "GATE", x_label - 0.18, y_gate_a - 0.18, x_label + 0.18, y_gate_a + 0.18)
    add_pin(bias.cell, "PDB", x_label - 0.18, y_band["PDB"] - 0.18, x_label + 0.18, y_band["PDB"] + 0.18)
    x_label = x_lpg + 0.8
    add_pin(bias.cell, "LPG", x_label - 0.18, y_lpg_label - 0.18, x_label + 0.18, y_lpg_label + 0.18)

    # write
    bias.check_shorts()
    library = gdstk.Library("ibazero", unit=1e-6, precision=1e-9)
    library.add(bias.cell, *bias.cell.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = bias.cell.bounding_box()
    print(f"layout: wrote {output}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def finger_of(devices, name):
    params = devices[name]["params"]
    return parse_value(params["w"]) / int(params.get("ng", "1"))


def plan(devices):
    """Columns and tap lengths, which the PCell run needs before the floorplan."""
    x_array = 0.8
    x_right = x_array + pcell_width(devices["XMD7"]["params"]) + 1.5
    x_column = x_right + 3.0
    switches = sum(pcell_width(devices[name]["params"]) + SWITCH_GAP for name in SWITCHES) - SWITCH_GAP
    x_resistor = max(x_right + switches, x_column + pcell_width(devices["XMN6"]["params"])) + 1.5
    x_low_power = x_resistor + 3.0
    column = max(pcell_width(devices["XMLD3"]["params"]), pcell_width(devices["XMLC"]["params"]),
                 pcell_width(devices["XMLD1"]["params"]) + GAP + pcell_width(devices["XMLF1"]["params"]))
    x_lp = x_low_power + column + 0.6
    x_cell = x_lp + 0.8
    return {"x_array": x_array, "y_tap_low": 1.0, "x_right": x_right, "x_column": x_column, "x_cell": x_cell,
            "x_resistor": x_resistor, "x_low_power": x_low_power, "x_lp": x_lp,
            "x_ptap": x_array - 0.2, "ptap": x_cell - x_array - 0.1, "x_ntap": x_array + 0.2, "ntap": x_cell - x_array - 2.2}


def make_masters(devices, folder, floorplan):
    """Ask KLayout for every PCell of the bias, each named with the cell's prefix."""
    request = []
    for name, device in devices.items():
        params = device["params"]
        if device["model"] in PCELLS:
            request.append({"name": PREFIX + name, "pcell": PCELLS[device["model"]],
                            "params": {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")}})
        elif device["model"] == "rhigh":
            request.append({"name": PREFIX + name, "pcell": "rhigh",
                            "params": {"w": params["w"], "l": params["l"], "b": "0"}})
        else:
            raise SystemExit(f"layout: no PCell for {name} ({device['model']})")
    for name, pcell in (("PTAP", "ptap1"), ("NTAP", "ntap1")):
        length = floorplan[name.lower()]
        request.append({"name": PREFIX + name, "pcell": pcell, "params": {"w": f"{length:.2f}u", "l": "1u"}})
    return make_pcells(request, folder, "bias")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="design/bias.spice")
    parser.add_argument("--out", default="build/gds/bias.gds")
    arguments = parser.parse_args()
    output = Path(arguments.out)
    devices = read_schematic(arguments.schematic)
    floorplan = plan(devices)
    masters = make_masters(devices, output.parent / "pcells_bias", floorplan)
    build(devices, masters, output, floorplan)


if __name__ == "__main__":
    main()
