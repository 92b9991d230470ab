"""ibazero macro layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import METAL4, PIN, add_pin, make_pcells, read_schematic  # noqa: E402

# layers
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 4)

# pitches
TRACK = 0.36
CHANNEL_GAP = 0.32
TRACK_PITCH = 0.8
ROW_GAP = 0.6
CUT = 0.19
CUT_SPACE = 0.29
CUT_ENCLOSURE = 0.05
WIDE_SPACE = 0.6
PIN_DEPTH = 1.0
MACRO_PINS = ("VDD", "VSS", "VIN", "VFB", "VOUT", "PD", "LP")
BLOCK_NETS = ("VBP", "VBN", "PD", "PDB", "VDD", "VSS")
PROBES = {"core": ("N1", "NB", "G", "GD", "TAIL"), "bias": ("GATE", "LPG")}


def make_capacitor(width, length, folder):
    """Ask KLayout for the cmim PCell of Cc."""
    request = [{"name": "top_XCC", "pcell": "cmim", "params": {"w": width, "l": length}}]
    print(f"top: making Cc ({width} x {length})")
    return make_pcells(request, folder, "Cc")


def read_block(path, name):
    if not Path(path).is_file():
        raise SystemExit(f"top: there is no {path}, draw it first")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"top: {path} has no cell {name}")
    return cells[name], list(cells.values())


def inside(point, box):
    (x0, y0), (x1, y1) = box
    return x0 - 1e-6 <= point[0] <= x1 + 1e-6 and y0 - 1e-6 <= point[1] <= y1 + 1e-6


def read_ports(cell, origin):
    """Each port label of a block, with its pin box and the widest Metal4 under it, moved by origin."""
    def moved(box):
        return ((box[0][0] + origin[0], box[0][1] + origin[1]), (box[1][0] + origin[0], box[1][1] + origin[1]))

    pin, text = PIN
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pin]
    metal = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == METAL4]
    ports = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != text:
            continue
        point = label.origin
        pin_boxes = [box for box in boxes if inside(point, box)]
        under = [box for box in metal if inside(point, box)]
        if not pin_boxes or not under:
            raise SystemExit(f"top: label {label.text} of {cell.name} has no Metal4 pin under it")
        wire = max(under, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        ports.setdefault(label.text, []).append({"point": (point[0] + origin[0], point[1] + origin[1]),
                                                 "pin": moved(pin_boxes[0]), "wire": moved(wire)})
    return ports


class Top:
    """The top cell, with a record of its own metal by net."""

    def __init__(self):
        self.cell = gdstk.Cell("ibazero")
        self.metal = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((round(x0, 3), round(x1, 3)))
        y0, y1 = sorted((round(y0, 3), round(y1, 3)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net:
            self.metal.append((layer, x0, y0, x1, y1, net))

    def vias(self, layer, x0, y0, x1, y1):
        """Fill a landing with cuts of one size, on a 5 nm grid."""
        def places(low, high):
            room = high - low - 2 * CUT_ENCLOSURE
            count = max(1, int((room + CUT_SPACE) // (CUT + CUT_SPACE) + 1e-9))
            if room < CUT - 1e-9:
                raise SystemExit(f"top: no room for a via in {low:.3f}..{high:.3f}")
            start = (low + high) / 2 - (count * CUT + (count - 1) * CUT_SPACE) / 2
            return [round(round((start + i * (CUT + CUT_SPACE)) / 0.005) * 0.005, 3) for i in range(count)]
        for x in places(x0, x1):
            for y in places(y0, y1):
                self.box(layer, x, y, x + CUT, y + CUT)

    def drop(self, x0, x1, y_from, y_to, net, *landings):
        """Metal5 between two heights, with Via4 onto each Metal4 landing."""
        self.box(METAL5, x0, min(y_from, y_to), x1, max(y_from, y_to), net)
        for (lx0, ly0), (lx1, ly1) in landings:
            self.vias(VIA4, max(x0, lx0), ly0, min(x1, lx1), ly1)
            self.box(METAL5, max(x0, lx0), ly0, min(x1, lx1), ly1, net)

    def check_shorts(self):
        """Fail on top-level metal of two nets closer than 0.21 um."""
        for index, first in enumerate(self.metal):
            for second in self.metal[index + 1:]:
                if first[0] != second[0] or first[5] == second[5]:
                    continue
                if (first[1] < second[3] + 0.21 and second[1] < first[3] + 0.21
                        and first[2] < second[4] + 0.21 and second[2] < first[4] + 0.21):
                    raise SystemExit(f"top: {first[5]} at {first[1:5]} meets {second[5]} at {second[1:5]}")


def one(ports, net, block):
    if net not in ports:
        raise SystemExit(f"top: {block} has no port {net}")
    return ports[net][0]


def build(schematic, core_path, bias_path, output):
    capacitor = read_schematic(schematic).get("XCC")
    if capacitor is None:
        raise SystemExit(f"top: no XCC line in {schematic}")
    plus_net, minus_net = capacitor["nodes"]
    cc_w, cc_l = capacitor["params"]["w"], capacitor["params"]["l"]
    if (plus_net, minus_net) != ("NZ", "VOUT"):
        raise SystemExit(f"top: XCC joins {plus_net} and {minus_net}, the drawing expects NZ and VOUT")
    core_cell, core_cells = read_block(core_path, "core")
    bias_cell, bias_cells = read_block(bias_path, "bias")
    cc_path = make_capacitor(cc_w, cc_l, output.parent / "pcells_top")
    cc_cell, cc_cells = read_block(cc_path, "top_XCC")

    # merge the libraries
    library = gdstk.Library("ibazero", unit=1e-6, precision=1e-9)
    names = {}
    for source, cells in (("core", core_cells), ("bias", bias_cells), ("Cc", cc_cells)):
        for cell in cells:
            if cell.name in names:
                raise SystemExit(f"top: cell {cell.name} of the {source} is also in the {names[cell.name]}")
            names[cell.name] = source
            library.add(cell)
    top = Top()

    # place the core at the bottom, lower-left at the origin
    (core_x0, core_y0), (core_x1, core_y1) = core_cell.bounding_box()
    core_origin = (-core_x0, -core_y0)
    top.cell.add(gdstk.Reference(core_cell, core_origin))
    core = read_ports(core_cell, core_origin)
    width = core_x1 - core_x0
    core_top = core_y1 - core_y0

    # place the bias and Cc in one row above a routing channel
    y_low = core_top + CHANNEL_GAP + TRACK / 2
    y_high = y_low + TRACK_PITCH
    y_row = y_high + TRACK / 2 + ROW_GAP
    (bias_x0, bias_y0), (bias_x1, bias_y1) = bias_cell.bounding_box()
    bias_origin = (-bias_x0, y_row - bias_y0)
    top.cell.add(gdstk.Reference(bias_cell, bias_origin))
    bias = read_ports(bias_cell, bias_origin)
    (cc_x0, cc_y0), (cc_x1, cc_y1) = cc_cell.bounding_box()
    cc_origin = (width - 0.3 - cc_x1, y_row - cc_y0)
    top.cell.add(gdstk.Reference(cc_cell, cc_origin))
    cc_left = cc_origin[0] + cc_x0
    if cc_left < bias_origin[0] + bias_x1 + 2.0:
        raise SystemExit(f"top: the bias ({bias_x1 - bias_x0:.1f} um wide) leaves no room for Cc")
    height = max(bias_origin[1] + bias_y1, cc_origin[1] + cc_y1)
    print(f"top: core {width:.1f} x {core_top:.1f} um, bias {bias_x1 - bias_x0:.1f} x {bias_y1 - bias_y0:.1f} um,"
          f" Cc {cc_x1 - cc_x0:.1f} x {cc_y1 - cc_y0:.1f} um")

    # check that every port of a block is joined here or is a probe
    joined = set(MACRO_PINS) | set(BLOCK_NETS) | {plus_net, minus_net}
    for block, ports in (("core", core), ("bias", bias)):
        loose = sorted(set(ports) - joined - set(PROBES[block]))
        if loose:
            raise SystemExit(f"top: the {block} has ports {', '.join(loose)} that are neither joined nor probes")

    # find Cc's plates in macro coordinates
    mim = [polygon.bounding_box() for polygon in cc_cell.polygons if (polygon.layer, polygon.datatype) == (36, 0)][0]
    mim_x1 = mim[1][0] + cc_origin[0]
    bottom_plate_y = cc_origin[1] + cc_y0
    y_via = bottom_plate_y - WIDE_SPACE - 0.31
    top_plate_y = cc_origin[1] + 0.41 + 1.0

    def to_top_plate(net, x, wire):
        """Metal5 up from a core wire, TopVia1 under the plate's edge and TopMetal1 onto the top plate."""
        top.drop(x - 0.15, x + 0.15, wire[0][1], y_via, net, wire)
        top.box(METAL5, x - 0.31, y_via - 0.31, x + 0.31, y_via + 0.31, net)
        top.box(TOPVIA1, x - 0.21, y_via - 0.21, x + 0.21, y_via + 0.21)
        top.box(TOPMETAL1, x - 0.82, y_via - 0.82, x + 0.82, top_plate_y, net)

    def to_bottom_plate(net, x, wire):
        """Metal5 up from a core wire into the bottom plate."""
        top.drop(x - 0.3, x + 0.3, wire[0][1], bottom_plate_y + 0.5, net, wire)

    # take NZ from the core's right side, under Cc's corner
    nz = one(core, plus_net, "core")["wire"]
    x_nz = mim_x1 - 2.0
    if not nz[0][0] + 0.3 <= x_nz <= nz[1][0] - 0.3:
        raise SystemExit(f"top: the core's NZ wire ends at x = {nz[1][0]:.2f}, short of Cc's corner at {x_nz:.2f}")

    # take VOUT from the core's top edge, under Cc
    vout = [port["wire"] for port in core[minus_net] if port["point"][1] > core_top - 1.5]
    if not vout:
        raise SystemExit("top: the core has no VOUT pin on its top edge")
    vout = vout[0]
    x_out = (vout[0][0] + vout[1][0]) / 2
    x_risers = (x_nz - 5.6, x_nz - 4.6)
    if not (cc_left + 1.0 <= x_out <= x_risers[0] - 2.0):
        raise SystemExit(f"top: the core's top VOUT pin at x = {x_out:.2f} is not under Cc, left of the risers")

    # join the plates
    to_top_plate(plus_net, x_nz, nz)
    to_bottom_plate(minus_net, x_out, vout)

    # run VBN and PD along the channel, then down the right side onto the core's wires
    channel = sorted(("VBN", "PD"), key=lambda net: one(bias, net, "bias")["point"][0])
    for net, y_track, x_riser in zip(channel, (y_low, y_high), x_risers):
        start = one(bias, net, "bias")["pin"]
        end = one(core, net, "core")["wire"]
        if not end[0][0] + 0.3 <= x_riser <= end[1][0] - 0.3:
            raise SystemExit(f"top: the core's {net} wire does not reach x = {x_riser:.2f}")
        top.box(METAL4, start[0][0], y_track - TRACK / 2, start[1][0], start[1][1], net)
        top.box(METAL4, start[0][0], y_track - TRACK / 2, x_riser + 0.2, y_track + TRACK / 2, net)
        landing = ((x_riser - 0.2, y_track - TRACK / 2), (x_riser + 0.2, y_track + TRACK / 2))
        top.drop(x_riser - 0.2, x_riser + 0.2, y_track, end[0][1], net, landing, end)

    # drop the bias's supplies, VBP and LP straight onto the core's wires
    for net in ("VBP", "VDD", "VSS", "LP"):
        start = one(bias, net, "bias")["pin"]
        end = one(core, net, "core")["wire"]
        (x0, _), (x1, _) = start
        if not (end[0][0] <= x0 and x1 <= end[1][0]):
            raise SystemExit(f"top: the bias's {net} pin at x = {x0:.2f} is not over the core's {net} wire")
        top.drop(x0, x1, start[0][1], end[0][1], net, start, end)

    # drop PDB from its wire inside the bias onto the core's PDB pin
    # The bias has no edge pin for PDB, so Metal5 runs down over the bias from the wire under
    # its label, clear of the supply drops beside the bias's edge pins.
    start = one(bias, "PDB", "bias")["wire"]
    end = one(core, "PDB", "core")
    x_pdb = end["point"][0]
    if not start[0][0] + 0.3 <= x_pdb <= start[1][0] - 0.3:
        raise SystemExit(f"top: the core's PDB pin at x = {x_pdb:.2f} is not under the bias's PDB wire")
    top.drop(x_pdb - 0.2, x_pdb + 0.2, start[1][1], end["wire"][0][1], "PDB", start, end["wire"])

    # put the macro pins on Metal4 at the left and right edges
    for net in MACRO_PINS:
        if net not in core:
            raise SystemExit(f"top: core has no port {net}")
        edge = min(core[net], key=lambda port: min(port["wire"][0][0], width - port["wire"][1][0]))
        (x0, y0), (x1, y1) = edge["wire"]
        if x0 > 1e-6 and x1 < width - 1e-6:
            if x0 > 5.0:
                raise SystemExit(f"top: the core's {net} wire starts {x0:.2f} um from the edge")
            top.box(METAL4, 0.0, y0, x0 + 0.2, y1, net)
            x0 = 0.0
        if x0 < 1e-6:
            add_pin(top.cell, net, 0.0, y0, PIN_DEPTH, y1)
        else:
            add_pin(top.cell, net, width - PIN_DEPTH, y0, width, y1)

    # draw the boundary
    top.box(BOUNDARY, 0.0, 0.0, width, height)

    # write
    top.check_shorts()
    library.add(top.cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"top: wrote {output}, {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="design/ibazero.spice")
    parser.add_argument("--core", default="build/gds/core.gds")
    parser.add_argument("--bias", default="build/gds/bias.gds")
    parser.add_argument("--out", default="build/gds/ibazero.gds")
    arguments = parser.parse_args()
    build(arguments.schematic, Path(arguments.core), Path(arguments.bias), Path(arguments.out))


if __name__ == "__main__":
    main()
