#!/usr/bin/env python3
"""Layout of the V2 generator and bias block foyrms_v2gen in IHP SG13G2 thick-oxide devices and MIM capacitors."""

import math
import pathlib
import re
import sys

from primitives import (GRID, METAL1, METAL2, METAL3, NWELL, VIA1, VIA2, VIA_SIZE, WELL_SPACE, Drawing, alternate,
                        dummy, group, island, row_height, snap, write_gds)
import primitives

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/foyrms_v2gen.spice"
OUT = ROOT / "build/gds/foyrms_v2gen.gds"
CELL = "foyrms_v2gen"

# Sizes: finger width and length (um), fingers in a unit, units in a device.
SIZES = {
    "UNIT": (1.0, 10.0, 1, 1),     # XNB and each device of the Ic stacks
    "XN0": (1.0, 10.0, 1, 10),
    "XNP": (1.0, 10.0, 1, 2),      # XNP, XNC
    "XNN": (0.9, 10.0, 1, 1),
    "XQB": (0.9, 10.0, 1, 6),
    "XNBC": (2.0, 2.0, 1, 1),
    "XQF": (10.0, 2.0, 1, 1),
    "XPP": (1.0, 10.0, 1, 50),     # XPP, XPN
    "XPF": (1.0, 10.0, 1, 15),
    "XPC": (1.7, 10.0, 1, 1),
    "XPT": (10.0, 10.0, 1, 50),    # XPT, XPG
    "XKA": (2.0, 10.0, 1, 11),
    "XKF": (2.0, 10.0, 1, 1),      # XKF, XKA2, XKF2
}
TABLE_OF = ({name: "UNIT" for name in ("XNB", "XNI1", "XNI2", "XNJ1", "XNJ2", "XNK1", "XNK2")}
            | {name: name for name in ("XN0", "XNP", "XNN", "XQB", "XNBC", "XQF", "XPP", "XPF", "XPC", "XPT", "XKA",
                                       "XKF")}
            | {"XNC": "XNP", "XPN": "XPP", "XPG": "XPT", "XKA2": "XKF", "XKF2": "XKF"})

# MIM capacitors: side of the square (um), top plate, bottom plate
CAPS = {
    "XCFF": (56.6, "IDIV2", "QG"),
    "XCV2": (44.7, "V2", "VSS"),
    "XCREM": (36.5, "IDIV2", "VSS"),
}
MIM_MAX_AREA = 5625.0  # MIM.g

PORTS = ["VDD", "VSS", "I0", "IDIV", "V2", "NCAS", "PCAS", "PBIAS", "IBLPF", "IFLOOR", "IDIV2", "QG", "F", "PBC"]

# back-end layers
METAL4, VIA3, VIA4, METAL5 = (50, 0), (49, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)

# MIM rules, in um
MIM_ENCLOSURE = 0.6                  # Metal5 around MIM (MIM.c)
VMIM_SIZE, VMIM_SPACE, VMIM_INSET = 0.42, 0.84, 0.36
TOPVIA_SIZE, TOPVIA_ENCLOSURE = 0.42, 0.42
TAB_W, LANDING, PAD = 2.0, 1.0, 0.4  # TopMetal1 tab (TM1.a 1.64), Metal5 landing, pads of the via stack
PICKUP_RISE = 2.1                    # MIM top to the pick-ups: plate rim, 1 um gap, half a landing
CAP_GAP = 3.0

TURNAROUND_ROWS = 5
BIAS_ROWS = 5


# netlist check

def microns(text):
    return float(text[:-1]) if text.lower().endswith("u") else float(text) * 1e6


