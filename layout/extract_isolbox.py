#!/usr/bin/env python3
"""Magic's extraction of a drawn block, its fingers merged, with an isolbox line added for every drawn isolated p-well.

    python3 layout/extract_isolbox.py [CELL]      (foyrms_sqdiv by default)
"""

import math
import pathlib
import re
import subprocess
import sys
import tomllib

import gdstk

from merge_fingers import NetlistError, merge_fingers, mos_count

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = sys.argv[1] if len(sys.argv) > 1 else "foyrms_sqdiv"
CONFIG = ROOT / f"signoff/{CELL}.toml"
SCHEMATIC = ROOT / f"spice/{CELL}.spice"
GDS = ROOT / f"build/gds/{CELL}.gds"
TWIN = ROOT / f"build/lvs/{CELL}.spice"
TWIN_CONFIG = ROOT / f"build/lvs/{CELL}_twin.toml"
MATCH_CONFIG = ROOT / f"build/lvs/{CELL}_match.toml"
EXTRACTED = ROOT / f"build/extracted/{CELL}.spice"
WITH_WELLS = ROOT / f"build/extracted/{CELL}_iso.spice"
NWELL, NBULAY, TEXT = (31, 0), (32, 0), (63, 0)
ISOLBOX = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox\b", re.I)
# the isolbox model's NWell ring is 1.05 um wide on every side
RING = 2 * 1.05


def fail(message):
    sys.exit(f"{pathlib.Path(sys.argv[0]).name}: {message}")


def isolbox_lines(path):
    return [ISOLBOX.match(line) for line in path.read_text().splitlines() if ISOLBOX.match(line)]


def match_config(path, schematic, name):
    """A configuration for Magic's match alone, naming schematic and none of the project's extracted netlists.

    signoff extract stops on a configuration whose extracted netlist does not exist yet, and that
    netlist is what this script writes.
    """
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f'include = "{config["include"]}"\n'
        f'name = "{name}"\n\n[library]\ncells = ["{CELL}"]\n'
        f'layout = "{library["layout"]}"\nschematic = "{schematic}"\n'
        f'parasitics = "{library.get("parasitics", "c")}"\n')
    return path.relative_to(ROOT)


def write_twin():
    """The schematic less its isolbox lines, and a configuration that names it, for Magic's match."""
    text = SCHEMATIC.read_text()
    twin = "\n".join(line for line in text.splitlines() if not ISOLBOX.match(line)) + "\n"
    if twin == text:
        fail(f"{SCHEMATIC.relative_to(ROOT)} holds no isolbox line")
    TWIN.parent.mkdir(parents=True, exist_ok=True)
    TWIN.write_text(twin)
    return match_config(TWIN_CONFIG, TWIN.relative_to(ROOT), f"{CELL}-twin")


def isolated_wells():
    """[(net, area, perimeter)] of every p-region over nBuLay that NWell surrounds, named by its TEXT label."""
    if not GDS.exists():
        fail(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    library = gdstk.read_gds(GDS)
    top = [cell for cell in library.top_level() if cell.name == CELL]
    if not top:
        fail(f"{GDS.relative_to(ROOT)} has no cell {CELL}")
    cell = top[0].copy(CELL).flatten()
    nwell = cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])
    nbulay = cell.get_polygons(layer=NBULAY[0], datatype=NBULAY[1])
    labels = [label for label in cell.get_labels(layer=TEXT[0], texttype=TEXT[1])]
    wells = []
    for piece in gdstk.boolean(nbulay, nwell, "not"):
        rim = gdstk.boolean(gdstk.offset(piece, 0.01), nwell + [piece], "not")
        if rim:
            fail(f"p-region at {piece.bounding_box()[0]} over nBuLay is not enclosed by NWell")
        names = [label.text for label in labels if piece.contain(label.origin)]
        if len(names) != 1:
            fail(f"isolated well at {piece.bounding_box()[0]} has {len(names)} net labels on TEXT")
        wells.append((names[0], piece.area(), piece.perimeter()))
    return wells


def box_size(area, perimeter):
    """isolbox w and l (um) whose p-well has the drawn area and perimeter."""
    half = perimeter / 4
    root = math.sqrt(max(half * half - area, 0.0))
    return half + root + RING, half - root + RING


def main():
    if not CONFIG.exists():
        fail(f"{CONFIG.relative_to(ROOT)} is missing")
    # Magic's match needs a schematic that signoff's LVS can read
    if isolbox_lines(SCHEMATIC):
        config = write_twin()
    else:
        config = match_config(MATCH_CONFIG, SCHEMATIC.relative_to(ROOT), f"{CELL}-match")
    run = subprocess.run(["signoff", "extract", str(config), CELL], cwd=ROOT, text=True, capture_output=True)
    print(run.stdout.strip())
    if run.returncode != 0 or not EXTRACTED.exists():
        fail(f"signoff extract failed: {run.stderr.strip() or run.stdout.strip()}")
    text = EXTRACTED.read_text()
    if ".ends" not in text:
        fail(f"{EXTRACTED.relative_to(ROOT)} has no .ends")

    # one instance a device, as the schematic writes it, so each device takes one mismatch draw
    try:
        merged = merge_fingers(text)
    except NetlistError as error:
        fail(f"{EXTRACTED.relative_to(ROOT)}: {error}")
    print(f"MOS devices: {mos_count(text)} extracted, {mos_count(merged)} with the parallel fingers merged")
    text = merged

    # isolated body nets of the extracted NMOS, as Magic spells them
    bodies = {fields[4] for fields in (line.split() for line in text.splitlines())
              if len(fields) > 5 and fields[0].startswith("X") and fields[5] == "sg13_hv_nmos"}
    spelled = {net.upper(): net for net in bodies if net.upper() != "VSS"}
    wells = isolated_wells()
    drawn = {net.upper() for net, _, _ in wells}
    if drawn != set(spelled) or len(drawn) != len(wells):
        fail(f"isolated wells labelled {sorted(drawn)} but NMOS bodies off VSS are {sorted(spelled)}")

    lines = []
    for index, (net, area, perimeter) in enumerate(sorted(wells)):
        width, length = box_size(area, perimeter)
        lines.append(f"XISO{index} {spelled[net.upper()]} VDD VSS isolbox l={length:.3f}e-6 w={width:.3f}e-6")
        print(f"{net}: p-well {area:.1f} um2, perimeter {perimeter:.1f} um, isolbox {width:.3f} x {length:.3f} um")
    head, tail = text.rsplit(".ends", 1)
    if lines:
        head += "* isolated p-wells, from the drawn NWell holes over nBuLay\n" + "\n".join(lines) + "\n"
    WITH_WELLS.write_text(head + ".ends" + tail)
    print(f"wrote {WITH_WELLS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
