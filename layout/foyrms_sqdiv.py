#!/usr/bin/env python3
"""Common-centroid layout of the squarer/divider core foyrms_sqdiv in IHP SG13G2 thick-oxide devices."""

import math
import pathlib
import sys

import gdstk

from primitives import (ACTIV, BRIDGE, CONT, CONT_SIZE, GRID, ISLAND_GAP, M1_W, METAL1, NBL_INSET, NBULAY, NWELL,
                        PWELL_GAP, RING, TEXT, WALL, WELL_SPACE, Drawing, alternate, band_height, centred, dummy,
                        group, island, mirror_pair, row_height, snap, write_gds)
import primitives

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/foyrms_sqdiv.spice"
OUT = ROOT / "build/gds/foyrms_sqdiv.gds"
CELL = "foyrms_sqdiv"

# Sizes: finger width and length (um), fingers in a unit, units in a device.
# The schematic's w is their product and its ng is fingers times units.
SIZES = {
    "SEGMENT": (5.25, 3.5, 2, 1),  # each half of M1, M2, S1, S2, M3, M3C
    "XP": (10.0, 4.0, 2, 64),      # XP1, XP2
    "XPC": (10.0, 2.0, 2, 8),      # XP1C, XP2C
    "XQCC": (8.0, 2.0, 22, 1),
    "XQ": (16.0, 10.0, 1, 11),
    "XQO": (16.0, 10.0, 1, 1),
    "XQC": (8.0, 2.0, 2, 1),
    "XIN": (10.0, 1.0, 2, 1),      # XIN, XINB
    "XIP": (10.0, 1.0, 4, 1),      # XIP, XIPB
    "XIGP": (10.0, 1.0, 4, 1),
    "XIQ": (10.0, 2.0, 5, 1),
    "XSGN": (1.0, 2.0, 1, 1),
    "XAN": (10.0, 5.0, 2, 1),      # XAN, XON
    "XBP": (10.0, 2.5, 2, 1),      # XBP, XOP
}
SEGMENTS = ["XS2A", "XS2B", "XS1A", "XS1B", "XM1A", "XM1B", "XM2A", "XM2B", "XM3A", "XM3B", "XM3CA", "XM3CB"]
TABLE_OF = ({name: "SEGMENT" for name in SEGMENTS}
            | {name: name for name in ("XQCC", "XQ", "XQO", "XQC", "XIN", "XIP", "XIGP", "XIQ", "XSGN", "XAN", "XBP")}
            | {"XP1": "XP", "XP2": "XP", "XP1C": "XPC", "XP2C": "XPC", "XQO2": "XQO", "XQX": "XQO", "XQC2": "XQC",
               "XINB": "XIN", "XIPB": "XIP", "XON": "XAN", "XOP": "XBP"})
PORTS = ["VDD", "VSS", "IIN", "V2", "IDIV2", "F", "NCAS", "PCAS", "PSUM", "QG", "QG2", "PBIAS", "OFF"]

XP_ROWS = 8

# netlist check

def check_netlist():
    primitives.check_netlist(NETLIST, SIZES, TABLE_OF, ROOT)


# floorplan

def segment(drain, gate, source):
    width, length, fingers, _ = SIZES["SEGMENT"]
    return island(length, width, alternate(source, [drain], fingers), gate)


def quad_bands(x):
    """Constant-sum quad with M3 and M3C: rows bottom to top, substrate column left, isolated column right.

    The A and B halves of each device sit in rows mirrored about the array's middle, so every
    device has its centroid there, and the isolated wells of S2 and M3C wrap around M2's.
    """
    rows = [  # (substrate unit, isolated unit, well net)
        (segment("M3M", "PAIR", "VSS"), segment("M3CM", "V2", "M3D"), "M3D"),     # M3 B, M3C B
        (segment("S1M", "MID", "VSS"), segment("S2M", "V2", "MID"), "MID"),       # S1 B, S2 B
        (segment("M1M", "PAIR", "VSS"), segment("M2M", "V2", "PAIR"), "PAIR"),    # M1 B, M2 B
        (segment("PAIR", "PAIR", "M1M"), segment("PSUM", "V2", "M2M"), "PAIR"),   # M1 A, M2 A
        (segment("MID", "MID", "S1M"), segment("V2", "V2", "S2M"), "MID"),        # S1 A, S2 A
        (segment("M3D", "PAIR", "M3M"), segment("PSUM", "V2", "M3CM"), "M3D"),    # M3 A, M3C A
    ]
    width, length, _, _ = SIZES["SEGMENT"]
    bands = []
    for substrate, isolated, well in rows:
        left = group([dummy(length, width, "VSS"), substrate, dummy(length, width, "VSS")], "VSS", x=x)
        # the isolated column starts past the ring, the S2 bridge and a wall
        inner = left["x1"] + 1.2 + RING + BRIDGE + WALL + 0.8
        right = group([dummy(length, width, well), isolated, dummy(length, width, well)], well, x=inner)
        bands.append({"w": width, "groups": [left, right], "well": well})
    return bands


