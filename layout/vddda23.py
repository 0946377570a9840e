"""Draws the core vddda23 with IHP's PCells and writes build/gds/vddda23.gds."""

import os
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
pycells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(pycells), str(pycells / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

PCELL = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos"}
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
    "metal5": (67, 0), "topmetal1": (126, 0), "nwell": (31, 0), "psd": (14, 0), "thickox": (44, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

DEVICE_GAP = 0.6
SEGMENT_GAP = 3.0
TAP_MARGIN = 1.5
TAP_GAP = 1.0
TRACK_PITCH = 0.5
SPINE_PITCH = 0.6


def read_netlist(path, cell):
    text = Path(path).read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    ports = body[1].split()
    devices = {}
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        name = words[0][1:]
        if nodes[-1] == "cap_cmim":
            devices[name] = {"model": "cap_cmim", "nets": nodes[:2], **values}
        else:
            drain, gate, source, body_net, model = nodes
            devices[name] = {"model": model, "d": drain, "g": gate, "s": source, "b": body_net, **values}
    return ports, devices


# rows, bottom first; a dummy takes the size of the next device in its row, or else the one before
def pair_rows(ota, cascodes):
    plus, minus = f"{ota}_pair_plus_p", f"{ota}_pair_minus_n"
    upper = [plus + "_1", minus + "_1", plus + "_2", minus + "_2", plus + "_3", f"{ota}_pair_center_p",
             f"{ota}_pair_plus_n", minus + "_3", plus + "_4", minus + "_4", plus + "_5", minus + "_5"]
    lower = [minus + "_6", plus + "_6", minus + "_7", plus + "_7", minus + "_8", f"{ota}_pair_minus_p",
             f"{ota}_pair_center_n", plus + "_8", minus + "_9", plus + "_9", minus + "_10", plus + "_10"]
    return [["dummy", *lower, "dummy"], ["dummy", *upper, "dummy", *cascodes]]


def tail_rows(ota):
    diode, center, plus, minus = (f"{ota}_tail_{role}_" for role in ("diode", "center", "plus", "minus"))
    return [
        [plus + "1", diode + "1", minus + "1", diode + "2"],
        [diode + "3", plus + "2", diode + "4", center + "1"],
        [center + "2", diode + "5", minus + "2", diode + "6"],
        [diode + "7", plus + "3", diode + "8", minus + "3"],
    ]


def mirror_row(ota, copy):
    diodes = [f"{ota}_source_fold_1", f"{ota}_source_diode_n_1", f"{ota}_source_diode_p_1", f"{ota}_source_z"]
    copies = [f"{ota}_copy_source"] if copy else []
    cascodes = [f"{ota}_source_cascode_z", *([f"{ota}_copy_source_cascode"] if copy else []),
                f"{ota}_source_cascode_fold"]
    return [*diodes, *copies, f"{ota}_source_diode_p_2", f"{ota}_source_diode_n_2", f"{ota}_source_fold_2", *cascodes]


def dda_bands(dda):
    def units(role, *indices):
        return [f"{dda}_{role}_{index}" for index in indices]
    hv_rows = [
        [f"{dda}_sink_d", f"{dda}_sink_o", *units("tail_a", 1), *units("tail_b", 1), *units("bias_diode", 1),
         *units("tail_a", 2), *units("tail_b", 2), *units("fold_bias", 1)],
        [*units("tail_b", 3), *units("tail_a", 3), *units("bias_diode", 2, 3, 4),
         *units("tail_b", 4), *units("tail_a", 4)],
        [*units("tail_a", 5), *units("tail_b", 5), *units("fold_bias", 2), *units("bias_diode", 5),
         *units("fold_bias", 3), *units("tail_a", 6), *units("tail_b", 6)],
    ]
    pairs = [f"{dda}_cascode_n_d", f"{dda}_cascode_n_o", "dummy", *units("pair_z", 1), *units("pair_fb", 1),
             *units("pair_p", 1), *units("pair_n", 1), *units("pair_n", 2), *units("pair_p", 2),
             *units("pair_fb", 2), *units("pair_z", 2), "dummy"]
    sources = [f"{dda}_cascode_p_d", f"{dda}_cascode_p_o", f"{dda}_fold_source_d", f"{dda}_fold_diode",
               f"{dda}_fold_source_o"]
    return [*([row] for row in hv_rows), [sources, pairs]]


# bands, bottom first, each one or more segments of one device kind side by side
BANDS = [
    *([row] for row in tail_rows("ota2")),
    *([row] for row in pair_rows("ota2", ["ota2_sink_cascode_diode", "ota2_sink_cascode_z",
                                          "ota2_copy_sink_cascode"])),
    *([row] for row in pair_rows("ota3", ["ota3_sink_cascode_diode", "ota3_sink_cascode_z"])),
    *([row] for row in tail_rows("ota3")),
    [["ota2_sink_diode_1", "ota2_sink_z", "ota2_copy_sink", "ota2_sink_diode_2",
      "ota3_sink_diode_1", "ota3_sink_z", "ota3_sink_diode_2"]],
    [mirror_row("ota2", copy=True)],
    [mirror_row("ota3", copy=False)],
    *dda_bands("dda2"),
    *dda_bands("dda3"),
]
CAPS = ["dda2_cw", "dda3_cw"]


def draw(netlist, cell_name, bands, caps, out):
    ports, devices = read_netlist(netlist, cell_name)
    drawn = [name for band in bands for segment in band for name in segment if name != "dummy"] + list(caps)
    if sorted(drawn) != sorted(devices):
        sys.exit(f"rows and {netlist} differ: {sorted(set(devices) ^ set(drawn))} "
                 f"{sorted({name for name in drawn if drawn.count(name) > 1})}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    variants = {}

    def pcell(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = layout.create_cell(name, "SG13_dev", params)
        return variants[key]

    def boxes(cell, name):
        region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
        return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(bottom, upper, x, y):
        place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)

    def device_cell(segment, index):
        sizes = [name for name in segment[index:] + segment[index::-1] if name != "dummy"]
        device = devices[sizes[0]]
        cell = pcell(PCELL[device["model"]], w=device["w"], l=device["l"], ng=device["ng"])
        return cell, boxes(cell, "activ")[0]

    # devices with their terminal stubs, taps under each segment
    stubs = []
    tracks_of_bands = []
    y0 = 0.0
    for band in bands:
        base = y0 + 1.0 + TAP_GAP
        band_stubs = []
        heights = []
        wells = []
        column = 0.0
        for segment in band:
            model = devices[next(name for name in segment if name != "dummy")]["model"]
            x = column + TAP_MARGIN
            for index, name in enumerate(segment):
                cell, activ = device_cell(segment, index)
                nets = {"d": "vss", "g": "vss", "s": "vss"} if name == "dummy" else devices[name]
                shift = x - activ.left
                place(cell, shift, base - activ.bottom)
                for number, strip in enumerate(boxes(cell, "metal1")):
                    terminal = "s" if number % 2 == 0 else "d"
                    band_stubs.append(("sd", shift + strip.center().x, base + activ.height(), nets[terminal]))
                for finger in boxes(cell, "poly"):
                    band_stubs.append(("gate", shift + finger.center().x, base + activ.height(), nets["g"]))
                heights.append(activ.height())
                x += activ.width() + DEVICE_GAP
            end = x - DEVICE_GAP
            tap_net = "vdd" if model.endswith("pmos") else "vss"
            if tap_net == "vdd":
                place(pcell("ntap1", w=f"{end - column:.2f}u", l="1u"), column, y0)
            else:
                place(pcell("ptap1", w=f"{end - column:.2f}u", l="0.78u"), column, y0 + 0.11)
            band_stubs.append(("tap", column + 0.5, y0 + 0.5, tap_net))
            wells.append((model, column, end))
            column = end + SEGMENT_GAP
        device_top = base + max(heights)
        contact_y = device_top + 0.18 + 0.5
        for model, column, end in wells:
            if model.endswith("pmos"):
                rect("nwell", column - 1.0, y0 - 0.5, end + 1.0, contact_y + 0.4)
                rect("psd", column + TAP_MARGIN - 0.3, base - 0.3, end + 0.3, device_top + 0.1)
            if model == "sg13_hv_nmos":
                rect("thickox", column + TAP_MARGIN - 0.6, base - 0.6, end + 0.6, device_top + 0.6)
        first_track = contact_y + 0.8
        order = list(dict.fromkeys(net for _, _, _, net in band_stubs))
        track_y = {net: first_track + TRACK_PITCH * index for index, net in enumerate(order)}
        for kind, sx, sy, net in band_stubs:
            if kind == "gate":
                rect("poly", sx - 0.15, sy - 0.1, sx + 0.15, contact_y)
                via("GatPoly", "Metal1", sx, contact_y)
                rect("metal1", sx - 0.08, contact_y, sx + 0.08, track_y[net])
            else:
                rect("metal1", sx - 0.08, sy - 0.2, sx + 0.08, track_y[net])
            via("Metal1", "Metal2", sx, track_y[net])
            stubs.append((net, sx, track_y[net]))
        tracks_of_bands.append(track_y)
        y0 = first_track + TRACK_PITCH * len(order) + 0.6

    # mim caps above the rows, top plate on topmetal1 and bottom plate on metal5
    x = 4.0
    for index, name in enumerate(caps):
        cap = devices[name]
        side = float(cap["w"].rstrip("u"))
        base = y0 + 2.0
        place(pcell("cmim", w=cap["w"], l=cap["l"]), x, base)
        plate_y = base + 4.0 + 4.0 * index
        rect("topmetal1", x + 1.0, plate_y - 1.0, x - 3.5, plate_y + 1.0)
        place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), x - 3.5, plate_y)
        stubs.append((cap["nets"][0], x - 3.5, plate_y))
        bottom_y = base + side - 2.0
        rect("metal5", x, bottom_y - 0.5, x - 3.5, bottom_y + 0.5)
        place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), x - 3.5, bottom_y)
        stubs.append((cap["nets"][1], x - 3.5, bottom_y))
        x += side + 10.0

    # spines on metal3 left of the bands, ports labelled at their tops
    rows_of_net = {}
    for tracks in tracks_of_bands:
        for net in tracks:
            rows_of_net[net] = rows_of_net.get(net, 0) + 1
    spined = [net for net in ports if net in rows_of_net] + [
        net for net in rows_of_net if rows_of_net[net] > 1 and net not in ports]
    spine_x = {net: -2.0 - SPINE_PITCH * index for index, net in enumerate(spined)}
    ends = {}
    for net, sx, sy in stubs:
        ends.setdefault((net, sy), []).append(sx)
    for (net, sy), xs in ends.items():
        left = spine_x.get(net, min(xs))
        rect("metal2", left - 0.145, sy - 0.1, max(xs) + 0.145, sy + 0.1)
        if net in spine_x:
            via("Metal2", "Metal3", left, sy)
    for net, x in spine_x.items():
        ys = [sy for name, sy in ends if name == net]
        low, high = min(ys), max(ys) + 2.0 + 1.5 * (spined.index(net) % 3)
        rect("metal3", x - 0.1, low - 0.1, x + 0.1, high)
        if net in ports:
            rect("metal3_pin", x - 0.1, high - 1.0, x + 0.1, high)
            top.shapes(layer["metal3_text"]).insert(db.DText(net, db.DTrans(x, high - 0.5)))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


def main():
    draw(root / "cells/vddda23.sp", "vddda23", BANDS, CAPS, root / "build/gds/vddda23.gds")


if __name__ == "__main__":
    main()
