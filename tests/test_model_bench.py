import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import code_table  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"

UNIT_A = 1.25e-9
GM_PER_A = 3.75
DELAY_AT_40NA = 1.2e-6
OMEGA = 2 * math.pi * 1e3


def block_log(codes=(0, 1, 2, 4, 8, 16, 31), ratios=(21, 15, 10, 6), garble=None):
    """Echo lines of the block deck for a dac of 1.25 nA units, gm = 3.75 I and a delay that goes as 1 / I."""
    lines = []
    for code in codes:
        tail = (16 + code) * UNIT_A
        gm = GM_PER_A * tail
        imag = -gm * OMEGA * DELAY_AT_40NA * 40e-9 / tail
        lines.append(f"code {code} tail2 {tail:.6e} tail3 {tail:.6e} tail4 {tail:.6e} "
                     f"gm2 {gm:.6e} gm3 {gm:.6e} gm4 {gm:.6e} gm2_imag {imag:.6e} gm3_imag {imag:.6e}")
    for setting, k in enumerate(ratios):
        lines.append(f"qcode {setting} tail1 {32 * UNIT_A * k / 15:.6e} tail2 {32 * UNIT_A:.6e}")
    lines.append(f"output 16 go2 {GM_PER_A * 40e-9 / 500:.6e} gocopy1 1e-12")
    if garble is not None:
        lines[garble] = lines[garble].replace("e-", "e -", 1)
    return "\n".join(lines) + "\n"


NODE_LOG = ("node x cx 25.0e-12 gx 1.5e-7 gm3 1.5e-7 c1 24.0e-12 c2 24.0e-12\n"
            "node y cy 24.8e-12 gy 1e-11 gm2 -1.5e-7\n")


# known answers

def test_block_parameters_known_answer():
    params = model_bench.block_parameters(block_log(), NODE_LOG, 27.0)
    assert params["dac2_base_a"] == pytest.approx(16 * UNIT_A, rel=1e-5)
    for bit in range(5):
        assert params[f"dac3_bit{bit}_a"] == pytest.approx(2 ** bit * UNIT_A, rel=1e-4)
    assert params["ota_gm_per_a"] == pytest.approx(GM_PER_A, rel=1e-5)
    assert params["ota_gm_per_a_slope"] == pytest.approx(0, abs=1e-3 * GM_PER_A / 40e-9)
    assert params["ota_delay_s"] == pytest.approx(DELAY_AT_40NA, rel=1e-4)
    assert params["ota_delay_exponent"] == pytest.approx(-1, abs=1e-4)
    assert params["ota_gmro"] == pytest.approx(500, rel=1e-5)
    assert [params[f"qdac_ratio{code}"] for code in range(4)] == pytest.approx([1.4, 1.0, 2 / 3, 0.4], rel=1e-5)
    # the lag of ota1's copy is added back at x: gm1 tau1 = 150 nS x 1.2 us
    assert params["cload_x_f"] == pytest.approx(1.0e-12 + 0.18e-12, rel=1e-3)
    assert params["cload_y_f"] == pytest.approx(0.8e-12, rel=1e-6)


def test_dac_weights_factor_two_shows():
    currents = {code: (16 + code) * UNIT_A for code in model_bench.UNIT_CODES}
    currents[16] = 16 * UNIT_A + 8 * UNIT_A
    _, weights = model_bench.dac_weights(currents)
    assert weights[4] == pytest.approx(weights[3])


def test_transistor_figures_of_an_analytic_biquad(tmp_path):
    shutil.copy(cases / "biquad_1k_q1.txt", tmp_path / "code0.txt")
    shutil.copy(cases / "biquad_800_q2p5.txt", tmp_path / "code1.txt")
    found = model_bench.transistor_results(tmp_path, codes=range(2))
    assert found[0] == pytest.approx((1000, 1.0), rel=0.01)
    assert found[1] == pytest.approx((800, 2.5), rel=0.01)


def test_model_lines_read():
    text = ("model code 0 qcode 1 f0_hz 483.2 q 1.0138 f0_meas 483.1 q_meas 1.0139 lp_gain 0.99997 hp_rest 1.9e-09\n"
            "model code 1 qcode 1 f0_hz 513.4 q 1.0140 f0_meas 513.3 q_meas 1.0141 lp_gain 0.99997 hp_rest 1.9e-09\n"
            "failures = 0\n")
    found = model_bench.model_results(text)
    assert found[1] == (513.4, 1.0140, 513.3, 1.0141)


# worst pick, both orders

@pytest.mark.parametrize("model, worst_code", [({0: 103.0, 1: 99.0}, 0), ({0: 99.0, 1: 103.0}, 1)])
def test_worst_error_both_orders(model, worst_code):
    code, error = model_bench.worst_error_pct(model, {0: 100.0, 1: 100.0})
    assert code == worst_code
    assert error == pytest.approx(3.0)


