import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

# f0, Q and notch figures of three seeds; seed 2 misses the f0 limit (960 to 1040 Hz)
SEEDS = {
    1: (1001.0, 1.02, -30.0, -0.1, -0.4),
    2: (1050.0, 0.98, -25.0, 0.1, -0.5),
    3: (990.0, 1.05, -28.0, 0.0, -0.6),
}
NOMINAL = {"f0_trimmed": 994.4, "q_nominal": 1.018, "notch_null": -30.5, "notch_pass_low": -0.05,
           "notch_pass_high": -0.42}


def write_run(folder, seeds=SEEDS, corner="tt", lines=None):
    spec = folder / corner / "spec"
    spec.mkdir(parents=True)
    if lines is None:
        lines = [f"{name},{corner},{value},,schematic" for name, value in NOMINAL.items()]
        for seed, figures in seeds.items():
            for (name, *_), value in zip(mismatch_table.FIGURES, figures):
                lines.append(f"{name},{corner} sample {seed},{value},,schematic")
            # the twin row of the other corners holds the same run
            lines.append(f"f0_trimmed_mismatch_corners,{corner} sample {seed},{figures[0]},Hz,schematic")
    (spec / "values.csv").write_text(HEADER + "\n".join(lines) + "\n")
    for bench in mismatch_table.BENCHES:
        for seed in seeds:
            run = spec / bench / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* run\n.option seed={seed} method=gear reltol=1e-4\n")
            (run / "cells.spice").write_text(".subckt vddda23 a b\n.ends\n")
    (folder / corner / "netlists").mkdir()
    (folder / corner / "netlists" / "vddda23.spice").write_text("")
    (folder / corner / "netlists" / "ota.schematic.spice").write_text("")
    return folder


# known answers

