"""DC transfer with the drains of XPG and M2 forced to their mates: python3 benches/forced_drains.py.

Each case runs sqdiv_dc on the schematic in its own copy of the project under build/forced/. A
controlled source in series with the drain holds XPG's drain at the turnaround diode's (IDIV) and
M2's drain at the V2 stack's S2 (V2), so their currents still flow where they do in the macro.
This is a diagnostic of the design, never a part of it.
"""

import re
import subprocess
import sys
from pathlib import Path

from mismatch_split import project_copy

CORNERS = "typical,slow_cold,fast_hot"
FORCES = {
    "XPG": ("foyrms_v2gen", "XPG V2 IDIV VDD VDD", "XPG PGD IDIV VDD VDD", "EPG PGD V2 IDIV V2 1"),
    "M2": ("foyrms_sqdiv", "XM2A PSUM V2 M2M PAIR", "XM2A M2D V2 M2M PAIR", "EM2 M2D PSUM V2 PSUM 1"),
}
CASES = {"as built": (), "XPG forced": ("XPG",), "M2 forced": ("M2",), "both forced": ("XPG", "M2")}
FIGURE = re.compile(r"^sqdiv_dc (\w+): (.*)$", re.MULTILINE)


def force(folder, name):
    cell, old, new, source = FORCES[name]
    path = folder / "spice" / f"{cell}.spice"
    text = path.read_text()
    if text.count(old) != 1:
        raise SystemExit(f"forced drains: {old!r} is not once in {cell}")
    text = text.replace(old, new).replace(f".ends {cell}", f"{source}\n.ends {cell}")
    path.write_text(text)


def run_case(root, label, names):
    folder = root / "build" / "forced" / re.sub(r"\W+", "_", label)
    project_copy(root, folder)
    for name in names:
        force(folder, name)
    result = subprocess.run(["signoff", "sim", "signoff/foyrms.toml", "sqdiv_dc", "--corner", CORNERS, "-j", "3"],
                            cwd=folder, capture_output=True, text=True)
    # signoff exits non-zero on the missed row itself, so every corner's figures are the test
    found = {corner: dict(item.split("=") for item in figures.split(", "))
             for corner, figures in FIGURE.findall(result.stdout) if "error_fs_pct=" in figures}
    if len(found) != len(CORNERS.split(",")):
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"forced drains: no figures for {label}")
    return found


def main():
    root = Path(__file__).resolve().parent.parent
    corners = CORNERS.split(",")
    print("| case | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for label, names in CASES.items():
        found = run_case(root, label, names)
        cells = []
        for corner in corners:
            values = found[corner]
            cells.append(f"{float(values['error_fs_pct']):.2f}% (zero {float(values['zero_na_2u']):.1f}, "
                         f"{float(values['zero_na_10u']):.1f}, {float(values['zero_na_20u']):.1f} nA)")
        print(f"| {label} | " + " | ".join(cells) + " |", flush=True)


if __name__ == "__main__":
    main()
