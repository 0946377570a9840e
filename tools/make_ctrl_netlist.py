"""Synthesises rtl/biquad_ctrl.sv onto the kit's standard cells with Yosys and writes its SPICE
subcircuit, build/ctrl/biquad_ctrl.sp, for the benches that run the whole circuit with its logic."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
cell_spice = kit / "spice" / "sg13g2_stdcell.spice"

TOP = "biquad_ctrl"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

SCRIPT = f"""read_slang {root / 'rtl' / 'biquad_ctrl.sv'}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
write_json {{json}}
write_verilog -noattr {{verilog}}
"""


def kit_cells(path):
    """Pin order and text of each kit cell's subcircuit."""
    pins, texts, name = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            pins[name], texts[name] = words[2:], []
        if name:
            texts[name].append(line)
        if words and words[0].lower() == ".ends":
            name = None
    return pins, texts


def port_list(module):
    """Ports in RTL order, each bit named, with the yosys bit number of every one."""
    ports, bits = [], {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = module["netnames"].get(name, {}).get("offset", 0)
        upto = module["netnames"].get(name, {}).get("upto", 0)
        indices = [offset + position for position in range(width)]
        if not upto:
            indices.reverse()
            port_bits = list(reversed(port["bits"]))
        else:
            port_bits = port["bits"]
        for index, bit in zip(indices, port_bits):
            # a vector bit f[4] becomes f4, so the subcircuit's ports need no brackets
            label = f"{name}{index}" if width > 1 else name
            ports.append(label)
            bits[bit] = label
    return ports, bits


def netlist(module, pins, texts):
    ports, bits = port_list(module)
    for port in ports:
        if not re.fullmatch(r"[a-z0-9_]+", port):
            sys.exit(f"port name {port} does not fit a SPICE node")

    def net(bit):
        if bit in ("0", "1"):
            sys.exit("a constant reached a cell pin; hilomap should have tied it")
        return bits.get(bit, f"n{bit}")

    lines = [f"* written by tools/make_ctrl_netlist.py from rtl/biquad_ctrl.sv (Yosys onto {liberty.name}); "
             "not committed", ""]
    lines.append(f".subckt {TOP} {' '.join(ports)} vdd vss")
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {kind} has no SPICE subcircuit in {cell_spice.name}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                nodes.append(f"u{number}_{pin.lower()}_open")
        lines.append(f"xu{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {TOP}")

    # the kit cells go along, because a netlist cell is included as it is
    for kind in sorted({cell["type"] for cell in module["cells"].values()}):
        lines += [""] + texts[kind]
    return "\n".join(lines) + "\n"


def main():
    out = root / "build" / "ctrl"
    out.mkdir(parents=True, exist_ok=True)
    json_path, verilog_path = out / f"{TOP}.json", out / f"{TOP}.v"
    script = out / "synth.ys"
    script.write_text(SCRIPT.format(json=json_path, verilog=verilog_path))
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-q", "-l", str(out / "synth.log"), "-s", str(script)],
                         env=environment, capture_output=True, text=True, timeout=300)
    if run.returncode:
        sys.exit(f"yosys failed:\n{run.stdout}{run.stderr}")
    module = json.loads(json_path.read_text())["modules"][TOP]
    (out / f"{TOP}.sp").write_text(netlist(module, *kit_cells(cell_spice)))
    print(f"build/ctrl/{TOP}.sp: {len(module['cells'])} cells")


if __name__ == "__main__":
    main()
