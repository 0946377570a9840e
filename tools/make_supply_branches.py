"""Writes benches/supply_branches.sp: the supply current of each block of the biquad, from the
channel current of every kit transistor with its drain or source on vdd.

Re-run after a change of the cells; the test target checks that the committed file is current.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from generated import write_or_check  # noqa: E402
from measure import block_of  # noqa: E402

root = Path(__file__).resolve().parents[1]
cells = root / "cells"
target = root / "benches" / "supply_branches.sp"

KIT = {"sg13_lv_nmos": "n", "sg13_hv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
TOP_INSTANCE = "xdut"
SUPPLY = "vdd"

# the drawn core runs as its extracted netlist, whose devices are renumbered, so its current is the
# total less every other block's
DRAWN_INSTANCES = {"xcore"}


def subcircuits():
    found = {}
    for path in sorted(cells.glob("*.sp")):
        text = path.read_text().replace("\n+", " ")
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            lines = []
            for line in match[3].split("\n"):
                line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
                if line and not line.startswith("*"):
                    lines.append(line.split())
            found[match[1].lower()] = ([port.lower() for port in match[2].split()], lines)
    return found


def devices(library, cell, nets, path):
    """Kit transistors below cell, as (path, polarity, drain net, source net) with top-level nets."""
    ports, lines = library[cell]
    out = []
    for words in lines:
        name = words[0].lower()
        if name[0] != "x":
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        model, nodes = plain[-1], plain[:-1]
        mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
        if model in KIT:
            out.append((f"n.{path}.{name}.n{model}", KIT[model], mapped[0], mapped[2]))
        elif model in library:
            inner = dict(zip(library[model][0], mapped))
            out += devices(library, model, inner, f"{path}.{name}")
    return out


def main():
    library = subcircuits()
    ports = library["biquad"][0]
    branches = {}
    for device_path, polarity, drain, source in devices(library, "biquad", {port: port for port in ports}, TOP_INSTANCE):
        if SUPPLY not in (drain, source) or device_path.split(".")[2] in DRAWN_INSTANCES:
            continue
        sign = 1 if (polarity == "n") == (drain == SUPPLY) else -1
        branches.setdefault(block_of(device_path), []).append((device_path, sign))

    lines = ["* supply current of each block; written by tools/make_supply_branches.py from the cells", ""]
    lines.append(".save all " + " ".join(f"@{path}[ids]" for members in branches.values() for path, _ in members))
    lines += ["", ".control"]
    for name, members in branches.items():
        lines.append("let branch = 0 * time")
        for path, sign in members:
            lines.append(f"let branch = branch {'+' if sign > 0 else '-'} @{path}[ids]")
        lines.append(f"meas tran {name}_avg avg branch from=5m to=6m")
        lines.append(f"let {name}_na = {name}_avg * 1e9")
        lines.append(f'echo "{name}_na = $&{name}_na"')
    total = " + ".join(f"{name}_avg" for name in branches)
    lines.append(f"let core_and_rest_na = (-idd_avg - ({total})) * 1e9")
    lines.append('echo "core_and_rest_na = $&core_and_rest_na"')
    lines.append(".endc")
    write_or_check(target, "\n".join(lines) + "\n", "tools/make_supply_branches.py", "the cells")


if __name__ == "__main__":
    main()
