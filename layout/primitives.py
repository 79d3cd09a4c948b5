"""Drawing primitives that the block layouts share: layers and rules of IHP SG13G2 thick-oxide
devices, the size check against a block's netlist, islands of fingers over tie strips, rows with
their channels of M2 tracks, and M3 trunks.

Each block's floorplan, matching pattern and wiring stay in that block's own script.
"""

import math
import re
import sys

import gdstk

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PSD, NWELL, NBULAY, THICKOX, TEXT = (14, 0), (31, 0), (32, 0), (44, 0), (63, 0)

# rules, in um
GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
SD_END, SD_MID = 0.34, 0.38
ENDCAP, BUS_GAP, BUS_H = 0.18, 0.30, 0.36
TIE_H, TIE_GAP, TIE_EXT = 0.30, 0.50, 1.0
ISLAND_GAP = 0.6
M1_W, VIA_SIZE = 0.26, 0.19
TRACK_W, TRACK_PITCH, CH_BOTTOM, CH_TOP = 0.30, 0.60, 0.50, 0.70
TRUNK_W, TRUNK_PITCH = 0.30, 1.0
WELL_SPACE = 0.62      # NWell to thick-oxide N+ or P+ Activ (NW.c1, NW.d1, NW.e1, NW.f1)
RING, BRIDGE, WALL = 2.0, 2.0, 1.0
NBL_INSET = 0.4
PWELL_GAP = 3.5        # isolated region to the PMOS NWell


def snap(value):
    return round(value / GRID) * GRID


# netlist check

