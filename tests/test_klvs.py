import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "layout"))
import klvs  # noqa: E402

LEAF = root / "tests/cases/klvs_leaf.sp"


def leaf_with(tmp_path, old, new):
    path = tmp_path / "leaf.sp"
    text = LEAF.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# view of a good leaf

def test_view_writes_devices_as_m_and_c_lines():
    lines = klvs.view(LEAF, "leaf").splitlines()
    assert lines[0] == ".SUBCKT leaf inp inn out tail vdd vss"
    assert lines[-1] == ".ENDS"
    assert "Mpair_p out inp tail sub sg13_lv_nmos w=5u l=5u ng=1" in lines
    assert "Mmirror_d mid mid vdd well_vdd sg13_lv_pmos w=2u l=10u ng=1" in lines
    assert "Cload out vss cap_cmim w=18.3u l=18.3u" in lines
    assert not any("$" in line for line in lines)


def test_view_moves_the_far_end_of_each_tie():
    lines = klvs.view(LEAF, "leaf").splitlines()
    assert "Rtie_sub_1 vss sub ptap1 A=7.8p P=21.56u" in lines
    assert "Rtie_sub_2 vss sub ptap1 A=3.12p P=9.56u" in lines
    assert "Rtie_well vdd well_vdd ntap1 A=5p P=12u" in lines


# what the view writer refuses

@pytest.mark.parametrize("old, new, message", [
    ("xload out vss cap_cmim", "xload out vss rppd", "not a device"),
    ("xpair_p out inp tail vss sg13", "xpair_p out inp tail sg13", "four nodes"),
    ("xtail tail bias vss vss", "xtail tail bias vss vdd", "substrate is one net"),
    ("xload out vss cap_cmim", "rload out vss", "only subcircuit calls"),
    ("xtie_sub_1 vss vss", "xtie_sub_1 vss sub", "both ends on its supply"),
    ("ptap1 w=10u l=0.78u", "ptap1 w=10u", "needs w and l"),
    ("ptap1 w=10u l=0.78u", "ptap1 w=10x l=0.78u", "can't read the value 10x"),
    ("xtie_well vdd vdd ntap1 w=5u l=1u\n", "", "wells of vdd are tied to nothing"),
    ("xtie_sub_1 vss vss ptap1 w=10u l=0.78u\nxtie_sub_2 vss vss ptap1 w=4u l=0.78u\n", "",
     "substrate is tied to nothing"),
])
def test_view_refuses(tmp_path, old, new, message):
    with pytest.raises(klvs.ViewError, match=message):
        klvs.view(leaf_with(tmp_path, old, new), "leaf")


def test_view_needs_the_cell(tmp_path):
    with pytest.raises(klvs.ViewError, match="no subcircuit nokit"):
        klvs.view(LEAF, "nokit")
    with pytest.raises(klvs.ViewError, match="no schematic"):
        klvs.view(tmp_path / "absent.sp", "leaf")


# the deck's verdict

def run_dir(tmp_path, database=True):
    if database:
        (tmp_path / "leaf.lvsdb").write_text("#%lvsdb-klayout\n")
    return tmp_path


def test_verdict_reads_the_comparison_line(tmp_path):
    assert klvs.verdict(run_dir(tmp_path), "leaf", f"x\n{klvs.MATCH}\n") is True
    assert klvs.verdict(run_dir(tmp_path), "leaf", f"x\n{klvs.MISMATCH}\n") is False


@pytest.mark.parametrize("log", ["Status PASS\n", f"{klvs.MATCH}\n{klvs.MISMATCH}\n"])
def test_verdict_needs_one_comparison_line(tmp_path, log):
    with pytest.raises(klvs.ViewError, match="single comparison verdict"):
        klvs.verdict(run_dir(tmp_path), "leaf", log)


def test_verdict_needs_the_database(tmp_path):
    with pytest.raises(klvs.ViewError, match="wrote no leaf.lvsdb"):
        klvs.verdict(run_dir(tmp_path, database=False), "leaf", f"{klvs.MATCH}\n")
