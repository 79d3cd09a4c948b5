#!/usr/bin/env python3
"""Layout of the current-domain low-pass filter foyrms_lpf in IHP SG13G2: thick-oxide invertor and mirrors, rhigh, cap_cmim array."""

import math
import pathlib
import re
import sys

from primitives import (CONT, GATPOLY, METAL1, METAL3, NWELL, PSD, VIA2, VIA_SIZE, Drawing, alternate, dummy, group,
                        island, snap, write_gds)
import primitives

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/foyrms_lpf.spice"
OUT = ROOT / "build/gds/foyrms_lpf.gds"
CELL = "foyrms_lpf"

# layers beyond the primitives'
NSD, SALBLOCK, MIM, VIA3, METAL4, VIA4, METAL5 = (7, 0), (28, 0), (36, 0), (49, 0), (50, 0), (66, 0), (67, 0)
EXTBLOCK, TOPVIA1, TOPMETAL1, POLYRES, VMIM = (111, 0), (125, 0), (126, 0), (128, 0), (129, 0)

# Sizes: finger width and length (um), fingers in a unit, units in a device.
# The schematic's w is their product and its ng is fingers times units.
SIZES = {
    "SEGMENT": (7.5, 10.0, 2, 1),  # each third of M1, M2, M3, Mb1, Mb2
    "M4": (10.0, 10.0, 3, 1),      # each third of M4
    "MN": (10.0, 10.0, 9, 1),      # each half of Mn1, Mn2
    "MREF": (2.0, 10.0, 1, 1),     # Mref, Mcopy
    "MNB": (10.0, 10.0, 1, 1),     # Mnb, Msink
}
TABLE_OF = ({f"XM{device}{part}": "SEGMENT" for device in ("1", "2", "3", "b1", "b2") for part in "abc"}
            | {f"XM4{part}": "M4" for part in "abc"}
            | {f"XMn{device}{part}": "MN" for device in "12" for part in "ab"}
            | {"XMref": "MREF", "XMcopy": "MREF", "XMnb": "MNB", "XMsink": "MNB"})
PORTS = ["VDD", "VSS", "F", "IF", "IB", "PG", "NG", "V2P"]

# rhigh width and length (um), cap_cmim side (um) and count
RESISTORS = {"XRf": (1.0, 337.0), "XRlink": (1.0, 4.0)}
CMIM_SIDE, CMIM_COUNT = 73.3, 18

# rhigh: leg spacing, head length, contact bar and implant margins (Rhi.c, Rhi.d, Rhi.e)
LEG_SPACE, LEG_EXTENSION = 0.5, 1.5
HEAD, BAR_FROM, BAR_TO, PAD_FROM, PAD_TO = 0.43, 0.20, 0.36, 0.15, 0.41
IMPLANT_MARGIN, BLOCK_MARGIN = 0.18, 0.20

# cap_cmim array: Metal5 around MIM (MIM.c), TopMetal1 inset, Vmim size, space and inset (MIM.d)
COLUMNS, CMIM_GAP, MIM_ENCLOSURE = 3, 2.0, 0.6
PLATE_INSET, VMIM_SIZE, VMIM_SPACE, VMIM_INSET = 0.11, 0.42, 0.84, 0.36
STRAP = 10.0

NWELL_MARGIN = 0.7     # NWell around a tie strip's ends and below it
WELL_PITCH_GAP = 2.0   # between source wells of different nets (NW.b1)

# rhigh row: its height over the tie, and the first leg's height above the tie strip (EXT.c to the tie's pSD)
RHIGH_ROW, FIRST_LEG = 4.6, 1.1
# F and VSS rise to the array this far either side of the trunks
RISER_OFFSET = 20.0


# netlist check

def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def check_netlist():
    primitives.check_netlist(NETLIST, SIZES, TABLE_OF, ROOT)
    found = {}
    for line in NETLIST.read_text().splitlines():
        body = line.split("$")[0]
        words = [word for word in body.split() if "=" not in word]
        if len(words) < 3 or not words[0].upper().startswith("X") or words[-1] not in ("rhigh", "cap_cmim"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.+-]+)", body))
        found[words[0]] = (words[-1], microns(values["w"]), microns(values["l"]))
    problems = []
    resistors = {name: size[1:] for name, size in found.items() if size[0] == "rhigh"}
    if set(resistors) != set(RESISTORS):
        problems.append(f"rhigh instances {sorted(resistors)} against the table {sorted(RESISTORS)}")
    problems += [f"{name} w/l {resistors[name]} against the table {size}" for name, size in RESISTORS.items()
                 if name in resistors and not all(map(math.isclose, resistors[name], size))]
    capacitors = [size[1:] for size in found.values() if size[0] == "cap_cmim"]
    if len(capacitors) != CMIM_COUNT:
        problems.append(f"{len(capacitors)} cap_cmim against the table's {CMIM_COUNT}")
    if any(not (math.isclose(w, CMIM_SIDE) and math.isclose(l, CMIM_SIDE)) for w, l in capacitors):
        problems.append(f"a cap_cmim other than {CMIM_SIDE} um square")
    if problems:
        sys.exit(f"{NETLIST.relative_to(ROOT)} disagrees with the size table: " + "; ".join(problems))


