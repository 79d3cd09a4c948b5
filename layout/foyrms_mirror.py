#!/usr/bin/env python3
"""Common-centroid layout of the output and feedback mirror foyrms_mirror in IHP SG13G2 thick-oxide devices."""

import pathlib
import sys

import gdstk

from primitives import (ACTIV, CONT, CONT_SIZE, GRID, M1_W, METAL1, NBL_INSET, NBULAY, NWELL, RING, TEXT, WALL,
                        Drawing, alternate, band_height, dummy, group, island, snap, write_gds)
import primitives

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/foyrms_mirror.spice"
OUT = ROOT / "build/gds/foyrms_mirror.gds"
CELL = "foyrms_mirror"

# Sizes: finger width and length (um), fingers in a unit, units in a device.
# The schematic's w is their product and its ng is fingers times units.
SIZES = {
    "XREF": (1.6, 10.0, 1, 1),          # each segment of the reference unit
    "XRMS": (1.6, 10.0, 1, 40),         # each segment of XRMS, XDIV2 and XDIV2C
    "XDIV": (1.6, 10.0, 1, 20),         # each segment of XDIV and XDIVC
    "XFLOOR": (0.8, 10.0, 1, 10),
    "XDIV2_FLOOR": (0.8, 10.0, 1, 2),
    "XDIV_FLOOR": (0.8, 10.0, 1, 1),
    "XREF_CAS": (8.0, 2.0, 1, 1),
    "XRMS_CAS": (10.0, 2.0, 32, 1),     # XRMS_CAS, XDIV2_CAS
    "XDIV_CAS": (10.0, 2.0, 16, 1),
}
TABLE_OF = {
    "XrefA": "XREF", "XrefB": "XREF",
    "XrmsA": "XRMS", "XrmsB": "XRMS", "Xdiv2A": "XRMS", "Xdiv2B": "XRMS", "Xdiv2cA": "XRMS", "Xdiv2cB": "XRMS",
    "XdivA": "XDIV", "XdivB": "XDIV", "XdivcA": "XDIV", "XdivcB": "XDIV",
    "Xfloor": "XFLOOR", "Xdiv2_floor": "XDIV2_FLOOR", "Xdiv_floor": "XDIV_FLOOR",
    "Xref_cas": "XREF_CAS", "Xrms_cas": "XRMS_CAS", "Xdiv2_cas": "XRMS_CAS", "Xdiv_cas": "XDIV_CAS",
}
PORTS = ["VDD", "VSS", "IF", "IFLOOR", "NCAS", "IRMS", "IDIV2", "IDIV", "IFC"]

# unit groups: size key, gate, node between the segments, drain
UNITS = {
    "ref": ("XREF", "IF", "ref_seg", "ref_mid"),
    "rms": ("XRMS", "IF", "rms_seg", "rms_mid"),
    "div2": ("XRMS", "IF", "div2_seg", "div2_mid"),
    "div": ("XDIV", "IF", "div_seg", "div_mid"),
    "div2c": ("XRMS", "IFC", "div2c_seg", "div2_mid"),
    "divc": ("XDIV", "IFC", "divc_seg", "div_mid"),
}
FLOORS = {
    "floor": ("XFLOOR", "IFLOOR"),
    "div2_floor": ("XDIV2_FLOOR", "div2_mid"),
    "div_floor": ("XDIV_FLOOR", "div_mid"),
}
# cascodes left to right, each in its own isolated well on its source
CASCODES = [("XRMS_CAS", "rms_mid", "IRMS"), ("XRMS_CAS", "div2_mid", "IDIV2"),
            ("XDIV_CAS", "div_mid", "IDIV"), ("XREF_CAS", "ref_mid", "IF")]

# unit array, bottom row first
# Every row reads the same both ways and the rows mirror about the middle one, so every group has
# its centroid on the reference unit. Each IDIV unit sits between two IDIV2 units.
MAIN = ["rms", "div2", "div", "div2", "rms"] * 3
CREST = ["div2c", "divc", "div2c"] * 5
MIDDLE = ["spare", "spare", "rms", "div2", "div", "div2", "rms", "ref", "rms", "div2", "div", "div2", "rms",
          "spare", "spare"]
ROWS = [MAIN, CREST, MAIN, CREST, MAIN, MIDDLE, MAIN, CREST, MAIN, CREST, MAIN]
FLOOR_ROW = ["floor"] * 5 + ["div2_floor", "div_floor", "div2_floor"] + ["floor"] * 5

# from a cascode group's tie strip to its well's edge
WELL_MARGIN = 0.8


# netlist check

def check_netlist():
    primitives.check_netlist(NETLIST, SIZES, TABLE_OF, ROOT)


def check_counts():
    """Stop unless the rows hold exactly the units of the size table."""
    problems = []
    for groups, slots in ((UNITS, [slot for row in ROWS for slot in row]), (FLOORS, FLOOR_ROW)):
        for name, (key, *_) in groups.items():
            drawn = slots.count(name)
            if drawn != SIZES[key][3]:
                problems.append(f"{name}: {drawn} units drawn, {SIZES[key][3]} in the size table")
    if problems:
        sys.exit("the rows disagree with the size table: " + "; ".join(problems))


# floorplan

def unit_island(name):
    """Segment B from VSS to the middle node, then segment A to the drain, so every unit conducts right to left."""
    width, length, _, _ = SIZES["XREF"]
    if name == "spare":
        return dict(island(length, width, ["VSS", "VSS", "VSS"], "VSS"), unit=name)
    _, gate, middle, drain = UNITS[name]
    return dict(island(length, width, ["VSS", middle, drain], gate), unit=name)


