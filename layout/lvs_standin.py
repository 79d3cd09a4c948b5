#!/usr/bin/env python3
"""LVS of a drawn block against its schematic less the isolbox lines, and the isolated wells against the isolbox lines.

    python3 layout/lvs_standin.py [CELL]      (foyrms_sqdiv by default)
"""

import json
import subprocess

from extract_isolbox import CELL, ROOT, SCHEMATIC, fail, isolated_wells, isolbox_lines, write_twin

REPORT = ROOT / f"build/signoff/{CELL}-twin/report.json"


def main():
    config = write_twin()
    REPORT.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "run", str(config), "--only", "lvs"], cwd=ROOT, text=True, capture_output=True)
    print(run.stdout.strip())
    if not REPORT.exists():
        fail(f"signoff wrote no report: {run.stderr.strip()}")
    lvs = json.loads(REPORT.read_text())["checks"].get("lvs", {})
    problems = [] if lvs.get("status") == "pass" and run.returncode == 0 else ["LVS against the twin schematic failed"]

    # one isolated well for every isolbox, on the same net
    boxes = sorted(match.group(2).upper() for match in isolbox_lines(SCHEMATIC))
    wells = sorted(net.upper() for net, _, _ in isolated_wells())
    print(f"isolated wells drawn: {len(wells)} ({' '.join(wells)}); isolbox in the schematic: {len(boxes)} ({' '.join(boxes)})")
    if wells != boxes:
        problems.append("the drawn isolated wells differ from the schematic's isolbox instances")
    if problems:
        fail("; ".join(problems))
    print("LVS stand-in: PASS")


if __name__ == "__main__":
    main()