# floorplan

def segment(key, drain, gate, source, kind="p"):
    width, length, fingers, _ = SIZES[key]
    return island(length, width, alternate(source, [drain], fingers), gate, kind)


def centred_group(islands, bulk, kind, centre):
    width = group(islands, bulk, kind)["x1"]
    return group(islands, bulk, kind, snap(centre - width / 2))


def mirror_bands(axis):
    """Mn1 (A) and Mn2 (B) as A B over B A, so both centroids sit on the axis between the two rows."""
    width, length, _, _ = SIZES["MN"]

    def row(first, second):
        return {"w": width, "groups": [centred_group([dummy(length, width, "VSS"), first, second, dummy(length, width, "VSS")],
                                                     "VSS", "n", axis)]}

    upper = row(segment("MN", "NG", "NG", "n1", "n"), segment("MN", "IF", "NG", "n2", "n"))
    lower = row(segment("MN", "n2", "NG", "VSS", "n"), segment("MN", "n1", "NG", "VSS", "n"))
    return [lower, upper]


def cascode_band(axis):
    """M4's thirds in their own well on C3, centred, and the NMOS bias pair Mnb, Msink to its left."""
    width, length, _, _ = SIZES["M4"]
    cascode = centred_group([dummy(length, width, "C3", "p"), segment("M4", "c1", "V2P", "C3"), segment("M4", "c2", "V2P", "c1"),
                             segment("M4", "IF", "V2P", "c2"), dummy(length, width, "C3", "p")], "C3", "p", axis)
    bias = [dummy(length, width, "VSS"), segment("MNB", "NB", "NB", "VSS", "n"), segment("MNB", "V2P", "NB", "VSS", "n"),
            dummy(length, width, "VSS")]
    # NWell 0.7 um beyond the cascode's tie, then 0.62 um to the bias pair's N+ and P+ (NW.d1, NW.f1)
    right = cascode["x0"] - 2.0
    bias_group = group(bias, "VSS", "n", right - group(bias, "VSS", "n")["x1"])
    return {"w": width, "groups": [bias_group, cascode]}


def reference_band(axis):
    width, length, _, _ = SIZES["MREF"]
    return {"w": width, "groups": [centred_group([dummy(length, width, "VDD", "p"), segment("MREF", "IB", "PG", "VDD"),
                                                  segment("MREF", "NB", "PG", "VDD"), dummy(length, width, "VDD", "p")],
                                                 "VDD", "p", axis)]}


def copy_band(axis):
    """M1 (B), M3 (C) and Mb1 (A) thirds as A B C C A B B C A: B and C mirror each other, A is symmetric."""
    width, length, _, _ = SIZES["SEGMENT"]
    order = [("a1", "A", "VDD"), ("x1", "X", "VDD"), ("C3", "X", "z2"), ("z2", "X", "z1"), ("a2", "A", "a1"),
             ("x2", "X", "x1"), ("X", "X", "x2"), ("z1", "X", "VDD"), ("A", "A", "a2")]
    islands = [segment("SEGMENT", *nets) for nets in order]
    spare = dummy(length, width, "VDD", "p")
    return {"w": width, "groups": [centred_group([spare] + islands + [spare], "VDD", "p", axis)]}


def sum_band(axis):
    """M2 (A) and Mb2 (B) thirds as A B B - A A B, each in a well of its own on the device's source.

    B mirrors A about the empty middle place, so both centroids sit on the axis.
    """
    places = {0: ("y1", "X", "X"), 1: ("V2P", "b2", "A"), 2: ("b2", "b1", "A"),
              4: ("y2", "y1", "X"), 5: ("NG", "y2", "X"), 6: ("b1", "A", "A")}
    sample = group([segment("SEGMENT", "D", "G", "S")], "B", "p")["x1"]
    pitch = sample + 2 * NWELL_MARGIN + WELL_PITCH_GAP
    groups = []
    for place, (drain, source, well) in places.items():
        groups.append(group([segment("SEGMENT", drain, "V2P", source)], well, "p", snap(axis + (place - 3) * pitch - sample / 2)))
    return {"w": SIZES["SEGMENT"][0], "groups": groups}