def remainder_bands(centre):
    """XQ and XQX around XQO and XQO2, and the cascodes XQCC, XQC and XQC2 beside the middle row.

    XQO keeps the centre of XQ's array, and XQO2 sits one pitch to its right, the nearest place
    to the centre. The top row moves left by beside/above pitches to take the middle row's shift
    out, so XQ's centroid stays on XQO's, and the rows sit b and a steps away for the same in y.
    """
    width, length, _, units = SIZES["XQ"]
    beside = max(1, round(units / 6))
    above = math.ceil((units - 2 * beside) / 2)
    below = units - 2 * beside - above
    unit = island(length, width, ["VSS", "QD"], "QG")
    spare = dummy(length, width, "VSS")
    pitch = unit["span"] + ISLAND_GAP
    out = island(length, width, ["VSS", "FOUT"], "QG")
    out2 = island(length, width, ["VSS", "FOUT2"], "QG2")
    twelfth = island(length, width, ["VSS", "QD"], "QG2")

    def row(middle, shift=0.0):
        return centred([spare] + middle + [spare], "VSS", centre + shift * pitch, pitch)

    cwidth, clength, cfingers, _ = SIZES["XQCC"]
    owidth, olength, ofingers, _ = SIZES["XQC"]
    cascodes = [dummy(clength, cwidth, "VSS"), island(clength, cwidth, alternate("QD", ["IDIV2"], cfingers), "NCAS"),
                island(olength, owidth, alternate("FOUT", ["F"], ofingers), "NCAS"),
                island(olength, owidth, alternate("FOUT2", ["F"], ofingers), "NCAS"), dummy(clength, cwidth, "VSS")]
    # XQX takes the middle row's last place. The crest pair is exact only with XQX six pitches
    # right of XQO, and this place leaves it a sixth of a pitch off for one pitch of width.
    middle = row([unit] * beside + [out, out2] + [unit] * beside + [twelfth], 1.0)
    beside_group = group(cascodes, "VSS", x=middle["x1"] + 2.0)
    return [{"w": width, "groups": [row([unit] * below)], "steps": above},
            {"w": width, "groups": [middle, beside_group], "steps": below},
            {"w": width, "groups": [row([unit] * above, -beside / above)]}]