def test_statistics_known():
    mean, deviation, least, greatest = mismatch_table.statistics({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
    assert mean == pytest.approx(2.5)
    assert deviation == pytest.approx(math.sqrt(5 / 3))
    assert least == (1, 1.0) and greatest == (4, 4.0)


def test_document_counts_yield(tmp_path):
    write_run(tmp_path)
    text = mismatch_table.document(tmp_path, ["tt"], 3)
    assert "2 of 3 seeds (66.7 %) meet both rows of the specification, and 2 of 3 (66.7 %) meet every" in text
    assert "     - 2 of 3 (66.7 %)\n" in text
    assert "   * - 2\n     - 1050.0\n     - 0.980\n     - -25.00" in text
    assert "   * - f0 at the best code (Hz)\n     - f0_trimmed_mismatch\n     - 960 to 1040 Hz\n" in text
    assert "The corners slow and fast were not run for it." in text
    # f0: mean 1013.7, least 990.0 at seed 3, greatest 1050.0 at seed 2
    assert "     - 1013.7\n" in text
    assert "     - 990.0 (3)\n     - 1050.0 (2)" in text


def test_notch_miss_is_kept_apart_from_the_specification(tmp_path):
    seeds = dict(SEEDS)
    seeds[3] = (990.0, 1.05, -15.0, 0.0, -0.6)
    write_run(tmp_path, seeds=seeds)
    text = mismatch_table.document(tmp_path, ["tt"], 3)
    assert "2 of 3 seeds (66.7 %) meet both rows of the specification, and 1 of 3 (33.3 %)" in text
    assert "     - -15.00\n     - 0.00\n     - -0.60\n     - notch_null_mismatch\n" in text


def test_missing_sample_fails_its_rows(tmp_path):
    lines = [f"{name},tt,{value},,schematic" for name, value in NOMINAL.items()]
    for seed, figures in SEEDS.items():
        for (name, *_), value in zip(mismatch_table.FIGURES, figures):
            if not (seed == 3 and name == "q_nominal_mismatch"):
                lines.append(f"{name},tt sample {seed},{value},,schematic")
    write_run(tmp_path, lines=lines)
    run = tmp_path / "tt" / "spec" / "ac" / "tt_sample_3"
    (run / "post.log").write_text("q = 1.0\nError: measure failed: the peak lies at an end of the sweep\n")
    (run / "run.log").write_text("Note: Transient op finished successfully\n")
    text = mismatch_table.document(tmp_path, ["tt"], 3)
    assert "1 of 3 seeds (33.3 %) meet both rows of the specification" in text
    assert "     - no figure\n" in text
    assert "Seed 3 has no figure of the ac bench, so it misses q_nominal_mismatch." in text
    assert '"Error: measure failed: the peak lies at an end of the sweep"' in " ".join(text.split())
    assert "transient fallback" in text


def test_row_left_out_is_read_from_the_logs(tmp_path):
    # signoff writes no values for a row of which one sample gave no figure
    lines = [f"{name},tt,{value},,schematic" for name, value in NOMINAL.items()]
    lines += [f"f0_trimmed_mismatch,tt sample {seed},{figures[0]},Hz,schematic" for seed, figures in SEEDS.items()]
    write_run(tmp_path, lines=lines)
    for seed, (_, q, null, low, high) in SEEDS.items():
        post = tmp_path / "tt" / "spec" / "ac" / f"tt_sample_{seed}" / "post.log"
        post.write_text(f"f0_hz = 990\nq = {q}\nnotch_null_db = {null}\nnotch_100hz_db = {low}\n"
                        f"notch_10khz_db = {high}\n" + "Error: measure failed: no values\n" * (seed == 3))
    text = mismatch_table.document(tmp_path, ["tt"], 3)
    assert "are read from the post scripts' logs" in text
    assert "1 of 3 seeds (33.3 %) meet both rows" in text
    assert "     - 2 of 3 (66.7 %)\n     - 1.000\n" in text


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path)
    post = tmp_path / "tt" / "spec" / "ac" / "tt_sample_1" / "post.log"
    post.write_text("q = 1.0\nq is 1.1\n")
    with pytest.raises(mismatch_table.TableError, match="unparsed line"):
        mismatch_table.logged(tmp_path / "tt" / "spec", "ac.q", "tt", 3)


def test_limits_of_the_configuration():
    rows = mismatch_table.rows_of(mismatch_table.config)
    assert mismatch_table.limit_text(rows["f0_trimmed_mismatch"]) == "960 to 1040 Hz"
    assert mismatch_table.limit_text(rows["q_nominal_mismatch"]) == "0.75 to 1.25"
    assert mismatch_table.limit_text(rows["notch_null_mismatch"]) == "at most -20 dB"
    assert mismatch_table.within(-20.5, rows["notch_null_mismatch"])
    assert not mismatch_table.within(-19.5, rows["notch_null_mismatch"])


# picking the least and the greatest, both orders

@pytest.mark.parametrize("pairs", [[(1, -22.0), (2, -35.0)], [(2, -35.0), (1, -22.0)]])
def test_extremes_in_either_order(pairs):
    assert mismatch_table.extremes(pairs) == ((2, -35.0), (1, -22.0))


@pytest.mark.parametrize("pairs", [[(4, 1.0), (7, 1.0)], [(7, 1.0), (4, 1.0)]])
def test_tie_goes_to_the_lower_seed(pairs):
    assert mismatch_table.extremes(pairs) == ((4, 1.0), (4, 1.0))


@pytest.mark.parametrize("order", [0, 1])
def test_failing_seeds_in_either_order(order):
    rows = {"f0": {"name": "f0", "min": 960, "max": 1040}}
    pairs = [(1, 1000.0), (2, 955.0)]
    if order:
        pairs.reverse()
    assert mismatch_table.failing({"f0": dict(pairs)}, rows, 2) == {2: ["f0"]}


# inputs that must fail

def test_missing_table_fails(tmp_path):
    with pytest.raises(mismatch_table.TableError, match="no such table"):
        mismatch_table.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["f0_trimmed_mismatch,tt sample 1,ten,Hz,schematic",
                                  "f0_trimmed_mismatch,tt sample 1,1000.0",
                                  "f0_trimmed_mismatch,tt sample 1,nan,Hz,schematic"])
def test_garbled_table_fails(tmp_path, line):
    (tmp_path / "values.csv").write_text(HEADER + line + "\n")
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.read_values(tmp_path / "values.csv")


def test_table_without_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("f0_trimmed_mismatch,tt sample 1,1000.0,Hz,schematic\n")
    with pytest.raises(mismatch_table.TableError, match="not a signoff values table"):
        mismatch_table.read_values(tmp_path / "values.csv")


def test_short_run_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(mismatch_table.TableError, match="not samples 1 to 4"):
        mismatch_table.document(tmp_path, ["tt"], 4)


def test_moved_seed_fails(tmp_path):
    write_run(tmp_path)
    deck = tmp_path / "tt" / "spec" / "trim" / "tt_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=2", "seed=7"))
    with pytest.raises(mismatch_table.TableError, match="ran seed 7"):
        mismatch_table.document(tmp_path, ["tt"], 3)


def test_rows_that_disagree_fail(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "tt" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("f0_trimmed_mismatch_corners,tt sample 1,1001.0",
                                               "f0_trimmed_mismatch_corners,tt sample 1,1002.0"))
    with pytest.raises(mismatch_table.TableError, match="differs between rows"):
        mismatch_table.document(tmp_path, ["tt"], 3)


def test_corner_not_run_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(mismatch_table.TableError, match="no such table"):
        mismatch_table.document(tmp_path, ["tt", "slow"], 3)


def test_unknown_corner_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(mismatch_table.TableError, match="no corner"):
        mismatch_table.document(tmp_path, ["tt", "nocorner"], 3)
