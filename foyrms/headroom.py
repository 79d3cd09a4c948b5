"""Headroom bench as a command: python3 -m foyrms.headroom.

The deck benches/headroom.sp probes devices of the blocks by their schematic names. Magic numbers the
devices of an extracted block afresh, so each probe into a block of the sign-off's netlist is renamed
to an extracted finger with the same model, gate and channel nets before the deck runs. A block
that the configuration leaves out of its netlist is read from its schematic in spice/.
"""

import os
import re
import sys
from pathlib import Path

from foyrms import extract, measure, post

DECK = Path("benches/headroom.sp")
TOP = Path("spice/foyrms.spice")
CORE = "foyrms_sqdiv"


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


def blocks(text, top="foyrms"):
    """Instance name -> subcircuit of every instance in the top level, names in lower case."""
    found, inside = {}, False
    for line in text.lower().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == top
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            found[fields[0]] = [field for field in fields if "=" not in field][-1]
    return found


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}


def rename(deck, schematic, extracted, block="xcore", cell=CORE):
    """The deck with each probe into block moved from its schematic device to an extracted one."""
    probe = re.compile(rf"(?<=\.){block}\.(\w+)\.n(sg13_hv_[np]mos)")
    renamed = {}
    for name, _ in sorted(set(probe.findall(deck.lower()))):
        if name in extracted:
            continue
        if name not in schematic:
            raise measure.MeasurementError(f"{name} is in neither view of {cell}")
        model, drain, gate, source = schematic[name]
        match = [other for other, (m, d, g, s) in sorted(extracted.items())
                 if m == model and g == gate and {d, s} == {drain, source}]
        if not match:
            raise measure.MeasurementError(f"no extracted finger of {name} ({drain} {gate} {source})")
        renamed[name] = match[0]
    return re.sub(rf"(?<=\.){block}\.(\w+)\.", lambda m: f"{block}.{renamed.get(m.group(1).lower(), m.group(1))}.",
                  deck, flags=re.IGNORECASE)


def prepare(body, netlist_text, read=Path.read_text):
    """The deck body with its probes renamed, and the include lines of the blocks missing from the netlist."""
    supplied = subcircuits(netlist_text)
    includes = []
    for block, cell in blocks(read(TOP)).items():
        schematic = Path(f"spice/{cell}.spice")
        if cell in supplied:
            body = rename(body, instances(read(schematic), cell), instances(netlist_text, cell), block, cell)
        else:
            includes.append(f".include {schematic.resolve()}")
    return body, includes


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
        body, includes = prepare(body, netlist.read_text())
        body = parameters(body, os.environ)
        lines = [title, f".include {header}", f".include {netlist}", *includes, body]
        extract.run_deck(folder, "headroom", "\n".join(lines))
    except (measure.MeasurementError, extract.SimulationError) as error:
        sys.stderr.write(f"headroom: {error}\n")
        return 1
    return post.main(["post", "headroom"])


if __name__ == "__main__":
    sys.exit(main())