def array_bands(x):
    width, length, _, _ = SIZES["XREF"]
    bands = []
    for row in ROWS:
        islands = [dummy(length, width, "VSS")] + [unit_island(name) for name in row] + [dummy(length, width, "VSS")]
        bands.append({"w": width, "groups": [group(islands, "VSS", x=x)]})
    return bands


def floor_band(centre):
    """The floor diode and its copies, single fingers side by side, centred under the array."""
    width, length, _, _ = SIZES["XFLOOR"]
    islands = [dummy(length, width, "VSS")]
    for name in FLOOR_ROW:
        islands.append(dict(island(length, width, ["VSS", FLOORS[name][1]], "IFLOOR"), unit=name))
    islands.append(dummy(length, width, "VSS"))
    span = group(islands, "VSS")["x1"]
    return {"w": width, "groups": [group(islands, "VSS", x=snap(centre - span / 2))]}


def cascode_band(centre):
    """One group a cascode, a well wall apart, centred over the array."""
    def groups(x):
        placed = []
        for key, source, drain in CASCODES:
            width, length, fingers, units = SIZES[key]
            device = island(length, width, alternate(source, [drain], fingers * units), "NCAS")
            placed.append(group([device], source, x=x))
            x = placed[-1]["x1"] + 2 * WELL_MARGIN + WALL
        return placed

    trial = groups(0.0)
    shift = centre - (trial[0]["x0"] + trial[-1]["x1"]) / 2
    return {"w": max(SIZES[key][0] for key, _, _ in CASCODES), "groups": groups(snap(shift))}


def check_centroids(bands, names):
    """Stop unless the named groups share one centroid; return the worst offset from the first of them."""
    points = {}
    for band in bands:
        for grp in band["groups"]:
            for item in grp["islands"]:
                if item.get("unit") in names:
                    points.setdefault(item["unit"], []).append((item["x"] + item["span"] / 2, band["y"]))
    centroids = {name: [sum(axis) / len(spots) for axis in zip(*spots)] for name, spots in points.items()}
    first = centroids[names[0]]
    worst = max(max(abs(centroid[0] - first[0]), abs(centroid[1] - first[1])) for centroid in centroids.values())
    if worst > GRID:
        sys.exit(f"unit groups {', '.join(names)} miss a common centroid by {worst:.3f} um")
    return worst


def isolated_wells(draw, band, y, top):
    """NWell ring and walls on nBuLay around every cascode group, a TEXT label in each well, and the ring's N+ ties.

    Returns the ring ties' rising connections, to VDD in the band's channel.
    """
    holes = [(grp["x0"] - WELL_MARGIN, y - WELL_MARGIN, grp["x1"] + WELL_MARGIN, top + 0.7, grp["bulk"])
             for grp in band["groups"]]
    for left, right in zip(holes, holes[1:]):
        if right[0] - left[2] < WALL - 1e-9:
            sys.exit(f"the wells of {left[4]} and {right[4]} are closer than a wall")
    x0, x1 = holes[0][0] - RING, holes[-1][2] + RING
    y0, y1 = y - WELL_MARGIN - RING, top + 0.7 + RING
    cutouts = [gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d))) for a, b, c, d, _ in holes]
    ring = gdstk.boolean(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))), cutouts, "not",
                         layer=NWELL[0], datatype=NWELL[1])
    draw.cell.add(*ring)
    draw.rect(NBULAY, x0 + NBL_INSET, y0 + NBL_INSET, x1 - NBL_INSET, y1 - NBL_INSET)
    for a, b, c, d, net in holes:
        draw.cell.add(gdstk.Label(net, (snap((a + c) / 2), snap((b + d) / 2)), layer=TEXT[0], texttype=TEXT[1]))

    rising = []
    for xm in (x0 + RING / 2, x1 - RING / 2):
        draw.rect(ACTIV, xm - 0.2, y0 + 0.8, xm + 0.2, y1 - 0.8)
        for index in range(int((y1 - y0 - 1.6 - 0.3) / 0.72) + 1):
            draw.square(CONT, xm, y0 + 0.8 + 0.15 + index * 0.72, CONT_SIZE)
        draw.rect(METAL1, xm - M1_W / 2, y0 + 0.8, xm + M1_W / 2, y1 - 0.8)
        rising.append(("VDD", xm, y0 + 0.8))
    return rising


def build():
    check_netlist()
    check_counts()
    draw = Drawing(CELL, PORTS)
    array = array_bands(1.0)
    row = array[0]["groups"][0]
    centre = snap((row["x0"] + row["x1"]) / 2)
    floor = floor_band(centre)
    cascodes = cascode_band(centre)

    # floor row
    floor["y"] = 1.0
    rising, top = draw.band(floor, floor["y"])
    end = draw.channel(rising, top)

    # unit rows at one pitch, so the mirrored rows keep the centroid
    pitch = snap(max(band_height(band) for band in array))
    y = snap(end)
    for band in array:
        band["y"] = y
        rising, top = draw.band(band, y)
        draw.channel(rising, top)
        y = snap(y + pitch)
    offsets = (check_centroids(array, list(UNITS)), check_centroids([floor], list(FLOORS)))

    # cascodes in their wells above the array
    y = snap(y + 0.3 + RING + WELL_MARGIN)
    rising, top = draw.band(cascodes, y)
    ring_rising = isolated_wells(draw, cascodes, y, top)
    draw.channel(rising, top, ring_rising)

    draw.wire(centre)

    # thick gate oxide over the whole block
    draw.thick_oxide()
    return draw.cell, offsets


def main():
    cell, (units, floors) = build()
    write_gds(cell, OUT, ROOT)
    print(f"centroid offsets: unit groups {units:.3f} um, floor units {floors:.3f} um")


if __name__ == "__main__":
    main()