@pytest.mark.parametrize("f0_by_code, best", [({16: 990.0, 17: 1020.0}, 16), ({16: 1020.0, 17: 990.0}, 17)])
def test_best_code_both_orders(f0_by_code, best):
    assert code_table.best_code(f0_by_code) == best


def test_worst_error_takes_the_sign_off():
    _, error = model_bench.worst_error_pct({0: 95.0, 1: 102.0}, {0: 100.0, 1: 100.0})
    assert error == pytest.approx(5.0)


# missing or garbled input

@pytest.mark.parametrize("garble", [0, 8, 11])
def test_garbled_block_line_fails(garble):
    with pytest.raises(MeasureError):
        model_bench.block_parameters(block_log(garble=garble), NODE_LOG, 27.0)


def test_missing_unit_code_fails():
    with pytest.raises(MeasureError):
        model_bench.block_parameters(block_log(codes=(0, 1, 2, 8, 16, 31)), NODE_LOG, 27.0)


def test_missing_node_fails():
    with pytest.raises(MeasureError):
        model_bench.block_parameters(block_log(), NODE_LOG.splitlines()[0] + "\n", 27.0)


def test_model_failure_fails():
    with pytest.raises(MeasureError):
        model_bench.model_results("model code 0 qcode 1 f0_hz 483.2 q 1.01 f0_meas 0 q_meas 0\nFAIL code 0\n")


def test_garbled_model_line_fails():
    with pytest.raises(MeasureError):
        model_bench.model_results("model code 0 qcode 1 f0_hz 483.2 q 1.01 f0_meas 48?.1 q_meas 1.01\n")


def test_codes_that_differ_fail():
    with pytest.raises(MeasureError):
        model_bench.worst_error_pct({0: 100.0}, {0: 100.0, 1: 100.0})


def test_garbled_code_table_fails(tmp_path):
    shutil.copy(cases / "garbled_ac.txt", tmp_path / "code0.txt")
    with pytest.raises(MeasureError):
        model_bench.transistor_results(tmp_path, codes=range(1))


def test_spice_error_is_seen():
    assert model_bench.spice_failure("Error: no such vector v(bp)\n", 0)
    assert model_bench.spice_failure("all fine\n", 1)
    assert model_bench.spice_failure("Doing analysis at TEMP = 27\n", 0) is None


# decks through the run's header and netlist

def test_corner_deck(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "top.sp").write_text(".include cell.sp\n.subckt top a\nxc a 0 cell\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.lib models.lib mos_tt\n.include top.sp\n.param vdd=1.2\n"
                                      "xt n top\n.control\nop\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 70\n.param vdd=1.32\n")
    netlist.write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")
    lines = model_bench.corner_deck(tmp_path / "deck.sp", header, netlist, [("c1w", "10u")]).splitlines()
    assert lines[0] == "title"
    assert not any(line.startswith(".lib") for line in lines)
    assert ".subckt top a" in lines
    assert "r1 a b 1k" not in lines
    assert lines.index(".param vdd=1.2") < lines.index(".param vdd=1.32") < lines.index(".control")
    assert ".param c1w=10u" in lines
    assert lines[-1] == ".end"


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.sp\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(MeasureError):
        model_bench.corner_deck(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice")


# the 32 codes split over processes

CODE_LOOP = "title\nvsup vdd 0 1.2\n.control\nforeach value {codes}\n  let code = $value\nend\n.endc\n.end\n"


def test_code_groups_cover_every_code_once():
    deck = CODE_LOOP.format(codes=" ".join(map(str, range(32))))
    groups = model_bench.code_groups(deck, 3)
    codes = []
    for first, text in enumerate(groups):
        assert text.count(".control\n") == 1 and text.endswith(".endc\n.end\n")
        assert text.replace(text.split("foreach value ")[1].splitlines()[0], "") == deck.replace(
            " ".join(map(str, range(32))), "")
        group = [int(word) for word in text.split("foreach value ")[1].splitlines()[0].split()]
        assert group == list(range(first, 32, 3))
        codes += group
    assert sorted(codes) == list(range(32))


def test_code_groups_the_deck_of_the_project():
    groups = model_bench.code_groups(model_bench.CODE_DECK.read_text(), model_bench.CODE_GROUPS)
    assert len(groups) == model_bench.CODE_GROUPS


@pytest.mark.parametrize("deck", [
    "title\nvsup vdd 0 1.2\n.end\n",
    CODE_LOOP.format(codes=" ".join(map(str, range(31)))),
    CODE_LOOP.format(codes="0 1") * 2,
])
def test_code_groups_need_one_loop_over_the_32_codes(deck):
    with pytest.raises(MeasureError):
        model_bench.code_groups(deck, 2)