def check_netlist():
    primitives.check_netlist(NETLIST, SIZES, TABLE_OF, ROOT)

    found = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 4 and fields[0].upper().startswith("X") and fields[3] == "cap_cmim":
            values = dict(re.findall(r"(\w+)=([\w.+-]+)", line.split("$")[0]))
            found[fields[0]] = (microns(values["w"]), microns(values["l"]), fields[1], fields[2])
    problems = [name for name in CAPS if name not in found]
    for name, (width, length, top, bottom) in found.items():
        if name not in CAPS:
            problems.append(f"{name} (not in the capacitor table)")
            continue
        side, table_top, table_bottom = CAPS[name]
        if not (math.isclose(width, side) and math.isclose(length, side)) or (top, bottom) != (table_top, table_bottom):
            problems.append(f"{name} {width:g} x {length:g} um {top} {bottom} against the table {CAPS[name]}")
        if width * length > MIM_MAX_AREA:
            problems.append(f"{name} is {width * length:.0f} um2, over the {MIM_MAX_AREA:.0f} um2 of MIM.g")
    if problems:
        sys.exit(f"{NETLIST.relative_to(ROOT)} disagrees with the size table: " + "; ".join(problems))


# floorplan

def fingers(key):
    return SIZES[key][2] * SIZES[key][3]


def device(key, nets, gate, kind="n"):
    width, length, _, _ = SIZES[key]
    return island(length, width, nets, gate, kind)


def turnaround_bands(x):
    """XPT (A) and XPG (B) in rows of twenty fingers, each row a palindrome of drains with VDD between them.

    The end drains have one finger and the inner ones two, so every row holds ten fingers of each
    device with both centroids on its middle. Rows alternate between the pattern and its complement.
    """
    width, length, _, _ = SIZES["XPT"]
    pattern = "ABBAABAABBA"
    other = pattern.translate(str.maketrans("AB", "BA"))
    drains = {"A": "IDIV", "B": "V2"}
    bands, count = [], {"IDIV": 0, "V2": 0}
    for index in range(TURNAROUND_ROWS):
        row = pattern if index % 2 == 0 else other
        nets = [drains[row[0]]]
        for slot in row[1:]:
            nets += ["VDD", drains[slot]]
        for left, right in zip(nets, nets[1:]):
            count[left if left != "VDD" else right] += 1
        items = [dummy(length, width, "VDD", "p"), island(length, width, nets, "IDIV", "p"), dummy(length, width, "VDD", "p")]
        bands.append({"w": width, "groups": [group(items, "VDD", "p", x)], "kind": "turnaround"})
    if pattern != pattern[::-1] or count["IDIV"] != fingers("XPT") or count["V2"] != fingers("XPT"):
        sys.exit("the turnaround rows do not hold the fingers of XPT and XPG: check SIZES and the row pattern")
    return bands


def bias_bands(x):
    """XPP (P), XPN (N) and XPF (F) on PBIAS: five rows of eleven two-finger drains and one end finger.

    Each row holds five P, five N and one F drain, and XPF's odd finger at its end. Odd rows are
    mirrored, so the end fingers alternate sides.
    """
    width, length, _, _ = SIZES["XPP"]
    pattern = "PNNPPFNNPPNF"
    drains = {"P": "PBIAS", "N": "NCAS", "F": "IFLOOR"}
    count = {key: BIAS_ROWS * (2 * pattern[:-1].count(slot) + (pattern[-1] == slot)) for key, slot in
             (("XPP", "P"), ("XPF", "F"))}
    if count["XPP"] != fingers("XPP") or count["XPF"] != fingers("XPF") or pattern.count("N") != pattern.count("P"):
        sys.exit("the bias rows do not hold the fingers of XPP, XPN and XPF: check SIZES and the row pattern")
    bands = []
    for index in range(BIAS_ROWS):
        nets = alternate("VDD", [drains[slot] for slot in pattern], 2 * len(pattern) - 1)
        if index % 2:
            nets = nets[::-1]
        items = [dummy(length, width, "VDD", "p"), island(length, width, nets, "PBIAS", "p"), dummy(length, width, "VDD", "p")]
        bands.append({"w": width, "groups": [group(items, "VDD", "p", x)]})
    return bands