def mirror_bands(x):
    """Summing mirror XP1 (A) and XP2 (B) in ABBA rows, and its cascodes XP1C and XP2C below."""
    width, length, fingers, units = SIZES["XP"]
    cwidth, clength, cfingers, cunits = SIZES["XPC"]
    if (2 * units) % (4 * XP_ROWS) or cunits % 2:
        sys.exit("the mirror's units do not fill whole ABBA groups: check SIZES and XP_ROWS")
    per_row = 2 * units // XP_ROWS
    bands = []
    order = ["A", "B", "B", "A"] * (2 * cunits // 4)
    runs = []
    for name in order:
        if runs and runs[-1][0] == name:
            runs[-1][1] += 1
        else:
            runs.append([name, 1])
    cascode = [dummy(clength, cwidth, "VDD", "p")]
    for name, count in runs:
        source, drain = ("SUMS", "PSUM") if name == "A" else ("COPYS", "IDIV2")
        cascode.append(island(clength, cwidth, alternate(source, [drain], cfingers * count), "PCAS", "p"))
    cascode.append(dummy(clength, cwidth, "VDD", "p"))
    bands.append({"w": cwidth, "groups": [group(cascode, "VDD", "p", x)]})
    for index in range(XP_ROWS):
        pattern = ["SUMS", "COPYS", "COPYS", "SUMS"] if index % 2 == 0 else ["COPYS", "SUMS", "SUMS", "COPYS"]
        drains = [pattern[unit % 4] for unit in range(per_row)]
        nets = alternate("VDD", drains, fingers * per_row)
        row = [dummy(length, width, "VDD", "p"), island(length, width, nets, "PSUM", "p"), dummy(length, width, "VDD", "p")]
        bands.append({"w": width, "groups": [group(row, "VDD", "p", x)]})
    return bands


def stage_bands(x):
    """Input stage: the NMOS row, XIGP's row and the PMOS row.

    The NMOS row holds the mirror XAN/XON, XINB, XIN and XSGN, and beside it XIPB and XIP, each
    in its own NWell on its source. The PMOS row holds the mirror XBP/XOP and XIQ; it is drawn
    as the lowest row of the summing mirror's NWell.
    """
    def device(key, nets, gate, kind="n"):
        width, length, _, _ = SIZES[key]
        return island(length, width, nets, gate, kind)

    fingers = {key: SIZES[key][2] * SIZES[key][3] for key in SIZES}
    nmos = group(mirror_pair(SIZES["XAN"], "n", "PD", "VSS", "PD", "PAIR")
                 + [device("XIN", alternate("RS", ["VGN"], fingers["XIN"]), "VGN"),
                    device("XIN", alternate("ND", ["IIN"], fingers["XIN"]), "VGN"),
                    device("XSGN", alternate("VSS", ["VGN"], fingers["XSGN"]), "OFF")], "VSS", x=x)
    # NWell 0.7 um around each group: 0.9 um to the NMOS tie, 2.6 um between the two wells (NW.b1)
    replica = group([device("XIP", alternate("RS", ["VGP"], fingers["XIP"]), "VGP", "p")], "RS", "p", x=nmos["x1"] + 1.6)
    common_gate = group([device("XIP", alternate("IIN", ["PD"], fingers["XIP"]), "VGP", "p")], "IIN", "p",
                     x=replica["x1"] + 4.0)
    tall = group([device("XIGP", alternate("VSS", ["VGP"], fingers["XIGP"]), "VGP")], "VSS", x=x)
    pmos = group(mirror_pair(SIZES["XBP"], "p", "ND", "VDD", "ND", "PAIR")
                 + [device("XIQ", alternate("VDD", ["VGN"], fingers["XIQ"]), "PBIAS", "p")], "VDD", "p", x=x)
    return {"nmos": {"w": SIZES["XAN"][0], "groups": [nmos, replica, common_gate]},
            "tall": {"w": SIZES["XIGP"][0], "groups": [tall]},
            "pmos": {"w": SIZES["XBP"][0], "groups": [pmos]}}


def check_centroid(bands):
    """Stop unless XQ's centroid lies on XQO's, and return that offset and the crest pair's.

    The crest pair is XQ and XQX against XQO and XQO2. Each band's y is its tie strip's.
    """
    where = {}
    for band in bands:
        for grp in band["groups"]:
            for item in grp["islands"]:
                if item["gate"] in ("QG", "QG2"):
                    where.setdefault((item["gate"], item["nets"][1]), []).append(
                        (item["x"] + item["span"] / 2, band["y"]))

    def offset(diode, copy):
        ends = [[point for key in keys for point in where[key]] for keys in (diode, copy)]
        (dx, dy), (cx, cy) = ([sum(axis) / len(points) for axis in zip(*points)] for points in ends)
        return dx - cx, dy - cy

    default = offset([("QG", "QD")], [("QG", "FOUT")])
    crest = offset([("QG", "QD"), ("QG2", "QD")], [("QG", "FOUT"), ("QG2", "FOUT2")])
    if max(map(abs, default)) > GRID:
        sys.exit(f"XQ's centroid is ({default[0]:.3f}, {default[1]:.3f}) um off XQO's")
    return [tuple(snap(value) for value in pair) for pair in (default, crest)]


def isolated_region(draw, bands, ys, tops):
    """NWell ring, walls and nBuLay around the three isolated wells, and the ring's N+ ties.

    Returns the ring ties' rising connections (to VDD in the top row's channel) and the region.
    """
    groups = [band["groups"][1] for band in bands]
    xc0 = min(grp["x0"] for grp in groups) - 0.8
    xc1 = max(grp["x1"] for grp in groups) + 0.8
    x0, x1 = xc0 - WALL - BRIDGE - RING, xc1 + WALL + BRIDGE + RING
    y0 = ys[0] - 0.8 - RING
    y1 = tops[-1] + 0.7 + RING
    # walls between rows of different wells, in the channel above the lower row
    walls = {}
    for index in range(len(bands) - 1):
        if bands[index]["well"] != bands[index + 1]["well"]:
            bottom = tops[index] + 0.4
            # M2's well starts just under its first tie strip: every um2 of it loads PAIR
            if bands[index + 1]["well"] == "PAIR":
                bottom = snap(ys[index + 1] - WELL_SPACE - 0.08 - WALL)
            walls[index] = (bottom, bottom + WALL)
            if bottom < tops[index] + 0.4 or bottom + WALL + WELL_SPACE > ys[index + 1]:
                sys.exit(f"channel above quad row {index} is too low for a well wall")
    first, last = walls[0], walls[len(bands) - 2]
    inner = walls[1], walls[3]
    wells = {
        "PAIR": [(xc0, inner[0][1], xc1, inner[1][0])],
        "MID": [(x0 + RING, first[1], xc1, inner[0][0]), (x0 + RING, inner[1][1], xc1, last[0]),
                (x0 + RING, first[1], x0 + RING + BRIDGE, last[0])],
        "M3D": [(x0 + RING, y0 + RING, x1 - RING, first[0]), (x0 + RING, last[1], x1 - RING, y1 - RING),
                (xc1 + WALL, y0 + RING, x1 - RING, y1 - RING)],
    }
    holes = [gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d))) for parts in wells.values() for a, b, c, d in parts]
    ring = gdstk.boolean(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))), holes, "not",
                         layer=NWELL[0], datatype=NWELL[1])
    draw.cell.add(*ring)
    draw.rect(NBULAY, x0 + NBL_INSET, y0 + NBL_INSET, x1 - NBL_INSET, y1 - NBL_INSET)
    for net, parts in wells.items():
        a, b, c, d = parts[0]
        draw.cell.add(gdstk.Label(net, (snap((a + c) / 2), snap((b + d) / 2)), layer=TEXT[0], texttype=TEXT[1]))

    rising = []
    for xm in (x0 + RING / 2, x1 - RING / 2):
        draw.rect(ACTIV, xm - 0.2, y0 + 0.8, xm + 0.2, y1 - 0.8)
        for index in range(int((y1 - y0 - 1.6 - 0.3) / 0.72) + 1):
            draw.square(CONT, xm, y0 + 0.8 + 0.15 + index * 0.72, CONT_SIZE)
        draw.rect(METAL1, xm - M1_W / 2, y0 + 0.8, xm + M1_W / 2, y1 - 0.8)
        rising.append(("VDD", xm, y0 + 0.8))
    return rising, (x0, y0, x1, y1)


