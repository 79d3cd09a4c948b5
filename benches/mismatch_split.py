"""Mismatch sigma of the loop split by device group.

    python3 benches/mismatch_split.py [SAMPLES] [-j CORES] [GROUP ...]

With no GROUP named, every group runs in turn.

Each group runs in its own copy of the project under build/split/, where every sg13_hv device
outside the group has its mismatch switched off (mm_ok=0). The copies run the schematic.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

GROUPS = {
    "summing mirror": {"foyrms_sqdiv": r"XP[12]C?"},
    "remainder diode and copy": {"foyrms_sqdiv": r"XQ(CC|O|C)?"},
    "mirror reference": {"foyrms_mirror": r"Xref.*"},
    "mirror outputs and floor": {"foyrms_mirror": r"X(rms|div2?|floor).*"},
    "turnaround": {"foyrms_v2gen": r"XP[TG]"},
    "pair and M3": {"foyrms_sqdiv": r"XM[123].*"},
    "V2 stack": {"foyrms_sqdiv": r"XS[12].*"},
    "input stage mirrors": {"foyrms_sqdiv": r"X(AN|ON|BP|OP)"},
    "input stage bias and common gates": {"foyrms_sqdiv": r"X(IQ|INB|IPB|IGP|IN|IP)"},
    "filter": {"foyrms_lpf": r"X.*"},
    "biases and offset": {"foyrms_v2gen": r"X(?!P[TG]).*"},
}

DEVICE = re.compile(r"^(X\S+)(\s.*\s)(sg13_hv_[np]mos)(\s.*)$")
SIGMA = re.compile(r"error_pct=\S+\(sigma ([0-9.eE+-]+)\)")


def switch_off(path, keep):
    lines = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match and not (keep and re.fullmatch(keep, match.group(1))):
            name, nodes, model, rest = match.groups()
            line = f"{name}{nodes}{model} mm_ok=0{rest}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def project_copy(root, folder):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(root, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    # schematic only, and no compiled model, which the transistor benches do not load
    config = folder / "signoff" / "foyrms.toml"
    text = config.read_text()
    text = text[: text.index("[[cell]]")] if "[[cell]]" in text else text
    config.write_text(re.sub(r"^osdi = .*\n", "", text, flags=re.MULTILINE))


def run_group(root, name, members, samples, cores):
    folder = root / "build" / "split" / re.sub(r"\W+", "_", name)
    project_copy(root, folder)
    for cell in ("foyrms_v2gen", "foyrms_sqdiv", "foyrms_lpf", "foyrms_mirror", "foyrms_pdown"):
        switch_off(folder / "spice" / f"{cell}.spice", members.get(cell))
    result = subprocess.run(
        ["signoff", "sim", "signoff/foyrms.toml", "loop_sine", "--corner", "typical",
         "--at", "irms=20u", "--samples", str(samples), "-j", str(cores)],
        cwd=folder, capture_output=True, text=True)
    match = SIGMA.search(result.stdout)
    if result.returncode != 0 or not match:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"mismatch split: no sigma for {name}")
    return float(match.group(1))


def main(argv):
    parser = argparse.ArgumentParser(prog="mismatch_split.py")
    parser.add_argument("samples", nargs="?", type=int, default=30)
    parser.add_argument("groups", nargs="*", metavar="GROUP", help="groups to run, by name")
    parser.add_argument("-j", dest="cores", type=int, default=8)
    arguments = parser.parse_intermixed_args(argv[1:])
    unknown = set(arguments.groups) - GROUPS.keys()
    if unknown:
        parser.error(f"no such group: {', '.join(sorted(unknown))}")
    root = Path(__file__).resolve().parent.parent
    for name in arguments.groups or GROUPS:
        sigma = run_group(root, name, GROUPS[name], arguments.samples, arguments.cores)
        print(f"{name}: sigma {sigma:.3g} %", flush=True)


if __name__ == "__main__":
    main(sys.argv)