# Keep-alive units left to right: K is XKA, F XKF, R XKF2 and A XKA2. XKF sits on XKA's centroid,
# and XKA with XKA2 has its centroid on that of XKF with XKF2.
KEEP_ALIVE = "KKKKKKFRKKKKAK"


def keep_alive_band(x):
    """The keep-alive units in one row of single fingers at one pitch, with XPC beside them."""
    width, length, _, _ = SIZES["XKA"]
    units = {"K": ("IDIV2", "PBIAS"), "F": ("F", "PBIAS"), "A": ("IDIV2", "PBC"), "R": ("F", "PBC")}
    if KEEP_ALIVE.count("K") != fingers("XKA") or any(KEEP_ALIVE.count(name) != fingers("XKF") for name in "FAR"):
        sys.exit("the keep-alive row does not hold XKA, XKF, XKA2 and XKF2: check SIZES and KEEP_ALIVE")
    items = [dummy(length, width, "VDD", "p")]
    items += [island(length, width, ["VDD", units[name][0]], units[name][1], "p") for name in KEEP_ALIVE]
    items += [dummy(length, width, "VDD", "p"), device("XPC", ["VDD", "PCAS"], "PCAS", "p")]
    return {"w": width, "groups": [group(items, "VDD", "p", x)], "kind": "keep_alive"}


def mirror_band(x):
    """XN0 in two halves around the Ic stack, the 2Ic stacks beside them, and the other I0 units outside.

    The two halves and the two 2Ic stacks are of one span each, so XN0, the Ic stack and the 2Ic
    pair share the row's middle as their centroid.
    """
    half = fingers("XN0") // 2
    if 2 * half != fingers("XN0") or fingers("XNP") != 2 or fingers("UNIT") != 1:
        sys.exit("the I0 row wants XN0 in two equal halves and XNP, XNC of two units: check SIZES")
    width, length, _, _ = SIZES["UNIT"]
    left = alternate("VSS", ["I0"], half)
    items = [dummy(length, width, "VSS"),
             device("XNP", ["VSS", "PBIAS", "VSS"], "I0"),
             device("UNIT", ["VSS", "NJ", "IDIV2"], "I0"),
             device("XN0", left, "I0"),
             device("UNIT", ["VSS", "NI", "IDIV"], "I0"),
             device("XN0", left[::-1], "I0"),
             device("UNIT", ["IDIV2", "NK", "VSS"], "I0"),
             device("XNP", ["VSS", "PCAS", "VSS"], "I0"),
             device("UNIT", ["VSS", "BLPFS"], "I0"),
             dummy(length, width, "VSS")]
    return {"w": width, "groups": [group(items, "VSS", x=x)], "kind": "mirror"}


def follower_band(x):
    """XQB in two halves around XNN, its diode, then the filter bias cascode XNBC and the follower XQF."""
    width, length, _, _ = SIZES["XQB"]
    half = fingers("XQB") // 2
    if 2 * half != fingers("XQB") or fingers("XNN") != 1:
        sys.exit("the follower row wants XQB in two equal halves around one XNN finger: check SIZES")
    sink = alternate("VSS", ["QG"], half)
    items = [dummy(length, width, "VSS"),
             device("XQB", sink, "NCAS"),
             device("XNN", ["VSS", "NCAS"], "NCAS"),
             device("XQB", sink[::-1], "NCAS"),
             dummy(length, width, "VSS"),
             device("XNBC", ["BLPFS", "IBLPF"], "NCAS"),
             device("XQF", ["QG", "VDD"], "IDIV2")]
    return {"w": SIZES["XQF"][0], "groups": [group(items, "VSS", x=x)]}


