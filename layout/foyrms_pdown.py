#!/usr/bin/env python3
"""Layout of foyrms_pdown, the enable buffer, power-down switches and crest decode, in IHP SG13G2 thick-oxide devices."""

import pathlib

from primitives import Drawing, group, island, snap, write_gds
import primitives

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/foyrms_pdown.spice"
OUT = ROOT / "build/gds/foyrms_pdown.gds"
CELL = "foyrms_pdown"

# Sizes: finger width and length (um), fingers in a unit, units in a device.
SIZES = {
    "INVERTER": (1.0, 0.5, 1, 1),  # XBN1, XBN2, XCN3
    "LOGIC": (2.0, 0.5, 1, 1),     # XBP1, XBP2, XCN1, XCN2, XCP1 to XCP3, XCQG, XCPB
    "CLAMP": (1.0, 2.0, 1, 1),     # gate line clamps and pull-ups
    "XSI0": (2.0, 1.0, 1, 1),
    "XSIN": (4.0, 1.0, 1, 1),
    "XSPF": (0.5, 4.0, 1, 1),
    "XCIF": (4.0, 0.5, 1, 1),
}
TABLE_OF = ({name: "INVERTER" for name in ("XBN1", "XBN2", "XCN3")}
            | {name: "LOGIC" for name in ("XBP1", "XBP2", "XCN1", "XCN2", "XCP1", "XCP2", "XCP3", "XCQG", "XCPB")}
            | {name: "CLAMP" for name in ("XSV2", "XSNC", "XSQ", "XSNG", "XSNM", "XSQG", "XSNF", "XCQGD", "XCIFD",
                                          "XSPB", "XSPC", "XSPD", "XSPS", "XSPG", "XSPV", "XCPBU")}
            | {name: name for name in ("XSI0", "XSIN", "XSPF", "XCIF")})
PORTS = ["VDD", "VSS", "EN", "I0", "IIN", "V2", "NCAS", "PCAS", "PBIAS", "IDIV", "IDIV2", "PSUM", "F", "PG", "NG",
         "IF", "IFLOOR", "V2P", "QG", "CREST", "QGC", "IFC", "PBC", "OFF"]


# netlist check

def check_netlist():
    primitives.check_netlist(NETLIST, SIZES, TABLE_OF, ROOT)


# floorplan

def device(key, nets, gate, kind="n"):
    """One finger, or two sharing their middle diffusion, of the size key."""
    width, length, _, _ = SIZES[key]
    return island(length, width, nets, gate, kind)


def pair(key, source, first, second, gate, kind="n"):
    return device(key, [first, source, second], gate, kind)


def row(islands, bulk, kind, x):
    return {"w": max(item["w"] for item in islands), "groups": [group(islands, bulk, kind, x)]}


def bands(x):
    """NMOS rows of logic and shunts over P+ ties, then PMOS rows of pull-ups and logic over N+ ties, bottom to top."""
    logic_n = row([device("INVERTER", ["VSS", "OFF"], "EN"),           # XBN1
                   device("INVERTER", ["VSS", "ON"], "OFF"),           # XBN2
                   device("LOGIC", ["VSS", "CRN"], "CREST"),           # XCN2
                   device("LOGIC", ["CRN", "CRB"], "ON"),              # XCN1
                   device("INVERTER", ["VSS", "CR"], "CRB"),           # XCN3
                   device("LOGIC", ["QGC", "QG"], "CR"),               # XCQG
                   pair("CLAMP", "VSS", "QGC", "IFC", "CRB"),          # XCQGD, XCIFD
                   device("XCIF", ["IFC", "IF"], "CR")], "VSS", "n", x)
    shunts = row([device("XSIN", ["IIN", "VSS"], "OFF"),
                  device("XSI0", ["VSS", "I0"], "OFF"),
                  pair("CLAMP", "VSS", "V2", "NCAS", "OFF"),          # XSV2, XSNC
                  pair("CLAMP", "VSS", "IDIV2", "NG", "OFF"),         # XSQ, XSNG
                  pair("CLAMP", "VSS", "IF", "QG", "OFF"),            # XSNM, XSQG
                  device("CLAMP", ["VSS", "IFLOOR"], "OFF")], "VSS", "n", x)  # XSNF
    pullups = row([pair("CLAMP", "VDD", "PBIAS", "PCAS", "ON", "p"),  # XSPB, XSPC
                   pair("CLAMP", "VDD", "IDIV", "PSUM", "ON", "p"),   # XSPD, XSPS
                   pair("CLAMP", "VDD", "PG", "V2P", "ON", "p"),      # XSPG, XSPV
                   device("XSPF", ["VDD", "F"], "ON", "p")], "VDD", "p", x)
    logic_p = row([device("LOGIC", ["VDD", "OFF"], "EN", "p"),        # XBP1
                   device("LOGIC", ["VDD", "ON"], "OFF", "p"),        # XBP2
                   device("LOGIC", ["VDD", "CRB"], "CREST", "p"),     # XCP2
                   device("LOGIC", ["CRB", "VDD"], "ON", "p"),        # XCP1
                   device("LOGIC", ["VDD", "CR"], "CRB", "p"),        # XCP3
                   device("LOGIC", ["PBIAS", "PBC"], "CRB", "p"),     # XCPB
                   device("CLAMP", ["PBC", "VDD"], "CR", "p")], "VDD", "p", x)  # XCPBU
    return [logic_n, shunts], [pullups, logic_p]


def build():
    check_netlist()
    draw = Drawing(CELL, PORTS)
    nmos, pmos = bands(1.0)

    y = 1.0
    for band in nmos:
        rising, top = draw.band(band, y)
        y = draw.channel(rising, top)

    # one NWell over both PMOS rows and their channels
    draw.nwell_rows(pmos, y)

    # trunks over the middle of the widest row
    widest = max((band["groups"][0] for band in nmos + pmos), key=lambda g: g["x1"] - g["x0"])
    draw.wire(snap((widest["x0"] + widest["x1"]) / 2))

    draw.thick_oxide()
    return draw.cell


def main():
    cell = build()
    write_gds(cell, OUT, ROOT)


if __name__ == "__main__":
    main()
