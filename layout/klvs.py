"""Runs the kit's KLayout LVS deck on a drawn leaf against an LVS view written from its schematic."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"

NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
CAPS = {"cap_cmim"}
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class ViewError(Exception):
    pass


def read_cell(path, cell):
    if not path.is_file():
        raise ViewError(f"no schematic {path}")
    text = path.read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise ViewError(f"no subcircuit {cell} in {path}")
    lines = []
    for line in body[2].splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if words and not words[0].startswith("*"):
            lines.append(words)
    return body[1].split(), lines


# The deck reads MOS and MIM devices only as M and C lines, and it extracts the substrate and each
# NWell as nets of their own, tied to the supplies by ptap1 and ntap1 devices whose area and
# perimeter it compares. The schematic holds each drawn tie as a kit ptap1 or ntap1 with both ends
# on its supply, which is what the simulation sees. The view moves the well end of each tie, every
# NMOS body and the PMOS bodies of each supply onto the substrate net or that supply's well net, so
# a leaf must draw exactly one NWell for each PMOS body net.
def value(word, name):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        return float(match[1]) * scale[match[2].lower()]
    except (TypeError, ValueError, KeyError):
        raise ViewError(f"{name}: can't read the value {word}") from None


def tie(name, nodes, params, wells):
    model = nodes[-1]
    if len(nodes) != 3 or nodes[0] != nodes[1]:
        raise ViewError(f"{name}: a {model} has both ends on its supply in the schematic")
    sizes = dict(param.lower().split("=", 1) for param in params)
    if set(sizes) != {"w", "l"}:
        raise ViewError(f"{name}: a {model} needs w and l and nothing else")
    width, length = (value(sizes[key], name) * 1e6 for key in ("w", "l"))
    supply = nodes[0]
    far = "sub" if model == "ptap1" else wells.setdefault(supply, f"well_{supply}")
    return supply, f"R{name[1:]} {supply} {far} {model} A={width * length:.6g}p P={2 * (width + length):.6g}u"


def view(path, cell):
    ports, lines = read_cell(path, cell)
    devices = []
    substrate = set()
    wells = {}
    ties = {"ptap1": [], "ntap1": []}
    for words in lines:
        name = words[0]
        if name[0].lower() != "x":
            raise ViewError(f"{name}: only subcircuit calls of kit devices can be written to the view")
        nodes = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        model = nodes[-1]
        if model in NMOS | PMOS:
            if len(nodes) != 5:
                raise ViewError(f"{name}: a MOS needs four nodes")
            drain, gate, source, body = nodes[:4]
            if model in NMOS:
                substrate.add(body)
                body = "sub"
            else:
                body = wells.setdefault(body, f"well_{body}")
            devices.append(f"M{name[1:]} {drain} {gate} {source} {body} {model} {' '.join(params)}")
        elif model in CAPS:
            if len(nodes) != 3:
                raise ViewError(f"{name}: a MIM needs two nodes")
            devices.append(f"C{name[1:]} {nodes[0]} {nodes[1]} {model} {' '.join(params)}")
        elif model in ties:
            ties[model].append(tie(name, nodes, params, wells))
        else:
            raise ViewError(f"{name}: {model} is not a device that the view writer knows")

    if len(substrate) > 1:
        raise ViewError(f"NMOS bodies on {', '.join(sorted(substrate))}: the substrate is one net")
    tied = {supply for supply, _ in ties["ptap1"]}
    if substrate and tied != substrate:
        raise ViewError(f"the substrate is tied to {', '.join(sorted(tied)) or 'nothing'}, "
                        f"the NMOS bodies sit on {', '.join(sorted(substrate))}")
    tied = {supply for supply, _ in ties["ntap1"]}
    if tied != set(wells):
        raise ViewError(f"the wells of {', '.join(sorted(wells)) or 'no supply'} are tied to "
                        f"{', '.join(sorted(tied)) or 'nothing'}")
    ties = [line for _, line in ties["ptap1"] + ties["ntap1"]]
    return "\n".join([f".SUBCKT {cell} {' '.join(ports)}", *devices, *ties, ".ENDS", ""])


def verdict(run_dir, cell, log):
    lvsdb = run_dir / f"{cell}.lvsdb"
    if not lvsdb.is_file() or lvsdb.stat().st_size == 0:
        raise ViewError(f"the deck wrote no {lvsdb.name}")
    matched = MATCH in log
    if matched == (MISMATCH in log):
        raise ViewError("the deck's log has no single comparison verdict")
    return matched


def unmatched(lvsdb, limit=12):
    import klayout.db as db

    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    lines = []
    for circuit in xref.each_circuit_pair():
        pairs = [("device", pair) for pair in xref.each_device_pair(circuit)]
        pairs += [("net", pair) for pair in xref.each_net_pair(circuit)]
        for kind, pair in pairs:
            if pair.status() not in good:
                layout, schematic = (item.expanded_name() if item else "-" for item in (pair.first(), pair.second()))
                lines.append(f"  {kind} layout {layout} schematic {schematic}")
    return lines[:limit] + ([f"  and {len(lines) - limit} more"] if len(lines) > limit else [])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path, help="default cells/CELL.sp")
    parser.add_argument("--out", type=Path, help="default build/klvs/CELL")
    args = parser.parse_args()
    gds = args.gds or root / f"build/gds/{args.cell}.gds"
    schematic = args.schematic or root / f"cells/{args.cell}.sp"
    run_dir = args.out or root / f"build/klvs/{args.cell}"

    try:
        if not gds.is_file():
            raise ViewError(f"no layout {gds}")
        if not DECK.is_file():
            raise ViewError(f"no LVS deck at {DECK}")
        run_dir.mkdir(parents=True, exist_ok=True)
        for old in run_dir.iterdir():
            if old.is_file():
                old.unlink()
        netlist = run_dir / f"{args.cell}.cdl"
        netlist.write_text(view(schematic, args.cell))
        command = [sys.executable, str(DECK), f"--layout={gds}", f"--netlist={netlist}",
                   f"--run_dir={run_dir}", f"--topcell={args.cell}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        (run_dir / "deck.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ViewError(f"the deck exited with {result.returncode}; see {run_dir / 'deck.log'}")
        matched = verdict(run_dir, args.cell, result.stdout + result.stderr)
    except (ViewError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"klvs {args.cell}: {error}")

    if not matched:
        print("\n".join(unmatched(run_dir / f"{args.cell}.lvsdb")))
        sys.exit(f"klvs {args.cell}: netlists don't match in the kit's KLayout deck; see {run_dir / (args.cell + '.lvsdb')}")
    print(f"klvs {args.cell}: netlists match in the kit's KLayout deck")


if __name__ == "__main__":
    main()
