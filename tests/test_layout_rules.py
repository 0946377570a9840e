import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "layout"))
import rules as layout_rules  # noqa: E402

# layer numbers written out here, so a wrong number in the script shows
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

WIDE_RULES = [f"m{number}_{rule}" for number in METALS for rule in "ef"] + ["tm2_br"]

# one nmos-like N+ area 2 um from its tie, away from the metal
SUBSTRATE = {ACTIV: [(0, 0, 1, 1), (2, 0, 3, 1)], PSD: [(1.9, -0.1, 3.1, 1.1)]}
WIRE = {METALS[1]: [(0, -5, 0.16, -3)]}


def draw(path, *groups, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for group in groups:
        for (layer, datatype), boxes in group.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(tmp_path, *groups):
    return layout_rules.measure(draw(tmp_path / "case.gds", *groups))[0]


def lines(layer, *boxes):
    return {layer: list(boxes)}


def pair(layer, width, gap, run, neighbour=0.16, length=None):
    """A wide line and a neighbour at gap, side by side from y = 10 over run."""
    length = run if length is None else length
    return lines(layer, (0, 10, width, 10 + length), (width + gap, 10, width + gap + neighbour, 10 + run))


def broken(found):
    return {name: found[f"{name}_violations"] for name in WIDE_RULES if found[f"{name}_violations"]}


# latch-up LU.b

def test_far_end_of_nplus_is_measured(tmp_path):
    found = figures(tmp_path, {ACTIV: [(-2, 0, 0, 1), (1, 0, 25, 1)], PSD: [(-2.1, -0.1, 0, 1.1)]}, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(25, abs=0.05)
    assert found["lu_b_nplus_um2"] == pytest.approx(24)
    assert found["lu_b_ties"] == 1


def test_nplus_within_reach_holds(tmp_path):
    found = figures(tmp_path, {ACTIV: [(-2, 0, 0, 1), (1, 0, 15, 1)], PSD: [(-2.1, -0.1, 0, 1.1)]}, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(15, abs=0.05)


def test_distance_is_euclidean(tmp_path):
    found = figures(tmp_path, {ACTIV: [(-1, -1, 0, 0), (8, 11, 9, 12)], PSD: [(-1.1, -1.1, 0, 0)]}, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(15, abs=0.05)


def test_centre_of_a_tie_ring_is_farthest(tmp_path):
    ring = [(-32, -32, 32, -30), (-32, 30, 32, 32), (-32, -30, -30, 30), (30, -30, 32, 30)]
    found = figures(tmp_path, {ACTIV: ring + [(-1, -1, 1, 1)], PSD: ring}, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_nplus_outside_the_rule_is_skipped(tmp_path, cover):
    far = (40, 0, 41, 1)
    found = figures(tmp_path, SUBSTRATE, {ACTIV: [far], cover: [(39, -1, 42, 2)]}, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(2, abs=0.05)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    nplus = (0, 0, 2, 1)
    in_well = (3, 0, 4, 1)
    outside = (-16, 0, -15, 1)
    found = figures(tmp_path, {
        ACTIV: [nplus, in_well, outside],
        PSD: [(2.9, -0.1, 4.1, 1.1), (-16.1, -0.1, -14.9, 1.1)],
        NWELL: [(2.5, -1, 4.5, 2)],
    }, WIRE)
    assert found["lu_b_worst_um"] == pytest.approx(17, abs=0.05)
    assert found["lu_b_ties"] == 1


# spacing beside a wide line

def test_metal1_wide_line_too_close(tmp_path):
    found = figures(tmp_path, SUBSTRATE, pair(METALS[1], 0.5, 0.2, 5))
    assert broken(found) == {"m1_e": 1}
    assert found["m1_e_shortfall_um"] == pytest.approx(0.02)
    assert found["wide_space_violations"] == 1


def test_metal1_wide_line_at_rule(tmp_path):
    found = figures(tmp_path, SUBSTRATE, pair(METALS[1], 0.5, 0.22, 5))
    assert broken(found) == {}
    assert found["m1_e_shortfall_um"] == 0
    assert found["wide_space_violations"] == 0


@pytest.mark.parametrize("width, gap, run", [(0.3, 0.2, 5), (0.5, 0.2, 1.0), (0.35, 0.23, 5)])
def test_metal1_narrow_line_or_short_run_is_not_covered(tmp_path, width, gap, run):
    assert broken(figures(tmp_path, SUBSTRATE, pair(METALS[1], width, gap, run, length=5))) == {}


def test_metal1_run_just_above_limit_is_covered(tmp_path):
    found = figures(tmp_path, SUBSTRATE, pair(METALS[1], 0.5, 0.2, 1.2, length=5))
    assert broken(found) == {"m1_e": 1}


def test_two_wide_lines_make_one_violation(tmp_path):
    found = figures(tmp_path, SUBSTRATE, pair(METALS[1], 0.5, 0.2, 5, neighbour=0.5))
    assert broken(found) == {"m1_e": 1}
    assert found["m1_e_shortfall_um"] == pytest.approx(0.02)


def test_notch_of_one_polygon_is_covered(tmp_path):
    comb = lines(METALS[1], (0, 10, 0.5, 15), (0.7, 10, 0.86, 15), (0, 15, 0.86, 15.5))
    assert broken(figures(tmp_path, SUBSTRATE, comb)) == {"m1_e": 1}


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_line_too_close(tmp_path, number):
    found = figures(tmp_path, SUBSTRATE, WIRE, pair(METALS[number], 0.45, 0.22, 5, neighbour=0.2))
    assert broken(found) == {f"m{number}_e": 1}
    assert found[f"m{number}_e_shortfall_um"] == pytest.approx(0.02)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, gap", [(0.45, 0.24), (0.39, 0.22), (0.35, 0.22)])
def test_upper_metal_at_rule_or_narrow(tmp_path, number, width, gap):
    assert broken(figures(tmp_path, SUBSTRATE, WIRE, pair(METALS[number], width, gap, 5, neighbour=0.2))) == {}


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
def test_ten_micron_line_too_close(tmp_path, number):
    found = figures(tmp_path, SUBSTRATE, WIRE, pair(METALS[number], 12, 0.5, 20))
    assert broken(found) == {f"m{number}_f": 1}
    assert found[f"m{number}_f_shortfall_um"] == pytest.approx(0.1)
    assert found[f"m{number}_e_shortfall_um"] == 0


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width, gap, run", [(12, 0.6, 20), (10, 0.5, 20), (12, 0.5, 10)])
def test_ten_micron_line_at_rule_or_not_covered(tmp_path, number, width, gap, run):
    assert broken(figures(tmp_path, SUBSTRATE, WIRE, pair(METALS[number], width, gap, run, length=20))) == {}


def test_topmetal2_wide_line_too_close(tmp_path):
    found = figures(tmp_path, SUBSTRATE, WIRE, pair(TOPMETAL2, 6, 4, 60, neighbour=2))
    assert broken(found) == {"tm2_br": 1}
    assert found["tm2_br_shortfall_um"] == pytest.approx(1.0)


@pytest.mark.parametrize("width, gap, run", [(6, 5, 60), (5, 4, 60), (6, 4, 50)])
def test_topmetal2_at_rule_or_not_covered(tmp_path, width, gap, run):
    found = figures(tmp_path, SUBSTRATE, WIRE, pair(TOPMETAL2, width, gap, run, neighbour=2, length=60))
    assert broken(found) == {}


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    coil = lines(IND, (-1, 9, 7, 71))
    assert broken(figures(tmp_path, SUBSTRATE, WIRE, coil, pair(TOPMETAL2, 6, 4, 60, neighbour=2))) == {}


# inputs the rules can't be measured on

def test_missing_file(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no such file"):
        layout_rules.measure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(layout_rules.RuleError, match="unreadable"):
        layout_rules.measure(path)


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "case.gds", SUBSTRATE, WIRE)
    with pytest.raises(layout_rules.RuleError, match="no cell named core"):
        layout_rules.measure(path, "core")


@pytest.mark.parametrize("groups, message", [
    ((WIRE, {ACTIV: [(2, 0, 3, 1)], PSD: [(1.9, -0.1, 3.1, 1.1)]}), "no N\\+ active"),
    ((WIRE, {ACTIV: [(0, 0, 1, 1)]}), "no substrate tie"),
    ((SUBSTRATE, {(126, 0): [(0, 10, 2, 20)]}), "no Metal1"),
])
def test_nothing_to_measure(tmp_path, groups, message):
    with pytest.raises(layout_rules.RuleError, match=message):
        layout_rules.measure(draw(tmp_path / "case.gds", *groups))


# command line

def run(*args):
    return subprocess.run([sys.executable, str(root / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    path = draw(tmp_path / "case.gds", {ACTIV: [(-2, 0, 0, 1), (1, 0, 25, 1)], PSD: [(-2.1, -0.1, 0, 1.1)]},
                pair(METALS[2], 0.45, 0.22, 5, neighbour=0.2), top="core")
    result = run(path, "core")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["lu_b_worst_um"]) == pytest.approx(25, abs=0.05)
    assert printed["m2_e_violations"] == "1"
    assert printed["wide_space_violations"] == "1"
    assert "LU.b" in result.stderr and "m2_e" in result.stderr


@pytest.mark.parametrize("case", ["absent", "garbled", "top"])
def test_command_fails(tmp_path, case):
    path = tmp_path / "case.gds"
    if case == "garbled":
        path.write_text("garbled\n")
    if case == "top":
        draw(path, SUBSTRATE, WIRE)
    result = run(path, "core")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "layout_rules:" in result.stderr


@pytest.mark.parametrize("reach, spacing, code", [(25, 0.22, 1), (15, 0.22, 1), (25, 0.30, 1), (15, 0.30, 0)])
def test_judge_fails_on_either_rule(tmp_path, reach, spacing, code):
    path = draw(tmp_path / "case.gds", {ACTIV: [(-2, 0, 0, 1), (1, 0, reach, 1)], PSD: [(-2.1, -0.1, 0, 1.1)]},
                pair(METALS[2], 0.45, spacing, 5, neighbour=0.2), top="core")
    result = run(path, "core", "--judge")
    assert result.returncode == code, result.stdout
    assert result.stdout.splitlines()[-1] == ("layout rules met" if code == 0 else "layout rules missed")