def source_wells(draw, band, y, top):
    for grp in band["groups"]:
        if grp["kind"] == "p":
            draw.rect(NWELL, grp["x0"] - NWELL_MARGIN, y - NWELL_MARGIN, grp["x1"] + NWELL_MARGIN, top + 0.1)


# rhigh

def rhigh(draw, x, y, legs, size, ends):
    """An rhigh of size (w, l) in legs horizontal legs from y up, its first head at x on the left, its last on the right.

    Magic takes the centre line for the length, so the legs are cut to give exactly the schematic's l.
    Returns the heads' rising connections.
    """
    if legs % 2 != 1:
        sys.exit("the rhigh's heads sit at opposite ends, which takes an odd number of legs")
    width, length = size
    extension = LEG_EXTENSION if legs > 1 else 0.0
    span = snap((length - 2 * extension - (legs - 1) * LEG_SPACE) / legs)
    if not math.isclose(legs * span + 2 * extension + (legs - 1) * LEG_SPACE, length, abs_tol=0.01):
        sys.exit(f"an rhigh of {legs} legs cannot be cut to {length} um on the grid")
    pitch = width + LEG_SPACE
    start, end = x + extension, x + extension + span
    right = end + extension
    top = y + (legs - 1) * pitch + width

    # body: legs and the bends between them
    for leg in range(legs):
        bottom = y + leg * pitch
        draw.rect(POLYRES, x if leg == 0 else start, bottom, right if leg == legs - 1 else end, bottom + width)
        if leg < legs - 1:
            bend = end - width if leg % 2 == 0 else start
            draw.rect(POLYRES, bend, bottom, bend + width, bottom + pitch + width)
    draw.rect(SALBLOCK, x, y - BLOCK_MARGIN, right, top + BLOCK_MARGIN)
    for layer, margin in ((PSD, IMPLANT_MARGIN), (NSD, IMPLANT_MARGIN), (EXTBLOCK, BLOCK_MARGIN)):
        draw.rect(layer, x - HEAD - margin, y - margin, right + HEAD + margin, top + margin)

    # heads: GatPoly, contact bar and Metal1 beyond the SalBlock
    rising = []
    for net, edge, middle, side in ((ends[0], x, y + width / 2, -1), (ends[1], right, top - width / 2, 1)):
        xs = sorted((edge, edge + side * HEAD))
        draw.rect(GATPOLY, xs[0], middle - width / 2, xs[1], middle + width / 2)
        xs = sorted((edge + side * BAR_FROM, edge + side * BAR_TO))
        draw.rect(CONT, xs[0], middle - width / 2 + 0.07, xs[1], middle + width / 2 - 0.07)
        xs = sorted((edge + side * PAD_FROM, edge + side * PAD_TO))
        draw.rect(METAL1, xs[0], middle - width / 2 + 0.02, xs[1], middle + width / 2 - 0.02)
        rising.append((net, (xs[0] + xs[1]) / 2, middle))
    return rising


# cap_cmim array

