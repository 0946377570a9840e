"""Writes cells/f0dac.sp and cells/qdac.sp, the two current-steering DACs, whose unit rows are regular."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from generated import write_or_check  # noqa: E402

cells = Path(__file__).resolve().parents[1] / "cells"

HEADER = "* written by tools/make_dacs.py; edit that"
HVN, HVP, LVN, LVP = "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"


def device(name, drain, gate, source, bulk, model, width, length):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def complements(bits):
    lines = ["* complements, thick oxide so that the static leakage is in fA"]
    for bit in bits:
        lines.append(device(f"xip_{bit}", f"{bit}_n", bit, "vdd", "vdd", HVP, 1, 1))
        lines.append(device(f"xin_{bit}", f"{bit}_n", bit, "vss", "vss", HVN, 1, 1))
    return lines


def units(tag, count, top, gate, width=2):
    """count cascoded unit sinks from top; the units mirror gate."""
    lines = [device(f"xc{tag}_{index}", top, "vcn", f"u{tag}", "vss", LVN, 1, 4) for index in range(count)]
    return lines + [device(f"xu{tag}_{index}", f"u{tag}", gate, "vss", "vss", HVN, width, 10) for index in range(count)]


def steered(tag, control, count, gate, width=2):
    """count units steered to sum by control, or to the dump at vdd by its complement."""
    lines = [f"* {control}, {count} unit{'s' if count > 1 else ''}"]
    lines.append(device(f"xs{tag}", "sum", control, f"c{tag}", "vss", LVN, 1, 1))
    lines.append(device(f"xd{tag}", "vdd", f"{control}_n", f"c{tag}", "vss", LVN, 1, 1))
    return lines + units(tag, count, f"c{tag}", gate, width)


# widths of the q legs against the 2 um input units; in the section q at the 2.5 setting read 2.1%
# high against q = 1 with every leg true to k, growing with q as the integrators' excess phase does,
# so the k = 6 legs are wider and the switched legs narrower, which takes k = 6 about 2% up against
# k = 15 and leaves k = 10 and 21 with k = 15
Q_LEG_WIDTHS = {"0": 2.015, "1": 1.965, "2": 1.94, "3": 1.975}


def f0dac():
    bits = ["b4", "b3", "b2", "b1", "b0"]
    lines = [HEADER, "", ".subckt f0dac b4 b3 b2 b1 b0 vbn vcn vdd vss iout2 iout3 iout4 iout6 ioutq", ""]
    lines += complements(bits) + [""]
    lines += ["* sixteen units always on; a unit is a 5 na hv sink, since lv leaks na at 70 c,",
              "* under a cascode that holds its vds whatever the switch does"]
    lines += units("16", 16, "sum", "vbn") + [""]
    lines += ["* each bit steers its units to the output or to the dump, off at negative vgs"]
    for bit in bits:
        lines += steered(bit[1], bit, 2 ** int(bit[1]), "vbn") + [""]
    lines += ["* output mirror, a quarter of the sum at each output; 160 um2 a device for matching",
              "* between outputs, long l for output resistance and leakage"]
    lines += [device(f"xms_{index}", "sum", "sum", "vdd", "vdd", LVP, 8, 20) for index in range(4)]
    lines += [device(f"xm_{output}", f"iout{output}", "sum", "vdd", "vdd", LVP, 8, 20) for output in (2, 3, 4)]
    lines += [device(f"xmq_{index}", "ioutq", "sum", "vdd", "vdd", LVP, 8, 20) for index in range(4)]
    lines += ["* the all-pass path's gm load, on whenever the section runs (see the q dac)"]
    lines.append(device("xm_6", "iout6", "sum", "vdd", "vdd", LVP, 8, 20))
    lines += ["", ".ends f0dac"]
    return lines


def qdac():
    lines = [HEADER, "", ".subckt qdac iin t1 t2 t3 vcn vdd vss iout1 iout5", ""]
    lines += complements(["t1", "t2", "t3"]) + [""]
    lines += ["* input diode, fifteen hv units of 10.7 na at code 16; the cascodes give them the vds of the copies"]
    lines += units("i", 15, "iin", "iin") + [""]
    lines += ["* six copies always on"]
    lines += units("0", 6, "sum", "iin", Q_LEG_WIDTHS["0"]) + [""]
    lines += ["* each setting steers its copies to the output or to the dump, off at negative vgs"]
    for tag, control, count in (("1", "t1", 4), ("2", "t2", 5), ("3", "t3", 6)):
        lines += steered(tag, control, count, "iin", Q_LEG_WIDTHS[tag]) + [""]
    lines += ["* divide by four at the output, long l for output resistance and leakage"]
    lines += [device(f"xms_{index}", "sum", "sum", "vdd", "vdd", LVP, 2, 20) for index in range(4)]
    lines.append(device("xm_1", "iout1", "sum", "vdd", "vdd", LVP, 2, 20))
    lines += ["* the all-pass path's damping ota and its gm load run whenever the section runs and only its",
              "* buffer follows ap_on: with their tails cut as well, gmin stepping failed on the floating",
              "* nodes of the two otas and the operating point fell back to an unsettled all-off state"]
    lines.append(device("xm_5", "iout5", "sum", "vdd", "vdd", LVP, 2, 20))
    lines += ["", ".ends qdac"]
    return lines


def main():
    write_or_check(cells / "f0dac.sp", "\n".join(f0dac()) + "\n", "tools/make_dacs.py", "its tables")
    write_or_check(cells / "qdac.sp", "\n".join(qdac()) + "\n", "tools/make_dacs.py", "its tables")


if __name__ == "__main__":
    main()
