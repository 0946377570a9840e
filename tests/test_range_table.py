import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import range_table  # noqa: E402


def write_run(folder, amplitude=0.1, freq=1000.0, fundamental=0.09, third=0.0009, small_gain=1.0):
    (folder / "tone.txt").write_text(f"amplitude freq\n{amplitude} {freq}\n")
    rows = ["frequency v(lp) v(lp)"]
    for f in (0.99 * freq, freq, 1.01 * freq):
        rows.append(f"{f:.8e} {0.0:.8e} {-small_gain:.8e}")
    (folder / "range_ac.txt").write_text("\n".join(rows) + "\n")
    stop = range_table.SETTLE + range_table.PERIODS / freq
    time = np.linspace(0, stop, 20001)
    value = 0.6 + fundamental * np.sin(2 * np.pi * freq * time) + third * np.sin(6 * np.pi * freq * time)
    lines = ["time v(lp)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(time, value)]
    (folder / "range.txt").write_text("\n".join(lines) + "\n")
    return folder


# one run, known answers

def test_figures_known(tmp_path):
    found = range_table.figures(write_run(tmp_path))
    assert found["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert found["small_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["compression_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)


def test_expansion_reads_negative(tmp_path):
    found = range_table.figures(write_run(tmp_path, small_gain=0.5))
    assert found["compression_db"] == pytest.approx(20 * math.log10(0.5 / 0.9), abs=0.01)


def test_figures_at_200_hz(tmp_path):
    found = range_table.figures(write_run(tmp_path, amplitude=0.4, freq=200.0, fundamental=0.4, third=0.002))
    assert found["thd_pct"] == pytest.approx(0.5, rel=0.02)
    assert abs(found["compression_db"]) < 0.01


# sweep, both orders

@pytest.mark.parametrize("order", [0, 1])
def test_crossing_in_either_order(order):
    # THD = 100 a^2 % crosses 1 % at 0.1 V, exactly in log-log
    points = [(0.05, 0.25), (0.2, 4.0), (0.02, 0.04)]
    if order:
        points.reverse()
    assert range_table.crossing(points, 1.0) == pytest.approx(0.1, rel=1e-9)


def test_crossing_takes_the_first_rise():
    points = [(0.1, 0.5), (0.2, 2.0), (0.3, 0.8), (0.4, 3.0)]
    assert range_table.crossing(points, 1.0) == pytest.approx(0.1 * 2 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_between_in_either_order(order):
    points = [(0.1, 1.0), (1.0, 3.0)]
    if order:
        points.reverse()
    assert range_table.between(points, math.sqrt(0.1)) == pytest.approx(2.0)


def test_dynamic_range_known():
    assert range_table.dynamic_range_db(math.sqrt(2), 1e-3) == pytest.approx(60.0)


def test_where_of_a_point():
    assert range_table.parse_where("tt amplitude=0.35 freq=200") == ("tt", {"amplitude": 0.35, "freq": 200.0})


# inputs that must fail

def test_crossing_above_at_the_start_fails():
    with pytest.raises(range_table.TableError, match="already"):
        range_table.crossing([(0.01, 1.5), (0.02, 3.0)], 1.0)


def test_crossing_never_reached_fails():
    with pytest.raises(range_table.TableError, match="stays below"):
        range_table.crossing([(0.01, 0.1), (0.02, 0.3)], 1.0)


def test_crossing_with_zero_distortion_fails():
    with pytest.raises(range_table.TableError):
        range_table.crossing([(0.01, 0.0), (0.02, 3.0)], 1.0)


@pytest.mark.parametrize("text", ["amplitude freq\n0.1\n", "amplitude freq\nten 200\n", "freq amplitude\n200 0.1\n",
                                  "amplitude freq\n-0.1 200\n", ""])
def test_garbled_tone_fails(tmp_path, text):
    (tmp_path / "tone.txt").write_text(text)
    with pytest.raises(range_table.TableError):
        range_table.read_tone(tmp_path / "tone.txt")


def test_missing_transient_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "range.txt").unlink()
    assert range_table.main(["figures", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_transient_cut_short_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "range.txt").read_text().splitlines()
    (tmp_path / "range.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        range_table.figures(tmp_path)


def test_unparsed_point_fails():
    with pytest.raises(range_table.TableError):
        range_table.parse_where("tt amplitude=0.1V freq=200")


def test_sweep_with_a_missing_amplitude_fails():
    rows = {"range_thd_200hz": {"at": {"freq": 200, "amplitude": [0.1, 0.2]}}}
    values = {"range_thd_200hz": {"tt amplitude=0.1 freq=200": 0.5}}
    with pytest.raises(range_table.TableError, match="no figure at 0.2"):
        range_table.sweep(values, rows, "range_thd_200hz")
