"""Writes cells/vddda23.sp, VDDDA2 and VDDDA3 as one flat leaf, from cells/ota.sp and cells/dda.sp."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from generated import write_or_check  # noqa: E402

cells = Path(__file__).resolve().parents[1] / "cells"

PORTS = "in x y zc2 bp lp fb2 fb3 itail2 itail3 ibias2 ibias3 agnd vcn vcp vdd vss"

# (cell, prefix, port map, drop the copy output)
PARTS = [
    ("ota", "ota2", {"inp": "in", "inn": "y", "z": "x", "zc": "zc2", "itail": "itail2"}, False),
    ("dda", "dda2", {"z": "x", "n": "agnd", "p": "agnd", "w": "bp", "fb": "fb2", "ibias": "ibias2"}, False),
    ("ota", "ota3", {"inp": "x", "inn": "agnd", "z": "y", "itail": "itail3"}, True),
    ("dda", "dda3", {"z": "y", "n": "agnd", "p": "agnd", "w": "lp", "fb": "fb3", "ibias": "ibias3"}, False),
]
SHARED = {"vcn", "vcp", "vdd", "vss"}

# dummies at the row ends of the drawn core, (stem, count, model, w, l); layout/vddda23.py places them by name
DUMMIES = [
    ("tail", 16, "sg13_hv_nmos", 10, 10),
    ("pair", 4, "sg13_lv_nmos", 5, 5),
    ("sink", 2, "sg13_hv_nmos", 9.9, 14.14),
    ("source", 2, "sg13_lv_pmos", 2.94, 10),
    ("dda_bias", 14, "sg13_hv_nmos", 4, 20),
    ("dda_pair", 4, "sg13_lv_nmos", 4, 2),
    ("dda_sink", 4, "sg13_hv_nmos", 1, 4),
    ("dda_source", 4, "sg13_lv_pmos", 6, 10),
]
DIFFUSION = 0.29

# substrate and well ties as drawn, (name, model, rail, widths, length); both ends sit on the rail
# in simulation, and layout/klvs.py moves the far end onto the substrate or well net
TIES = [
    ("sub", "ptap1", "vss", [196.74] * 5 + [164.18] + [192.42] * 6 + [139.68] + [33.7] * 2 + [27.3] + [22.02] * 2 + [11.46] * 2, 0.78),
    ("well", "ntap1", "vdd", [192.66, 57.3, 57.3, 12.3, 10.02], 1.0),
]
NODES = {"x": None, "c": 2, "r": 2, "l": 2}


def subcircuit(name):
    text = (cells / f"{name}.sp").read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        sys.exit(f"no subcircuit {name} in cells/{name}.sp")
    return match[1].split(), [line for line in match[2].split("\n") if line.strip() and not line.startswith("*")]


def node_count(words):
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words if "=" not in word]
        return len(plain) - 2
    if kind in NODES:
        return NODES[kind]
    sys.exit(f"element {words[0]} is of a kind that this script does not flatten")


def flatten(cell, prefix, mapping, drop_copy):
    ports, lines = subcircuit(cell)
    unused = [port for port in ports if port not in mapping and port not in SHARED]
    out = []
    for line in lines:
        body, mark, comment = (re.split(r"\s([;$])", line, maxsplit=1) + ["", ""])[:3]
        words = body.split()
        if drop_copy and words[0].lower().startswith("xcopy"):
            continue
        count = node_count(words)
        nodes = []
        for node in words[1 : 1 + count]:
            if node in SHARED or node == "0":
                nodes.append(node)
            elif node in mapping:
                nodes.append(mapping[node])
            elif node in unused:
                sys.exit(f"{cell} port {node} is still used by {words[0]} although its output is dropped")
            else:
                nodes.append(f"{prefix}_{node}")
        text = " ".join([f"{words[0][0]}{prefix}_{words[0][1:]}", *nodes, *words[1 + count :]])
        out.append(text + (f" {mark} {comment.strip()}" if comment.strip() else ""))
    return out


def dummies():
    lines = []
    for stem, count, model, width, length in DUMMIES:
        rail = "vdd" if model.endswith("pmos") else "vss"
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
        for index in range(1, count + 1):
            lines.append(f"xdummy_{stem}_{index} {rail} {rail} {rail} {rail} {model} w={width:g}u l={length:g}u ng=1 "
                         f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")
    return lines


def ties():
    lines = []
    for name, model, rail, widths, length in TIES:
        for index, width in enumerate(widths, 1):
            lines.append(f"xtie_{name}_{index} {rail} {rail} {model} w={width:g}u l={length:g}u")
    return lines


def main():
    lines = ["* vddda2 and vddda3 as one leaf, flattened by tools/make_vddda23.py from ota.sp and dda.sp; edit those", "",
             f".subckt vddda23 {PORTS}"]
    for cell, prefix, mapping, drop_copy in PARTS:
        lines += ["", f"* {prefix}", *flatten(cell, prefix, mapping, drop_copy)]
    lines += ["", "* dummies at the ends of the drawn rows, every terminal on its rail", *dummies()]
    lines += ["", "* ties of the drawn rows", *ties()]
    lines.append(".ends vddda23")
    write_or_check(cells / "vddda23.sp", "\n".join(lines) + "\n", "tools/make_vddda23.py", "ota.sp and dda.sp")


if __name__ == "__main__":
    main()
