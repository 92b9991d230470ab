#!/usr/bin/env python3
"""Test layouts of the rule check"""

import math
import sys
from pathlib import Path

import gdstk

CASES = Path(__file__).resolve().parent

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def nplus(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def metal(layer, *boxes):
    return [box(layer, *corners) for corners in boxes]


# N+ area 3 um from its tie, placed apart from the metal of every case
BASE = nplus(-20, 0, -18, 1) + tie(-20, 3, -18, 4)

# Shapes of the plain cases, in um
LAYOUTS = {
    # LU.b
    "lu_pass": tie(0, 0, 1, 1) + nplus(5, 0, 20, 1),
    "lu_centre": nplus(0, 0, 30, 30) + tie(-2, -2, -1, -1) + tie(31, -2, 32, -1) + tie(-2, 31, -1, 32) + tie(31, 31, 32, 32),
    "lu_diagonal": tie(0, 0, 1, 1) + nplus(2, 2, 13, 17),
    "lu_butted": [box(ACTIV, 0, 0, 20.5, 1), box(PSD, -0.2, -0.2, 1, 1.2)],
    "lu_ntap": tie(0, 0, 1, 1) + nplus(5, 0, 20, 1) + [box(NWELL, 25, -5, 60, 6), box(ACTIV, 30, 0, 55, 1)],
    "lu_well_pplus": tie(-25, 0, -24, 1) + nplus(0, 0, 1, 1) + [box(NWELL, 3, -3, 12, 4)] + tie(5, 0, 6, 1),
    "lu_order_a": tie(0, 0, 1, 1) + nplus(0, 5, 1, 16) + nplus(5, 0, 20, 1),
    "lu_order_b": tie(0, 0, 1, 1) + nplus(5, 0, 20, 1) + nplus(0, 5, 1, 16),
    "lu_two_fail": tie(0, 0, 1, 1) + nplus(5, 0, 22, 1) + nplus(0, 5, 1, 24),
    "lu_no_tie": nplus(0, 0, 1, 1) + [box(NWELL, 3, -3, 12, 4)] + tie(5, 0, 6, 1),
    "lu_no_nplus": tie(0, 0, 1, 1) + metal(METAL2, (10, 0, 11, 5)),

    # Metal2 and Metal1 at the 1 um run class
    "m2_pass": BASE + metal(METAL2, (10, 0, 11, 5), (11.30, 1, 11.50, 3)),
    "m2_short": BASE + metal(METAL2, (10, 0, 11, 5), (11.22, 0.5, 11.42, 1.3), (11.22, 2, 11.42, 3)),
    "m2_at_width": BASE + metal(METAL2, (10, 0, 10.39, 5), (10.61, 1, 10.81, 3)),
    "m2_above_width": BASE + metal(METAL2, (10, 0, 10.40, 5), (10.62, 1, 10.82, 3)),
    "m2_sides_a": BASE + metal(METAL2, (9.50, 1, 9.70, 3), (10, 0, 11, 5), (11.26, 1, 11.46, 3)),
    "m2_sides_b": BASE + metal(METAL2, (9.54, 1, 9.74, 3), (10, 0, 11, 5), (11.30, 1, 11.50, 3)),
    "m2_above": BASE + metal(METAL2, (10, 0, 15, 1), (11, 1.20, 13, 1.40)),
    "m1_pass": BASE + metal(METAL1, (10, 0, 10.35, 5), (10.58, 1, 10.78, 3)),
    "m1_fail": BASE + metal(METAL1, (10, 0, 10.35, 5), (10.55, 1, 10.75, 3)),

    # Metal3 at the 10 um class and TopMetal2
    "m3_wide_pass": BASE + metal(METAL3, (10, 0, 22, 20), (22.7, 2, 23.2, 17)),
    "m3_wide_fail": BASE + metal(METAL3, (10, 0, 22, 20), (22.5, 2, 23, 17)),
    "m3_wide_short": BASE + metal(METAL3, (10, 0, 22, 20), (22.5, 2, 23, 10)),
    "tm2_pass": BASE + metal(TOPMETAL2, (10, 0, 16, 60), (21.5, 2, 23.5, 57)),
    "tm2_fail": BASE + metal(TOPMETAL2, (10, 0, 16, 60), (20, 2, 22, 57)),
}


def write(path, *cells):
    library = gdstk.Library("ibazero", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    print(f"wrote {path.name}")


def core(shapes):
    cell = gdstk.Cell("core")
    cell.add(*shapes)
    return cell


def build(out):
    """Write every layout into the folder out and return it."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, shapes in LAYOUTS.items():
        write(out / f"{name}.gds", core(shapes))

    # Place the N+ finger through a rotated reference, 21 um from the tie at its far end
    finger = gdstk.Cell("finger")
    finger.add(*nplus(0, 0, 1, 17))
    top = core(tie(0, 0, 1, 1))
    top.add(gdstk.Reference(finger, (5, 1), rotation=-math.pi / 2))
    write(out / "lu_fail.gds", top, finger)

    # Place the neighbour through a reference
    neighbour = gdstk.Cell("neighbour")
    neighbour.add(*metal(METAL2, (0, 0, 0.20, 2)))
    top = core(BASE + metal(METAL2, (10, 0, 11, 5)))
    top.add(gdstk.Reference(neighbour, (11.20, 1)))
    write(out / "m2_fail.gds", top, neighbour)

    # Draw the wide line and its neighbour as two overlapping parts each, one of them clockwise
    clockwise = [gdstk.Polygon([(x0, y0), (x0, y1), (x1, y1), (x1, y0)], layer=METAL2[0], datatype=METAL2[1])
                 for x0, y0, x1, y1 in ((10, 2, 11, 5), (11.20, 2.5, 11.40, 4))]
    write(out / "m2_clockwise.gds", core(BASE + metal(METAL2, (10, 0, 11, 3), (11.20, 1, 11.40, 3)) + clockwise))

    # Cut a hole into a wide ring and put an island inside it
    ring = gdstk.boolean(box(METAL2, 10, 0, 20, 10), box(METAL2, 12, 2, 18, 8), "not", layer=METAL2[0], datatype=METAL2[1])
    write(out / "m2_hole.gds", core(BASE + ring + metal(METAL2, (12.2, 4, 12.4, 6))))

    # Slant one edge of a Metal2 line
    slanted = gdstk.Polygon([(10, 0), (11, 0), (12, 5), (10, 5)], layer=METAL2[0], datatype=METAL2[1])
    write(out / "slanted.gds", core(BASE + [slanted]))

    # Write two top cells, a failing one named core and a passing one named spare
    spare = gdstk.Cell("spare")
    spare.add(*BASE, *metal(METAL2, (10, 0, 11, 5), (11.30, 1, 11.50, 3)))
    write(out / "two_tops.gds", core(LAYOUTS["lu_two_fail"]), spare)

    # Write a library with no cell
    write(out / "empty.gds")

    # Garble a file as text and cut a good file short
    (out / "garbled_text.gds").write_bytes(b"HEADER 600 BGNLIB core not a stream file\n" * 20)
    print("wrote garbled_text.gds")
    content = (out / "m2_pass.gds").read_bytes()
    (out / "garbled_truncated.gds").write_bytes(content[:len(content) // 2 + 3])
    print("wrote garbled_truncated.gds")
    return out


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else CASES.parents[1] / "build" / "layouts"
    build(out)


if __name__ == "__main__":
    main()