def check_centroids(bands):
    """Stop unless each matched set has its centroids together; return the largest offset in um.

    Each band's y is its tie strip's.
    """
    where = {}
    for band in bands:
        kind = band.get("kind")
        for grp in band["groups"]:
            for item in grp["islands"]:
                starts = [item["x"] + primitives.SD_END + finger * (item["l"] + primitives.SD_MID)
                          for finger in range(len(item["nets"]) - 1)]
                for finger, start in enumerate(starts):
                    pair = {item["nets"][finger], item["nets"][finger + 1]}
                    where.setdefault((kind, item["gate"], frozenset(pair)), []).append(
                        (start + item["l"] / 2, band["y"]))

    def centroid(*keys):
        points = [point for key in keys for point in where[key]]
        return [sum(axis) / len(points) for axis in zip(*points)]

    sets = [
        ("XPT and XPG", [("turnaround", "IDIV", frozenset({"VDD", "IDIV"}))],
         [("turnaround", "IDIV", frozenset({"VDD", "V2"}))]),
        ("XKA and XKF", [("keep_alive", "PBIAS", frozenset({"VDD", "IDIV2"}))],
         [("keep_alive", "PBIAS", frozenset({"VDD", "F"}))]),
        ("XKA, XKA2 and XKF, XKF2", [("keep_alive", "PBIAS", frozenset({"VDD", "IDIV2"})),
                                     ("keep_alive", "PBC", frozenset({"VDD", "IDIV2"}))],
         [("keep_alive", "PBIAS", frozenset({"VDD", "F"})), ("keep_alive", "PBC", frozenset({"VDD", "F"}))]),
        ("XN0 and the Ic stack", [("mirror", "I0", frozenset({"VSS", "I0"}))],
         [("mirror", "I0", frozenset({"VSS", "NI"})), ("mirror", "I0", frozenset({"NI", "IDIV"}))]),
        ("XN0 and the 2Ic stacks", [("mirror", "I0", frozenset({"VSS", "I0"}))],
         [("mirror", "I0", frozenset({"VSS", "NJ"})), ("mirror", "I0", frozenset({"NJ", "IDIV2"})),
          ("mirror", "I0", frozenset({"VSS", "NK"})), ("mirror", "I0", frozenset({"NK", "IDIV2"}))]),
    ]
    worst = 0.0
    for name, first, second in sets:
        (x0, y0), (x1, y1) = centroid(*first), centroid(*second)
        offset = max(abs(x0 - x1), abs(y0 - y1))
        if offset > GRID:
            sys.exit(f"centroids of {name} are ({x0 - x1:.3f}, {y0 - y1:.3f}) um apart")
        worst = max(worst, offset)
    return worst


# capacitors

def via_stack(draw, x, y):
    """Metal1 up to Metal5 at one point, on pads of PAD square."""
    for metal in (METAL1, METAL2, METAL3, METAL4):
        draw.square(metal, x, y, PAD)
    for via in (VIA1, VIA2, VIA3, VIA4):
        draw.square(via, x, y, VIA_SIZE)


def capacitor(draw, side, top_net, bottom_net, x, top):
    """One MIM device with its lower left corner at x and its top edge at top.

    The bottom plate rises on a Metal5 tab near the right edge and the top plate on a TopMetal1 tab
    near the left edge, each to a via stack down to Metal1. Returns the pick-ups as rising connections.
    """
    bottom = top - side
    draw.rect(MIM, x, bottom, x + side, top)
    draw.rect(METAL5, x - MIM_ENCLOSURE, bottom - MIM_ENCLOSURE, x + side + MIM_ENCLOSURE, top + MIM_ENCLOSURE)

    # Vmim array centred in the MIM, under one TopMetal1 plate
    pitch = VMIM_SIZE + VMIM_SPACE
    count = int((side - 2 * VMIM_INSET + VMIM_SPACE) / pitch + 1e-9)
    first = snap((side - (count * pitch - VMIM_SPACE)) / 2)
    for row in range(count):
        for column in range(count):
            x0, y0 = x + first + column * pitch, bottom + first + row * pitch
            draw.rect(VMIM, x0, y0, x0 + VMIM_SIZE, y0 + VMIM_SIZE)
    reach = first + (count - 1) * pitch + VMIM_SIZE + TOPVIA_ENCLOSURE
    draw.rect(TOPMETAL1, x + first - TOPVIA_ENCLOSURE, bottom + first - TOPVIA_ENCLOSURE, x + reach, bottom + reach)

    # pick-ups above the plate: TopVia1 onto a Metal5 landing, and the bottom plate's own tab
    pickup = top + PICKUP_RISE
    top_x, bottom_x = snap(x + 3.0), snap(x + side - 3.0)
    draw.rect(TOPMETAL1, top_x - TAB_W / 2, bottom + reach - 1.0, top_x + TAB_W / 2,
              pickup + TOPVIA_SIZE / 2 + TOPVIA_ENCLOSURE)
    draw.square(TOPVIA1, top_x, pickup, TOPVIA_SIZE)
    draw.square(METAL5, top_x, pickup, LANDING)
    draw.rect(METAL5, bottom_x - LANDING / 2, top, bottom_x + LANDING / 2, pickup + LANDING / 2)
    for at in (top_x, bottom_x):
        via_stack(draw, at, pickup)
    return [(top_net, top_x, pickup), (bottom_net, bottom_x, pickup)]