def check_netlist(netlist, sizes, table_of, root):
    """Every sized instance of the schematic must agree with the size table.

    sizes maps a key to (finger width, length, fingers in a unit, units in a device); table_of maps
    an instance to its key where the two differ. The schematic's w is their product and its ng is
    fingers times units.
    """
    found = {}
    for line in netlist.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_hv_"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.+-]+)", line.split("$")[0]))
        found[fields[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"]))
    wanted = {name: table_of.get(name, name) for name in found}
    problems = [name for name in sorted(table_of) if name not in found]
    for name, key in wanted.items():
        if key not in sizes:
            problems.append(f"{name} (not in the size table)")
            continue
        width, length, fingers, units = sizes[key]
        if not (math.isclose(found[name][0], width * fingers * units) and math.isclose(found[name][1], length)
                and found[name][2] == fingers * units):
            problems.append(f"{name} w/l/ng {found[name]} against the table {sizes[key]}")
    if problems:
        sys.exit(f"{netlist.relative_to(root)} disagrees with the size table: " + "; ".join(problems))


# devices

def island(length, width, nets, gate, kind="n"):
    """A strip of len(nets) - 1 fingers sharing their diffusions; nets lists the diffusions left to right."""
    fingers = len(nets) - 1
    span = 2 * SD_END + fingers * length + (fingers - 1) * SD_MID
    return {"l": length, "w": width, "nets": nets, "gate": gate, "kind": kind, "span": snap(span)}


def dummy(length, width, bulk, kind="n"):
    return island(length, width, [bulk, bulk], bulk, kind)


def alternate(source, drains, count):
    """Diffusions S D S D ... S for count fingers, drains cycling through the list."""
    nets = [source]
    for finger in range(count):
        if finger % 2 == 0:
            nets.append(drains[(finger // 2) % len(drains)])
        else:
            nets.append(source)
    return nets


def group(islands, bulk, kind="n", x=0.0):
    """Islands side by side over one tie strip; x is the tie's left end."""
    at, placed = x + TIE_EXT, []
    for item in islands:
        placed.append(dict(item, x=snap(at)))
        at += item["span"] + ISLAND_GAP
    right = at - ISLAND_GAP + TIE_EXT
    return {"islands": placed, "bulk": bulk, "kind": kind, "x0": snap(x), "x1": snap(right)}


def centred(islands, bulk, centre, pitch):
    """A row of equal islands at a fixed pitch around centre (x of the middle island's centre)."""
    count = len(islands)
    spread = [dict(item, x=snap(centre + (index - (count - 1) / 2) * pitch - item["span"] / 2))
              for index, item in enumerate(islands)]
    return {"islands": spread, "bulk": bulk, "kind": "n",
            "x0": snap(spread[0]["x"] - TIE_EXT), "x1": snap(spread[-1]["x"] + spread[-1]["span"] + TIE_EXT)}


def mirror_pair(size, kind, gate, source, first, second):
    """Two mirror devices of two fingers each in one island, A B B A, with a dummy at each end.

    size is the devices' (finger width, length, fingers, units). A's drain diffusions end the
    island and B's lies in its middle, so both centroids fall on the island's centre.
    """
    width, length, fingers, units = size
    if fingers * units != 2:
        sys.exit(f"the A B B A pattern wants two fingers a device, not {fingers * units}")
    pattern = island(length, width, [first, source, second, source, first], gate, kind)
    return [dummy(length, width, source, kind), pattern, dummy(length, width, source, kind)]


# drawing

def band_nets(band):
    """Nets that rise from a row into the channel above it: ties, gates and every diffusion off the bulk."""
    nets = []
    for grp in band["groups"]:
        nets.append(grp["bulk"])
        for item in grp["islands"]:
            nets += [item["gate"]] + [net for net in item["nets"] if net != grp["bulk"]]
    return list(dict.fromkeys(nets))


def channel_height(tracks):
    return CH_BOTTOM + tracks * TRACK_PITCH + CH_TOP


def row_height(band):
    return TIE_H + TIE_GAP + band["w"] + BUS_GAP + BUS_H


def band_height(band):
    return row_height(band) + channel_height(len(band_nets(band)))


class Drawing:
    """One block's cell: rows of islands, channels of M2 tracks above them, and M3 trunks.

    ports are the nets that get a label on their first track.
    """

    def __init__(self, name, ports):
        self.cell = gdstk.Cell(name)
        self.ports = list(ports)
        self.tracks = {}    # (channel, net) -> [y, xs]
        self.channels = 0

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts_along_y(self, x, y0, y1):
        count = int((y1 - y0 - CONT_SIZE) / CONT_PITCH + 1e-9) + 1
        start = snap((y0 + y1 - (count - 1) * CONT_PITCH) / 2)
        for index in range(count):
            self.square(CONT, x, start + index * CONT_PITCH, CONT_SIZE)

    def contacts_along_x(self, x0, x1, y, pitch=0.72):
        count = int((x1 - x0 - CONT_SIZE) / pitch + 1e-9) + 1
        start = snap((x0 + x1 - (count - 1) * pitch) / 2)
        for index in range(count):
            self.square(CONT, start + index * pitch, y, CONT_SIZE)

    def band(self, band, y):
        """Draw one row of groups with its tie strip at y; return the connections that rise into its channel."""
        act = y + TIE_H + TIE_GAP
        bus = act + band["w"] + BUS_GAP
        tie_mid = y + TIE_H / 2
        rising = []
        for grp in band["groups"]:
            # tie strip: P+ to the substrate or an isolated well, N+ in the PMOS NWell
            self.rect(ACTIV, grp["x0"], y, grp["x1"], y + TIE_H)
            self.contacts_along_x(grp["x0"] + 0.07, grp["x1"] - 0.07, tie_mid)
            self.rect(METAL1, grp["x0"], tie_mid - M1_W / 2, grp["x1"], tie_mid + M1_W / 2)
            if grp["kind"] == "n":
                self.rect(PSD, grp["x0"] - 0.03, y - 0.03, grp["x1"] + 0.03, y + TIE_H + 0.03)
            else:
                first, last = grp["islands"][0], grp["islands"][-1]
                self.rect(PSD, first["x"] - 0.18, act - 0.4, last["x"] + last["span"] + 0.18, bus + BUS_H + 0.1)
            for end in (grp["x0"] + 0.3, grp["x1"] - 0.3):
                rising.append((grp["bulk"], end, tie_mid - M1_W / 2))

            for item in grp["islands"]:
                x, length, width = item["x"], item["l"], item["w"]
                self.rect(ACTIV, x, act, x + item["span"], act + width)
                gates = [x + SD_END + finger * (length + SD_MID) for finger in range(len(item["nets"]) - 1)]
                for start in gates:
                    self.rect(GATPOLY, start, act - ENDCAP, start + length, bus + BUS_H)
                    self.square(CONT, start + length / 2, bus + BUS_H / 2, CONT_SIZE)
                    rising.append((item["gate"], start + length / 2, bus + BUS_H / 2 - CONT_SIZE / 2 - 0.05))
                self.rect(GATPOLY, gates[0], bus, gates[-1] + length, bus + BUS_H)
                centres = [x + 0.15] + [start + length + SD_MID / 2 for start in gates[:-1]] + [x + item["span"] - 0.15]
                for net, centre in zip(item["nets"], centres):
                    self.contacts_along_y(centre, act + 0.07, act + width - 0.07)
                    if net == grp["bulk"]:
                        self.rect(METAL1, centre - M1_W / 2, tie_mid, centre + M1_W / 2, act + width)
                    else:
                        rising.append((net, centre, act))
        return rising, bus + BUS_H

    def channel(self, rising, bottom, extra=()):
        """Give every net that rises here one M2 track; return the channel's top."""
        self.channels += 1
        nets = list(dict.fromkeys(net for net, _, _ in list(rising) + list(extra)))
        ys = {net: snap(bottom + CH_BOTTOM + TRACK_W / 2 + slot * TRACK_PITCH) for slot, net in enumerate(nets)}
        for net, x, y0 in list(rising) + list(extra):
            top = ys[net] + VIA_SIZE / 2 + 0.06
            self.rect(METAL1, x - M1_W / 2, y0, x + M1_W / 2, top)
            self.square(VIA1, x, ys[net], VIA_SIZE)
            self.tracks.setdefault((self.channels, net), [ys[net], []])[1].append(x)
        return bottom + channel_height(len(nets))

    def nwell_rows(self, bands, y):
        """PMOS rows from y upward, each with its channel, in one NWell; returns the top of the last channel."""
        y = snap(y + WELL_SPACE + 0.1)
        bottom = y - WELL_SPACE - 0.08
        for band in bands:
            rising, top = self.band(band, y)
            y = self.channel(rising, top)
        groups = [band["groups"][0] for band in bands]
        self.rect(NWELL, min(g["x0"] for g in groups) - 0.7, bottom, max(g["x1"] for g in groups) + 0.7, y)
        return y

    def thick_oxide(self):
        """ThickGateOx 0.6 um beyond everything drawn so far."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.rect(THICKOX, x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)

    def wire(self, centre):
        """M2 tracks, and an M3 trunk for every net whose tracks lie in more than one channel."""
        spread = {}
        for (_, net), (y, xs) in self.tracks.items():
            spread.setdefault(net, []).append(y)
        trunked = sorted(net for net, ys in spread.items() if len(ys) > 1)
        trunk_x = {net: snap(centre + (slot - (len(trunked) - 1) / 2) * TRUNK_PITCH) for slot, net in enumerate(trunked)}
        labelled = set()
        for (_, net), (y, xs) in sorted(self.tracks.items()):
            ends = xs + ([trunk_x[net]] if net in trunk_x else [])
            # a lone via gets 0.6 um of track (M2.d)
            middle = (min(ends) + max(ends)) / 2
            self.rect(METAL2, min(min(ends) - 0.2, middle - 0.3), y - TRACK_W / 2,
                      max(max(ends) + 0.2, middle + 0.3), y + TRACK_W / 2)
            if net in trunk_x:
                self.square(VIA2, trunk_x[net], y, VIA_SIZE)
            if net in self.ports and net not in labelled:
                labelled.add(net)
                self.cell.add(gdstk.Label(net, (snap(sum(ends) / len(ends)), y), layer=METAL2[0], texttype=25))
        for net, x in trunk_x.items():
            self.rect(METAL3, x - TRUNK_W / 2, min(spread[net]) - 0.2, x + TRUNK_W / 2, max(spread[net]) + 0.2)
        missing = set(self.ports) - labelled
        if missing:
            sys.exit(f"ports without a track: {' '.join(sorted(missing))}")




def write_gds(cell, path, root):
    """Write one block's cell and print its size."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path.relative_to(root)}: {cell.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
