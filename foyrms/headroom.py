"""Headroom bench as a command: python3 -m foyrms.headroom.

The deck benches/headroom.sp probes devices of the core by their schematic names. Magic numbers the
devices of the extracted core afresh, so each probe is renamed to an extracted finger with the same
model, gate and channel nets before the deck runs.
"""

import os
import re
import sys
from pathlib import Path

from foyrms import extract, measure, post

DECK = Path("benches/headroom.sp")
SCHEMATIC = Path("spice/foyrms_sqdiv.spice")
CORE = "foyrms_sqdiv"
PROBE = re.compile(r"xcore\.(\w+)\.n(sg13_hv_[np]mos)")


def instances(text, cell):
    """Instance name -> (model, drain, gate, source) of one subcircuit, names in lower case."""
    found, inside = {}, False
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == cell
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5 and fields[5].startswith("sg13_hv"):
            found[fields[0]] = (fields[5], fields[1], fields[2], fields[3])
    return found


def rename(deck, schematic, extracted):
    renamed = {}
    for name, _ in sorted(set(PROBE.findall(deck.lower()))):
        if name in extracted:
            continue
        if name not in schematic:
            raise measure.MeasurementError(f"{name} is in neither view of {CORE}")
        model, drain, gate, source = schematic[name]
        match = [other for other, (m, d, g, s) in sorted(extracted.items())
                 if m == model and g == gate and {d, s} == {drain, source}]
        if not match:
            raise measure.MeasurementError(f"no extracted finger of {name} ({drain} {gate} {source})")
        renamed[name] = match[0]
    return re.sub(r"xcore\.(\w+)\.", lambda m: f"xcore.{renamed.get(m.group(1).lower(), m.group(1))}.",
                  deck, flags=re.IGNORECASE)


def parameters(deck, environment):
    """The deck with each .param that signoff sets for a row (SIGNOFF_IRMS, SIGNOFF_CREST) put in its place."""
    for name in ("irms", "crest"):
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasurementError(f"{DECK}: .param {name} found {count} times, expected once")
    return deck


def main():
    try:
        folder, header, netlist = extract.environment()
    except extract.SimulationError as error:
        sys.stderr.write(f"headroom: {error}\n")
        return 2

    title, body = DECK.read_text().split("\n", 1)
    try:
        body = rename(body, instances(SCHEMATIC.read_text(), CORE), instances(netlist.read_text(), CORE))
        body = parameters(body, os.environ)
        extract.run_deck(folder, "headroom", f"{title}\n.include {header}\n.include {netlist}\n{body}")
    except (measure.MeasurementError, extract.SimulationError) as error:
        sys.stderr.write(f"headroom: {error}\n")
        return 1
    return post.main(["post", "headroom"])


if __name__ == "__main__":
    sys.exit(main())