def build():
    check_netlist()
    draw = Drawing(CELL, PORTS)
    left = 1.0
    quad = quad_bands(left)
    substrate = quad[0]["groups"][0]
    remainder = remainder_bands((substrate["x0"] + substrate["x1"]) / 2)
    stage = stage_bands(left)
    mirror = [stage["pmos"]] + mirror_bands(left)

    # remainder rows, spaced so that XQ's centroid falls on XQO's
    step = max(band_height(remainder[0]) / remainder[0]["steps"], band_height(remainder[1]) / remainder[1]["steps"])
    y = 1.0
    for band in remainder:
        band["y"] = y
        rising, top = draw.band(band, y)
        end = draw.channel(rising, top)
        y = snap(y + step * band["steps"]) if "steps" in band else end
    offsets = check_centroid(remainder)

    # XIGP under the quad's substrate column, whose tie strip is the nearest one to its top
    rising, top = draw.band(stage["tall"], end)
    end = draw.channel(rising, top)

    # quad rows at one pitch, so the mirrored halves share the centroid, with room for a well wall
    pitch = snap(max([band_height(band) for band in quad] + [row_height(quad[0]) + 0.4 + WALL + WELL_SPACE + 0.2]))
    y = snap(end + 0.3 + RING + 0.8)
    ys, tops, risings = [], [], []
    for band in quad:
        ys.append(y)
        rising, top = draw.band(band, y)
        tops.append(top)
        risings.append(rising)
        y = snap(y + pitch)
    ring_rising, region = isolated_region(draw, quad, ys, tops)
    for index, rising in enumerate(risings):
        end = draw.channel(rising, tops[index], ring_rising if index == len(quad) - 1 else ())

    # input stage NMOS row, with the source wells of XIPB and XIP
    y = snap(max(end, region[3] + PWELL_GAP) + WELL_SPACE + 0.1)
    rising, top = draw.band(stage["nmos"], y)
    for grp in stage["nmos"]["groups"]:
        if grp["kind"] == "p":
            draw.rect(NWELL, grp["x0"] - 0.7, y - 0.7, grp["x1"] + 0.7, top + 0.1)
    end = draw.channel(rising, top)

    # stage PMOS row, mirror and its cascodes in one NWell, 2 um above the source wells (NW.b1)
    draw.nwell_rows(mirror, max(end, top + 0.1 + 2.0))

    draw.wire(snap(region[0] - 1.0))

    # thick gate oxide over the whole core
    draw.thick_oxide()
    return draw.cell, offsets


def main():
    cell, (default, crest) = build()
    write_gds(cell, OUT, ROOT)
    print(f"centroid offsets: XQ on XQO ({default[0]:.3f}, {default[1]:.3f}) um, "
          f"XQ and XQX on XQO and XQO2 ({crest[0]:.3f}, {crest[1]:.3f}) um")


if __name__ == "__main__":
    main()
