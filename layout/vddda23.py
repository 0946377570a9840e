"""Draws the core vddda23 with IHP's PCells and writes build/gds/vddda23.gds.

    python3 layout/vddda23.py [--verbose]
"""

import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parents[1]
pycells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(pycells), str(pycells / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# the kit's PCell library writes its preprocessed modules under fixed names in the temp folder, so
# two drawings at once (a fault's build beside another) race there; this one gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="vddda23_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

from klvs import ViewError, read_cell, value  # noqa: E402

TIES = ("ptap1", "ntap1")
PCELL = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos"}
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "metal1": (8, 0), "metal2": (10, 0),
    "metal3": (30, 0), "metal5": (67, 0), "topmetal1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
    "thickox": (44, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

# placement (um)
DEVICE_GAP = 0.6
SEGMENT_GAP = 3.0
TAP_MARGIN = 1.5
TAP_GAP = 1.0
TAP_HEIGHT = 1.0
PTAP_LENGTH = 0.78
PTAP_INSET = 0.11
TAP_STUB_OFFSET = 0.5
BAND_GAP = 0.6

# gate contacts and tracks above each row (um)
POLY_OVERHANG = 0.18
CONTACT_RISE = 0.5
FIRST_TRACK_RISE = 0.8
TRACK_PITCH = 0.42
STUB_HALF_WIDTH = 0.08
STUB_DIP = 0.2
POLY_STUB_HALF_WIDTH = 0.15
POLY_STUB_DIP = 0.1
TRACK_HALF_WIDTH = 0.1

# the upper row of a channel sits this far right, or further in steps, so that its stubs pass those
# of the lower row; the arrays of like rows need no step, so their centroids stay exact
STUB_STAGGER = 0.45
STAGGER_STEP = 0.05
STAGGER_TRIES = 100
METAL1_SPACE = 0.18
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
PAD_HALF_WIDTH = 0.145
PAD_HALF_HEIGHT = 0.105
STUB_CLEARANCE = PAD_HALF_WIDTH + STUB_HALF_WIDTH + METAL1_SPACE
VIA_CLEARANCE = VIA1_SIZE + VIA1_SPACE
PAD_CLEARANCE = 2 * PAD_HALF_WIDTH + METAL1_SPACE
VIA_COINCIDENT = 0.001

# wells and implants around each segment (um); the kit derives nBuLay 1 um inside every nwell, and the
# margin keeps each ntap's own nBuLay inside that, so the two leave no notch (NBL.b)
NWELL_MARGIN = 1.3
NWELL_TO_PTAP = 0.3
PSD_MARGIN = 0.3
THICKOX_MARGIN = 0.6

# spines on metal3 left of the bands (um)
SPINE_START = -2.0
SPINE_PITCH = 0.5
SPINE_SPACE = 1.0
LOCAL_SPINE_OFFSET = 0.6
CAP_KEEPOUT = 1.5
SPINE_HALF_WIDTH = 0.1
SPINE_RISE = 2.0
LABEL_STAGGER = 1.5
PIN_LENGTH = 1.0

# mim caps over the second row of tail units (um)
CAP_ROW = 1
CAP_START = 4.0
CAP_GAP = 10.0
CAP_STRAP_HALF_WIDTH = 1.0
CAP_STRAP_DROP = 4.0
CAP_STRAP_PITCH = 2.5
CAP_BOTTOM_STRAP_HALF_WIDTH = 0.5
CAP_BOTTOM_RISE = 3.5
CAP_VIA_OFFSET = 3.5

# A group of two or more units drawn point-symmetric comes out at 0 up to the 1 nm grid, while one unit
# out of place moves a centroid by a unit pitch over the group's count (0.63 um for the ten 5 um units),
# so 0.1 um tells the two apart.
CENTROID_LIMIT_UM = 0.1

# A single device cannot be halved without changing it (a narrower or shorter unit carries another
# current density), so it sits among the middle places of its array with its counterpart in the next
# place of the same row.
SINGLE_LIMIT_PITCHES = 1.0

# nets kept apart by agnd wires on metal2 and metal3; the buffer outputs and their feedback inputs too,
# since their coupling into a buffer's own mirror gate or fold node closes a second loop
SENSITIVE = ["x", "y", "zc2", "itail2", "itail3", "bp", "lp", "fb2", "fb3"]
SHIELD = "agnd"
QUIET = ["vss", "vdd", "vcn", "vcp"]


def read_netlist(path, cell):
    try:
        ports, lines = read_cell(Path(path), cell)
    except ViewError as error:
        sys.exit(str(error))
    devices, ties = {}, []
    for words in lines:
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        name = words[0][1:]
        if nodes[-1] in TIES:
            ties.append((nodes[-1], *(round(value(values[key], name) * 1e6, 2) for key in ("w", "l"))))
        elif nodes[-1] == "cap_cmim":
            devices[name] = {"model": "cap_cmim", "nets": nodes[:2], **values}
        else:
            drain, gate, source, body_net, model = nodes
            devices[name] = {"model": model, "d": drain, "g": gate, "s": source, "b": body_net, **values}
    return ports, devices, sorted(ties)


# arrays: a row is a string of tokens, a token is the ota or dda number and a role letter
def expand(rows, roles, prefix="ota"):
    return [[f"{prefix}{token[0]}_{roles[token[1:]]}" if token[1:] in roles else token for token in row.split()]
            for row in rows]


def turned(rows):
    """Adds the rows turned by 180 degrees about the array centre above the given ones."""
    return rows + [" ".join(reversed(row.split())) for row in reversed(rows)]


def with_dummies(rows, stem, start):
    out = []
    for row in rows:
        out.append([f"dummy_{stem}_{start}", *row, f"dummy_{stem}_{start + 1}"])
        start += 2
    return out


TAIL_ROLES = {"D": "tail_diode", "C": "tail_center", "P": "tail_plus", "M": "tail_minus"}
TAIL_ROWS = with_dummies(expand(turned([
    "2D 3D 2P 3P 2D 3D 2M 3M",
    "3M 2M 3D 2D 3C 2C 3D 2D",
    "2D 3D 2C 3C 2D 3D 2P 3P",
    "3P 2P 3D 2D 3M 2M 3D 2D",
]), TAIL_ROLES), "tail", 1)

# the single devices of each triplet sit at the four middle places of each row, beside their counterpart
TRIPLET_ROLES = {"A": "pair_plus_p", "B": "pair_minus_n", "c": "pair_center_p", "n": "pair_center_n",
                 "p": "pair_plus_n", "m": "pair_minus_p"}
TRIPLET_ROWS = with_dummies(expand([
    "2A 3B 2B 3A 2A 3B 2B 3A 2A 3B 2c 3c 3n 2n 2B 3A 2A 3B 2B 3A 2A 3B 2B 3A",
    "3A 2B 3B 2A 3A 2B 3B 2A 3A 2B 2p 3p 3m 2m 3B 2A 3A 2B 3B 2A 3A 2B 3B 2A",
], TRIPLET_ROLES), "pair", 1)

SINK_ROLES = {"d": "sink_diode", "z": "sink_z", "c": "copy_sink"}
SINK_ROW = with_dummies(expand(["3d 2d 2c 2z 3z 2d 3d"], SINK_ROLES), "sink", 1)[0]

SOURCE_ROLES = {"p": "source_diode_p", "n": "source_diode_n", "f": "source_fold", "z": "source_z", "c": "copy_source"}
SOURCE_ROW = with_dummies(expand(["3f 2f 3n 2n 3p 2p 2c 2z 3z 2p 3p 2n 3n 2f 3f"], SOURCE_ROLES), "source", 1)[0]

CASCODES_N = ["ota2_sink_cascode_diode", "ota3_sink_cascode_diode", "ota2_sink_cascode_z", "ota3_sink_cascode_z",
              "ota2_copy_sink_cascode"]
CASCODES_P = ["ota2_source_cascode_fold", "ota3_source_cascode_fold", "ota2_source_cascode_z",
              "ota3_source_cascode_z", "ota2_copy_source_cascode"]


def dda_bias_rows(dda, first_dummy):
    """Three rows about one fixed place: tail_a, tail_b and the five bias diodes share its centre."""
    roles = {"a": "tail_a", "b": "tail_b", "d": "bias_diode", "f": "fold_bias"}
    tokens = ["a b d f d b a", "a f b d b X a", "a b d f d b a"]
    spare = f"dummy_dda_bias_{first_dummy + 2 * len(tokens)}"
    rows = [[f"{dda}_{roles[token]}" if token in roles else spare for token in row.split()] for row in tokens]
    return with_dummies(rows, "dda_bias", first_dummy)


def dda_pair_row(dda, first_dummy):
    order = ["pair_z_1", "pair_fb_1", "pair_p_1", "pair_n_1", "pair_n_2", "pair_p_2", "pair_fb_2", "pair_z_2"]
    return with_dummies([[f"{dda}_{name}" for name in order]], "dda_pair", first_dummy)[0]


def dda_sink_row(dda, first_dummy):
    return with_dummies([[f"{dda}_sink_d", f"{dda}_sink_o"]], "dda_sink", first_dummy)[0]


def dda_source_row(dda, first_dummy):
    return with_dummies([[f"{dda}_fold_source_d", f"{dda}_fold_diode", f"{dda}_fold_source_o"]],
                        "dda_source", first_dummy)[0]


def numbered(rows, devices):
    """Gives every role its unit numbers in placement order; a role of one device keeps its own name."""
    count = {}
    out = []
    for row in rows:
        names = []
        for name in row:
            if name in devices:
                names.append(name)
                continue
            count[name] = count.get(name, 0) + 1
            names.append(f"{name}_{count[name]}")
        out.append(names)
    return out


def bands_of(devices):
    """Arrays bottom first, each a list of bands; a band holds one row, or two rows facing one channel,
    and a row is a list of segments side by side."""
    tails = numbered(TAIL_ROWS, devices)
    dda2_bias, dda3_bias = (numbered(dda_bias_rows(dda, first), devices) for dda, first in (("dda2", 1), ("dda3", 8)))
    dda_sources = [CASCODES_P, *(dda_source_row(dda, first) for dda, first in (("dda2", 1), ("dda3", 3))),
                   ["dda2_cascode_p_d", "dda2_cascode_p_o", "dda3_cascode_p_d", "dda3_cascode_p_o"]]
    return [
        ("tails", [[[tails[index]], [tails[index + 1]]] for index in range(0, len(tails), 2)]),
        ("triplets", [[[row] for row in numbered(TRIPLET_ROWS, devices)]]),
        ("sinks", [[[numbered([SINK_ROW], devices)[0], CASCODES_N]]]),
        ("sources", [[[numbered([SOURCE_ROW], devices)[0]], dda_sources]]),
        ("dda pairs", [[[dda_pair_row("dda2", 1), ["dda2_cascode_n_d", "dda2_cascode_n_o"], dda_sink_row("dda2", 1),
                         dda_pair_row("dda3", 3), ["dda3_cascode_n_d", "dda3_cascode_n_o"], dda_sink_row("dda3", 3)]]]),
        ("dda bias", [[[row]] for row in dda2_bias + dda3_bias]),
    ]


CAPS = ["dda2_cw", "dda3_cw"]

# role stems of one block whose units must share one centroid; a dda's three fold_bias units stay out,
# since only one odd group of an array can take its fixed place, and the bias diodes hold it
FAMILIES = {
    "ota": [
        ["tail_diode", "tail_center", "tail_plus", "tail_minus"],
        ["pair_plus_p", "pair_minus_n", "pair_center_p", "pair_center_n", "pair_plus_n", "pair_minus_p"],
        ["source_diode_p", "source_diode_n", "source_fold", "source_z", "copy_source"],
        ["sink_diode", "sink_z", "copy_sink"],
    ],
    "dda": [
        ["pair_z", "pair_fb", "pair_p", "pair_n"],
        ["bias_diode", "tail_a", "tail_b"],
    ],
}
COUNTERPARTS = [("ota2", "ota3")]


def interleaved(nets):
    """Track order of a channel: the blocks' nets taken in turn and the quiet nets spread between them,
    so that no two nets of one block run side by side where another block's net or a rail can lie."""
    blocks = {}
    for net in nets:
        if net not in QUIET:
            blocks.setdefault(net.split("_")[0], []).append(net)
    signals = []
    while any(blocks.values()):
        for block in blocks.values():
            if block:
                signals.append(block.pop(0))
    quiet = [net for net in nets if net in QUIET]
    after = {round((index + 1) * len(signals) / (len(quiet) + 1)) for index in range(len(quiet))}
    order = []
    for index, net in enumerate(signals, 1):
        order.append(net)
        if index in after and quiet:
            order.append(quiet.pop(0))
    return order + quiet


def stem_of(name):
    return re.sub(r"_\d+$", "", name)


def centroid_report(centres, pitches, verbose):
    groups = {}
    for name, point in centres.items():
        groups.setdefault(stem_of(name), []).append(name)

    def centre(stem):
        points = [centres[name] for name in groups[stem]]
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    # a group against the centre of its family's first group, and each ota2 group against its ota3 twin;
    # a family or a pair of blocks that the netlist no longer holds fails rather than passing unchecked
    rows, misses = [], []
    for kind, families in FAMILIES.items():
        blocks = sorted({stem.split("_")[0] for stem in groups if stem.startswith(kind)})
        if not blocks:
            misses.append(f"no {kind} block among the placed devices")
        for block in blocks:
            for family in families:
                stems = [f"{block}_{role}" for role in family if f"{block}_{role}" in groups]
                if len(stems) < 2:
                    misses.append(f"{block} holds {len(stems)} of the groups {', '.join(family)}")
                for stem in stems[1:]:
                    rows.append((stem, f"centre of {stems[0]}", None))
    for first, second in COUNTERPARTS:
        twins = 0
        for stem in groups:
            twin = stem.replace(first, second, 1)
            if stem.startswith(first + "_") and twin in groups:
                rows.append((stem, twin, twin))
                twins += 1
        if not twins:
            misses.append(f"no group of {first} has a twin in {second}")

    worst = {"group": 0.0, "single": 0.0}
    counted = {"group": 0, "single": 0}
    for stem, against, twin in rows:
        other = twin or against.removeprefix("centre of ")
        offset = math.dist(centre(stem), centre(other))
        members = groups[stem] + groups[other]
        if len(groups[stem]) > 1 and len(groups[other]) > 1:
            kind, limit = "group", CENTROID_LIMIT_UM
        elif twin:
            kind, limit = "single", SINGLE_LIMIT_PITCHES * max(pitches[name] for name in members) + CENTROID_LIMIT_UM
        else:
            kind, limit = "single", math.inf
        if math.isfinite(limit):
            worst[kind] = max(worst[kind], offset)
            counted[kind] += 1
        if verbose:
            print(f"  {stem:28s} against {against:34s} {offset:8.3f} um")
        if offset > limit:
            misses.append(f"{stem} lies {offset:.3f} um from {against}, above {limit:.3f} um")
    print(f"centroid offset: worst {worst['group']:.3f} um in {counted['group']} comparisons of groups of two or "
          f"more units (limit {CENTROID_LIMIT_UM} um); worst {worst['single']:.3f} um in {counted['single']} of single "
          f"devices with their twins (limit {SINGLE_LIMIT_PITCHES:g} unit pitch)")
    return misses


def draw(netlist, cell_name, out, verbose=False):
    ports, devices, ties = read_netlist(netlist, cell_name)
    arrays = bands_of(devices)
    drawn = [name for _, bands in arrays for band in bands for row in band for segment in row for name in segment]
    drawn += CAPS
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

    def place(cell, x, y, flipped=False):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, x, y)))

    def via(bottom, upper, x, y):
        place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)

    def device_cell(name):
        device = devices[name]
        return pcell(PCELL[device["model"]], w=device["w"], l=device["l"], ng=device["ng"])

    def diffusions(cell):
        """Source or drain of each metal1 strip: the pcells draw their source pin first, at the left end of
        the active area, and every gate finger crossed from there swaps source and drain."""
        fingers = boxes(cell, "poly")
        terminals = []
        for strip in boxes(cell, "metal1"):
            crossed = sum(1 for finger in fingers if finger.center().x < strip.center().x)
            terminals.append((strip, "s" if crossed % 2 == 0 else "d"))
        return terminals

    def row_height(row):
        return max(boxes(device_cell(name), "activ")[0].height() for segment in row for name in segment)

    stubs, centres, pitches, tracks_of_bands, wells, device_rows, drawn_ties = [], {}, {}, [], [], [], []

    def draw_row(row, bottom, flipped, tap_y, contact_y, offset=0.0, dry=False, tap=None):
        """One row of segments between its tap and its gate contacts; a flipped row faces the channel below.
        A dry run only gives the stubs; given the offset of the row below, a row uses that row's tap."""
        height = row_height(row)
        middle = bottom + height / 2
        sign = -1 if flipped else 1
        put, paint = (lambda *args: None, lambda *args: None) if dry else (place, rect)
        row_stubs = []
        column = 0.0
        for segment in row:
            model = devices[segment[0]]["model"]
            x = column + TAP_MARGIN + offset
            for name in segment:
                cell = device_cell(name)
                activ = boxes(cell, "activ")[0]
                shift_x, shift_y = x - activ.left, middle - sign * activ.center().y
                put(cell, shift_x, shift_y, flipped)
                centres[name] = (shift_x + activ.center().x, middle)
                pitches[name] = activ.width() + DEVICE_GAP
                if dry:
                    centres.pop(name)
                for strip, terminal in diffusions(cell):
                    inner = shift_y + sign * (strip.top - STUB_DIP)
                    row_stubs.append(("sd", shift_x + strip.center().x, inner, devices[name][terminal]))
                for finger in boxes(cell, "poly"):
                    inner = shift_y + sign * (finger.top - POLY_STUB_DIP)
                    row_stubs.append(("gate", shift_x + finger.center().x, inner, devices[name]["g"]))
                x += activ.width() + DEVICE_GAP
            end = x - DEVICE_GAP
            left = column + offset
            if model.endswith("pmos"):
                tap_net = "vdd"
                put(pcell("ntap1", w=f"{end - left:.2f}u", l=f"{TAP_HEIGHT:g}u"), left, tap_y)
                if not dry:
                    drawn_ties.append(("ntap1", round(end - left, 2), TAP_HEIGHT))
                paint("psd", left + TAP_MARGIN - PSD_MARGIN, bottom - PSD_MARGIN, end + PSD_MARGIN,
                     bottom + height + PSD_MARGIN)
                wells.append((left - NWELL_MARGIN, min(tap_y, contact_y) - NWELL_MARGIN,
                              end + NWELL_MARGIN, max(tap_y + TAP_HEIGHT, contact_y) + NWELL_MARGIN))
            else:
                tap_net = "vss"
                if tap is None:
                    put(pcell("ptap1", w=f"{end - left:.2f}u", l=f"{PTAP_LENGTH:g}u"), left, tap_y + PTAP_INSET)
                    if not dry:
                        drawn_ties.append(("ptap1", round(end - left, 2), PTAP_LENGTH))
            if model == "sg13_hv_nmos":
                paint("thickox", left + TAP_MARGIN - THICKOX_MARGIN, bottom - THICKOX_MARGIN,
                     end + THICKOX_MARGIN, bottom + height + THICKOX_MARGIN)
            tap_x = column + (offset if tap is None else tap) + TAP_STUB_OFFSET
            row_stubs.append(("tap", tap_x, tap_y + TAP_HEIGHT / 2, tap_net))
            column = end - offset + SEGMENT_GAP
        if not dry:
            device_rows.append((bottom, bottom + height))
        return row_stubs

    def wire(row_stubs, home, contact_y):
        for kind, sx, inner, net in row_stubs:
            if kind == "gate":
                rect("poly", sx - POLY_STUB_HALF_WIDTH, inner, sx + POLY_STUB_HALF_WIDTH, contact_y)
                via("GatPoly", "Metal1", sx, contact_y)
                rect("metal1", sx - STUB_HALF_WIDTH, contact_y, sx + STUB_HALF_WIDTH, home[net])
            else:
                rect("metal1", sx - STUB_HALF_WIDTH, inner, sx + STUB_HALF_WIDTH, home[net])
            via("Metal1", "Metal2", sx, home[net])
            stubs.append((net, sx, home[net]))

    def clash(lower, upper, home):
        """Stubs of the two rows of a channel that would touch on metal1, or vias of one net too close."""
        for _, sx, _, net in upper:
            for _, other, _, other_net in lower:
                apart = abs(sx - other)
                if net == other_net and VIA_COINCIDENT < apart < VIA_CLEARANCE:
                    return f"vias at x {other:.3f} and {sx:.3f} um"
                if net != other_net and apart < STUB_CLEARANCE and home[net] <= home[other_net]:
                    return f"stubs at x {other:.3f} and {sx:.3f} um"
        return None

    def bridge(lower, upper, home):
        """Joins the via pads of one net that the two rows bring close on the same track."""
        for _, sx, _, net in upper:
            for _, other, _, other_net in lower:
                if net == other_net and VIA_COINCIDENT < abs(sx - other) < PAD_CLEARANCE:
                    rect("metal1", min(sx, other) - PAD_HALF_WIDTH, home[net] - PAD_HALF_HEIGHT,
                         max(sx, other) + PAD_HALF_WIDTH, home[net] + PAD_HALF_HEIGHT)

    def nmos_only(row):
        return not any(devices[segment[0]]["model"].endswith("pmos") for segment in row)

    def reach(row_stubs):
        return max(sx for _, sx, _, _ in row_stubs)

    # rows bottom first; a band holds one row under its channel or two rows facing it, and a band of
    # nmos sits on the ptap of the band below where that tap reaches over its whole row
    y0 = 0.0
    open_tap = None
    for array_name, bands in arrays:
        plans = []
        for band in bands:
            nets = []
            for row in band:
                for segment in row:
                    for name in segment:
                        nets += [devices[name][terminal] for terminal in ("g", "s", "d")]
                    nets.append("vdd" if devices[segment[0]]["model"].endswith("pmos") else "vss")
            nets = list(dict.fromkeys(nets))
            guarded = [net for net in SENSITIVE if net in nets]
            order = interleaved([net for net in nets if net not in SENSITIVE and net != SHIELD])
            order += [SHIELD] if SHIELD in nets and not guarded else []
            for net in guarded:
                order += [SHIELD, net]
            order += [SHIELD] if guarded else []
            plans.append((band, order))
        track_count = max(len(order) for _, order in plans)

        for band, order in plans:
            lower = band[0]
            if wells:
                y0 = max(y0, max(well[3] for well in wells) + NWELL_TO_PTAP)
            reuse = (open_tap is not None and nmos_only(lower)
                     and open_tap[1] >= reach(draw_row(lower, y0, False, y0, y0, dry=True)))
            if reuse:
                y0 = open_tap[0]
            bottom = y0 + TAP_HEIGHT + TAP_GAP
            contact_low = bottom + row_height(lower) + POLY_OVERHANG + CONTACT_RISE
            first_track = contact_low + FIRST_TRACK_RISE
            track_y = [first_track + TRACK_PITCH * index for index in range(len(order))]
            home = {}
            for net, sy in zip(order, track_y):
                home.setdefault(net, sy)
            lower_stubs = draw_row(lower, bottom, False, y0, contact_low, tap=open_tap[2] if reuse else None)
            wire(lower_stubs, home, contact_low)
            last_track = first_track + TRACK_PITCH * (track_count - 1)
            if len(band) > 1:
                upper = band[1]
                contact_up = last_track + FIRST_TRACK_RISE
                upper_bottom = contact_up + CONTACT_RISE + POLY_OVERHANG
                tap_y = upper_bottom + row_height(upper) + TAP_GAP
                for step in range(STAGGER_TRIES):
                    offset = STUB_STAGGER + STAGGER_STEP * step
                    problem = clash(lower_stubs, draw_row(upper, upper_bottom, True, tap_y, contact_up, offset, True),
                                    home)
                    if not problem:
                        break
                else:
                    sys.exit(f"{array_name}: the two rows of a channel collide, {problem}")
                upper_stubs = draw_row(upper, upper_bottom, True, tap_y, contact_up, offset)
                wire(upper_stubs, home, contact_up)
                bridge(lower_stubs, upper_stubs, home)
                y0 = tap_y + TAP_HEIGHT + BAND_GAP
                open_tap = (tap_y, reach(upper_stubs), offset) if nmos_only(upper) else None
            else:
                y0 = last_track + TRACK_PITCH + BAND_GAP
                open_tap = None
            tracks_of_bands.append(list(zip(order, track_y)))

    # one nwell over every pmos segment, so the kit's lvs sees one well net
    if wells:
        rect("nwell", min(w[0] for w in wells), min(w[1] for w in wells),
             max(w[2] for w in wells), max(w[3] for w in wells))

    # mim caps over a row of tail units, where metal2 is free for the plate straps
    row_bottom, row_top = device_rows[CAP_ROW]
    middle = (row_bottom + row_top) / 2
    x = CAP_START
    cap_stubs = []
    for index, name in enumerate(CAPS):
        cap = devices[name]
        side = float(cap["w"].rstrip("u"))
        place(pcell("cmim", w=cap["w"], l=cap["l"]), x, middle - side / 2)
        plate_y = middle - CAP_STRAP_DROP + CAP_STRAP_PITCH * index
        rect("topmetal1", x + CAP_STRAP_HALF_WIDTH, plate_y - CAP_STRAP_HALF_WIDTH, x - CAP_VIA_OFFSET,
             plate_y + CAP_STRAP_HALF_WIDTH)
        place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
              x - CAP_VIA_OFFSET, plate_y)
        cap_stubs.append((cap["nets"][0], x - CAP_VIA_OFFSET, plate_y))
        bottom_y = middle + CAP_BOTTOM_RISE
        rect("metal5", x, bottom_y - CAP_BOTTOM_STRAP_HALF_WIDTH, x - CAP_VIA_OFFSET,
             bottom_y + CAP_BOTTOM_STRAP_HALF_WIDTH)
        place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2),
              x - CAP_VIA_OFFSET, bottom_y)
        cap_stubs.append((cap["nets"][1], x - CAP_VIA_OFFSET, bottom_y))
        x += side + CAP_GAP
    stubs += cap_stubs

    # metal2 tracks, each shield track as long as its neighbours
    ends = {}
    for net, sx, sy in stubs:
        ends.setdefault((net, sy), []).append(sx)
    for tracks in tracks_of_bands:
        for index, (net, sy) in enumerate(tracks):
            if (net, sy) not in ends:
                neighbours = [ends.get(tracks[other], []) for other in (index - 1, index + 1) if 0 <= other < len(tracks)]
                ends[(net, sy)] = [sx for xs in neighbours for sx in xs]

    # spines: each sensitive net between agnd spines, then the ports, then inner nets packed by height
    tracks_of_net = {}
    for net, sy in ends:
        tracks_of_net.setdefault(net, set()).add(sy)
    fixed = [SHIELD]
    for net in SENSITIVE:
        fixed += [net, SHIELD]
    fixed += [net for net in ports if net not in fixed]
    spine_x = [(net, SPINE_START - SPINE_PITCH * index) for index, net in enumerate(fixed)]
    # an inner net's spine stands where its tracks together run shortest, beside one of its stubs, and
    # clear of other spines and of the cap straps' via stacks
    keepout = [(sx, sy - CAP_KEEPOUT, sy + CAP_KEEPOUT, CAP_KEEPOUT) for _, sx, sy in cap_stubs]
    inner = [net for net in tracks_of_net if len(tracks_of_net[net]) > 1 and net not in fixed]
    for net in sorted(inner, key=lambda net: min(tracks_of_net[net])):
        low, high = min(tracks_of_net[net]), max(tracks_of_net[net])
        spans = [(min(xs), max(xs)) for (name, _), xs in ends.items() if name == net and xs]

        def length(sx):
            return sum(max(right, sx) - min(left, sx) for left, right in spans)

        sx = min((edge for span in spans for edge in span), key=length) + LOCAL_SPINE_OFFSET
        while any(abs(sx - other) < SPINE_PITCH + reach and low < top + SPINE_SPACE and bottom < high + SPINE_SPACE
                  for other, bottom, top, reach in keepout):
            sx += SPINE_PITCH
        keepout.append((sx, low, high, 0.0))
        spine_x.append((net, sx))
    spines_of = {}
    for net, sx in spine_x:
        spines_of.setdefault(net, []).append(sx)

    for (net, sy), xs in ends.items():
        span = xs + spines_of.get(net, [])
        left, right = min(span), max(span)
        rect("metal2", left - PAD_HALF_WIDTH, sy - TRACK_HALF_WIDTH, right + PAD_HALF_WIDTH, sy + TRACK_HALF_WIDTH)
        for sx in spines_of.get(net, []):
            via("Metal2", "Metal3", sx, sy)
    for index, (net, sx) in enumerate(spine_x):
        ys = sorted(tracks_of_net[net])
        high = ys[-1] + TRACK_HALF_WIDTH
        if net in ports and sx == spines_of[net][0]:
            high = ys[-1] + SPINE_RISE + LABEL_STAGGER * (index % 3)
            rect("metal3_pin", sx - SPINE_HALF_WIDTH, high - PIN_LENGTH, sx + SPINE_HALF_WIDTH, high)
            top.shapes(layer["metal3_text"]).insert(db.DText(net, db.DTrans(sx, high - PIN_LENGTH / 2)))
        rect("metal3", sx - SPINE_HALF_WIDTH, ys[0] - TRACK_HALF_WIDTH, sx + SPINE_HALF_WIDTH, high)

    # the kit's lvs deck compares the area and perimeter of every tie with the schematic's
    if sorted(drawn_ties) != ties:
        extra, missing = ([tie for tie in one if tie not in other] for one, other in
                          ((sorted(drawn_ties), ties), (ties, sorted(drawn_ties))))
        sys.exit(f"ties drawn and ties in {netlist} differ: drawn only {extra}, schematic only {missing}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    placed = {name: point for name, point in centres.items() if not name.startswith("dummy_")}
    print(f"{out.relative_to(root) if out.is_relative_to(root) else out}: {box.width():.1f} x {box.height():.1f} um, "
          f"{len(centres)} devices of which {len(centres) - len(placed)} dummies")
    return centroid_report(placed, pitches, verbose)


def main():
    verbose = "--verbose" in sys.argv[1:]
    misses = draw(root / "cells/vddda23.sp", "vddda23", root / "build/gds/vddda23.gds", verbose)
    for miss in misses:
        print(f"centroid: {miss}")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