def capacitor_row(draw, x, top):
    """The three capacitors side by side, tops aligned; returns their pick-ups and the row's right end."""
    rising = []
    for name, (side, top_net, bottom_net) in CAPS.items():
        rising += capacitor(draw, side, top_net, bottom_net, x + MIM_ENCLOSURE, top)
        x += side + 2 * MIM_ENCLOSURE + CAP_GAP
    return rising, x - CAP_GAP


def build():
    check_netlist()
    draw = Drawing(CELL, PORTS)
    trunks = 12
    left = 1.0 + trunks * primitives.TRUNK_PITCH + 1.0

    # capacitors, with the follower row beside them at their top
    tallest = max(side for side, _, _ in CAPS.values())
    cap_top = snap(1.0 + MIM_ENCLOSURE + tallest)
    rising, right = capacitor_row(draw, left, cap_top)
    channel_bottom = snap(cap_top + PICKUP_RISE + PAD / 2 + 0.1)
    follower = follower_band(right + 2.0)
    follower["y"] = snap(channel_bottom - row_height(follower))
    more, top = draw.band(follower, follower["y"])
    end = draw.channel(rising + more, max(top, channel_bottom))

    # I0 units
    mirror = mirror_band(left)
    mirror["y"] = end
    rising, top = draw.band(mirror, end)
    end = draw.channel(rising, top)

    # PMOS rows in one NWell: bias units, keep-alive, turnaround
    pmos = bias_bands(left) + [keep_alive_band(left)] + turnaround_bands(left)
    y = snap(end + WELL_SPACE + 0.1)
    bottom = y - WELL_SPACE - 0.08
    for band in pmos:
        band["y"] = y
        rising, top = draw.band(band, y)
        y = draw.channel(rising, top)
    groups = [grp for band in pmos for grp in band["groups"]]
    draw.rect(NWELL, min(g["x0"] for g in groups) - 0.7, bottom, max(g["x1"] for g in groups) + 0.7, y)
    offset = check_centroids([mirror] + pmos)

    # M3 trunks in the column left of every row
    channels = {}
    for channel, net in draw.tracks:
        channels.setdefault(net, set()).add(channel)
    trunked = sum(len(found) > 1 for found in channels.values())
    if trunked > trunks:
        sys.exit(f"{trunked} nets need a trunk, and the column left of the rows holds {trunks}")
    draw.wire(snap(1.0 + primitives.TRUNK_W + (trunked - 1) * primitives.TRUNK_PITCH / 2))

    # thick gate oxide over the whole block
    draw.thick_oxide()
    return draw.cell, offset


def main():
    cell, offset = build()
    write_gds(cell, OUT, ROOT)
    print(f"largest centroid offset of the matched sets: {offset:.3f} um")


if __name__ == "__main__":
    main()
