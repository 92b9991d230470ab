"""ibazero macro abstract"""

import argparse
import re
from pathlib import Path

import gdstk

# routing layers by GDS number, with their pin and text datatypes
ROUTING = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DRAWING, PIN, TEXT = 0, 2, 25
BOUNDARY = (189, 4)

PINS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VIN": ("INPUT", "SIGNAL"),
    "VFB": ("INPUT", "SIGNAL"),
    "PD": ("INPUT", "SIGNAL"),
    "LP": ("INPUT", "SIGNAL"),
    "VOUT": ("OUTPUT", "SIGNAL"),
}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text)
    if not match:
        raise SystemExit(f"lef: cannot read size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(path, found=None):
    """Subcircuits of a deck and the decks it includes, as ports and device lines."""
    found = {} if found is None else found
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".include":
            read_subcircuits(Path(path).parent / fields[1].strip("'\""), found)
        elif head == ".subckt":
            current = fields[1].lower()
            found[current] = {"ports": [field.upper() for field in fields[2:]], "lines": []}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            found[current]["lines"].append(fields)
    return found


def gate_area(subcircuits, name, net, seen=()):
    """Gate area in um2 of every MOS whose gate is on net of subcircuit name, through the hierarchy."""
    if name in seen:
        raise SystemExit(f"lef: subcircuit {name} calls itself")
    area = 0.0
    for fields in subcircuits[name]["lines"]:
        nodes = [field.upper() for field in fields[1:] if "=" not in field]
        model = nodes.pop().lower()
        params = dict(field.split("=") for field in fields if "=" in field)
        if model in MOS_MODELS:
            if nodes[1] == net:
                area += number(params["w"]) * number(params["l"])
        elif model in subcircuits:
            for port, node in zip(subcircuits[model]["ports"], nodes):
                if node == net:
                    area += gate_area(subcircuits, model, port, seen + (name,))
    return area


def rectangles_outside(width, height, holes):
    """Rectangles that tile the macro outside the holes, band by band."""
    cuts = sorted({0.0, height} | {y for hole in holes for y in (hole[1], hole[3])})
    bands = []
    for y0, y1 in zip(cuts, cuts[1:]):
        spans = sorted((hole[0], hole[2]) for hole in holes if hole[1] < y1 - 1e-9 and hole[3] > y0 + 1e-9)
        free, x = [], 0.0
        for x0, x1 in spans:
            if x0 > x + 1e-9:
                free.append((x, x0))
            x = max(x, x1)
        if x < width - 1e-9:
            free.append((x, width))
        if bands and bands[-1][2] == free and abs(bands[-1][1] - y0) < 1e-9:
            bands[-1][1] = y1
        else:
            bands.append([y0, y1, free])
    return [(x0, y0, x1, y1) for y0, y1, free in bands for x0, x1 in free]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", default="build/lef/ibazero.lef")
    parser.add_argument("--schematic", default="design/ibazero.spice")
    arguments = parser.parse_args()

    # read the top cell
    library = gdstk.read_gds(arguments.gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"lef: expected one top cell in {arguments.gds}, found {len(tops)}")
    top = tops[0]
    boundary = [polygon.bounding_box() for polygon in top.polygons
                if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(boundary) != 1 or boundary[0][0] != (0.0, 0.0):
        raise SystemExit(f"lef: {top.name} needs one boundary box (189/4) with its lower-left at the origin")
    width, height = boundary[0][1]
    print(f"lef: {top.name} is {width:.3f} x {height:.3f} um")

    # find the pins from the labels and pin boxes of the top cell
    pins = {}
    for label in top.labels:
        if label.texttype != TEXT or label.layer not in ROUTING:
            continue
        boxes = [polygon.bounding_box() for polygon in top.polygons
                 if polygon.layer == label.layer and polygon.datatype == PIN]
        hits = [box for box in boxes
                if box[0][0] <= label.origin[0] <= box[1][0] and box[0][1] <= label.origin[1] <= box[1][1]]
        if not hits:
            raise SystemExit(f"lef: label {label.text} has no pin box under it")
        pins.setdefault(label.text, []).append((label.layer, hits[0]))
    missing = sorted(set(PINS) - set(pins))
    extra = sorted(set(pins) - set(PINS))
    if missing or extra:
        raise SystemExit(f"lef: pins missing {missing}, unexpected {extra}")

    # add up the gate area behind each input
    subcircuits = read_subcircuits(arguments.schematic)
    name = top.name.lower()
    if name not in subcircuits:
        raise SystemExit(f"lef: {arguments.schematic} has no subcircuit {top.name}")
    antenna = {net: gate_area(subcircuits, name, net) for net, (direction, _) in PINS.items() if direction == "INPUT"}
    for net, area in antenna.items():
        print(f"lef: {net} gate area {area:.2f} um2")
        if area <= 0:
            raise SystemExit(f"lef: no gate found behind {net}")

    # list the routing layers in use
    used = sorted({polygon.layer for polygon in top.copy("flat").flatten().polygons
                   if polygon.layer in ROUTING and polygon.datatype == DRAWING})

    # write
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, (direction, use) in PINS.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in antenna:
            lines.append(f"    ANTENNAGATEAREA {antenna[net]:.4f} ;")
        lines.append("    PORT")
        for layer, ((x0, y0), (x1, y1)) in pins[net]:
            lines += [f"      LAYER {ROUTING[layer]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in used:
        holes = [(x0, y0, x1, y1) for boxes in pins.values() for pin_layer, ((x0, y0), (x1, y1)) in boxes
                 if pin_layer == layer]
        lines.append(f"    LAYER {ROUTING[layer]} ;")
        for x0, y0, x1, y1 in rectangles_outside(width, height, holes):
            lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    output = Path(arguments.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(f"lef: wrote {output}, {len(pins)} pins, obstruction on {', '.join(ROUTING[layer] for layer in used)}")


if __name__ == "__main__":
    main()