def capacitor_array(draw, axis, bottom, sheet_bottom):
    """MIMs in COLUMNS columns from bottom up, top plates strapped on TopMetal1, bottom plates one Metal5 sheet.

    The sheet reaches down to sheet_bottom, below the MIMs, where its Via4 lands.
    """
    pitch = CMIM_SIDE + CMIM_GAP
    rows = math.ceil(CMIM_COUNT / COLUMNS)
    left = axis - (COLUMNS * pitch - CMIM_GAP) / 2
    count = int((CMIM_SIDE - 2 * VMIM_INSET + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-9)
    offset = snap((CMIM_SIDE - (count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_INSET)) / 2)
    placed = [(column, row) for row in range(rows) for column in range(COLUMNS)][:CMIM_COUNT]
    for column, row in placed:
        x, y = snap(left + column * pitch), snap(bottom + row * pitch)
        draw.rect(MIM, x, y, x + CMIM_SIDE, y + CMIM_SIDE)
        draw.rect(TOPMETAL1, x + PLATE_INSET, y + PLATE_INSET, x + CMIM_SIDE - PLATE_INSET, y + CMIM_SIDE - PLATE_INSET)
        first = offset + VMIM_INSET
        for i in range(count):
            for j in range(count):
                vx, vy = x + first + i * (VMIM_SIZE + VMIM_SPACE), y + first + j * (VMIM_SIZE + VMIM_SPACE)
                draw.rect(VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)

    # straps to the right and upper neighbours
    middle = CMIM_SIDE / 2
    for column, row in placed:
        x, y = left + column * pitch, bottom + row * pitch
        if (column + 1, row) in placed:
            draw.rect(TOPMETAL1, x + CMIM_SIDE - 1.0, y + middle - STRAP / 2, x + pitch + 1.0, y + middle + STRAP / 2)
        if (column, row + 1) in placed:
            draw.rect(TOPMETAL1, x + middle - STRAP / 2, y + CMIM_SIDE - 1.0, x + middle + STRAP / 2, y + pitch + 1.0)

    right, top = left + COLUMNS * pitch - CMIM_GAP, bottom + rows * pitch - CMIM_GAP
    draw.rect(METAL5, left - MIM_ENCLOSURE, sheet_bottom, right + MIM_ENCLOSURE, top + MIM_ENCLOSURE)


def stack(draw, x, track, height, top_metal):
    """Via2 on an M2 track, an M3 riser, and Via3 and Via4 at height; TopVia1 and a TopMetal1 pad as well if asked."""
    draw.square(VIA2, x, track, VIA_SIZE)
    draw.rect(METAL3, x - 0.15, track - 0.2, x + 0.15, height + 0.2)
    draw.square(VIA3, x, height, VIA_SIZE)
    draw.square(METAL4, x, height, 0.4)
    draw.square(VIA4, x, height, VIA_SIZE)
    if top_metal:
        draw.square(METAL5, x, height, 1.0)
        draw.square(TOPVIA1, x, height, 0.42)
        draw.square(TOPMETAL1, x, height, 2.0)


def build():
    check_netlist()
    draw = Drawing(CELL, PORTS)
    # the cap array sets the width: its sheet starts at x = 0
    axis = snap((COLUMNS * (CMIM_SIDE + CMIM_GAP) - CMIM_GAP) / 2 + MIM_ENCLOSURE)

    # subtract mirror and the cascode row
    y = 1.0
    for band in mirror_bands(axis) + [cascode_band(axis)]:
        rising, top = draw.band(band, y)
        source_wells(draw, band, y, top)
        y = draw.channel(rising, top)

    # reference pair and the copy row in one NWell on VDD
    bottom = y - NWELL_MARGIN
    reference, copies = reference_band(axis), copy_band(axis)
    for band in (reference, copies):
        rising, top = draw.band(band, y)
        y = draw.channel(rising, top)
    groups = reference["groups"] + copies["groups"]
    draw.rect(NWELL, min(g["x0"] for g in groups) - NWELL_MARGIN, bottom, max(g["x1"] for g in groups) + NWELL_MARGIN, top + 0.1)

    # constant-sum row in its source wells
    band = sum_band(axis)
    rising, top = draw.band(band, y)
    source_wells(draw, band, y, top)
    y = draw.channel(rising, top)

    # thick gate oxide over every MOS row
    draw.thick_oxide()

    # rhigh row over a substrate tie, clear of the oxide (TGO.b) and of the tie's pSD (EXT.c)
    y = snap(y + 1.0)
    copy_group = copies["groups"][0]
    tie = {"islands": [], "bulk": "VSS", "kind": "n", "x0": copy_group["x0"], "x1": copy_group["x1"]}
    rising, top = draw.band({"w": RHIGH_ROW, "groups": [tie]}, y)
    legs = y + FIRST_LEG
    rising += rhigh(draw, axis - 100.0, legs, 3, RESISTORS["XRf"], ("X", "F"))
    rising += rhigh(draw, axis + 40.0, legs + 2 * (RESISTORS["XRf"][0] + LEG_SPACE), 1, RESISTORS["XRlink"], ("IB", "PG"))
    y = draw.channel(rising, top)

    # F and VSS go up to the array from the last channel, either side of the trunks
    channel = draw.channels
    risers = {"F": snap(axis + RISER_OFFSET), "VSS": snap(axis - RISER_OFFSET)}
    for net, x in risers.items():
        draw.tracks[(channel, net)][1].append(x)
    draw.wire(axis)

    # F lands on an M5 island 1.2 um below the sheet, and a TopMetal1 strap takes it into the middle bottom plate
    level = snap(y + 0.8)
    sheet_bottom = snap(level + 0.5 + 1.2)
    mim_bottom = snap(sheet_bottom + 1.6)
    capacitor_array(draw, axis, mim_bottom, sheet_bottom)
    stack(draw, risers["F"], draw.tracks[(channel, "F")][0], level, True)
    draw.rect(TOPMETAL1, risers["F"] - 1.0, level - 1.0, risers["F"] + 1.0, mim_bottom + 2.0)

    # VSS lands in the sheet below the MIMs
    stack(draw, risers["VSS"], draw.tracks[(channel, "VSS")][0], snap(sheet_bottom + 0.5), False)
    return draw.cell


def main():
    cell = build()
    write_gds(cell, OUT, ROOT)


if __name__ == "__main__":
    main()
