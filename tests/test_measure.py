import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"


def response(name, output):
    table = measure.read_table(cases / name)
    return measure.column(table, "frequency"), measure.column(table, f"v({output})")


# analytic biquad

@pytest.mark.parametrize("name, f0, q", [("biquad_1k_q1.txt", 1000, 1.0), ("biquad_800_q2p5.txt", 800, 2.5)])
def test_f0_and_q_recovered(name, f0, q):
    found_f0, found_q = measure.f0_q(*response(name, "bp"))
    assert found_f0 == pytest.approx(f0, rel=0.005)
    assert found_q == pytest.approx(q, rel=0.01)


def test_gains_of_each_output():
    figures = measure.ac_figures(cases, "biquad_1k_q1.txt")
    assert figures["lp_gain_100hz_db"] == pytest.approx(20 * math.log10(1 / abs(1 - 0.01 + 0.1j)), abs=0.01)
    assert figures["lp_gain_1khz_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["bp_peak_over_q"] == pytest.approx(1.0, abs=0.01)
    assert figures["notch_null_db"] < -30
    assert abs(figures["notch_100hz_db"]) < 0.1
    assert abs(figures["hp_gain_10khz_db"]) < 0.1


@pytest.mark.parametrize("name, residue", [("notch_residue_bp.txt", 0.01), ("notch_residue_lp.txt", -0.02j)])
def test_notch_residue_between_sweep_points(name, residue):
    freq, notch = response(name, "notch")
    f0, _ = measure.f0_q(*response(name, "bp"))
    assert not np.any(np.isclose(freq, f0, rtol=1e-3))
    assert measure.value_at(freq, notch, f0) == pytest.approx(residue, abs=2e-4)
    figures = measure.ac_figures(cases, name)
    assert figures["notch_null_db"] == pytest.approx(20 * math.log10(abs(residue)), abs=0.2)
    # the gain in db, interpolated between the points, reads the null shallower
    assert measure.gain_db(freq, notch, f0) > figures["notch_null_db"] + 1


def test_value_at_a_sweep_point_is_that_point():
    freq, notch = response("notch_residue_bp.txt", "notch")
    assert measure.value_at(freq, notch, freq[150]) == pytest.approx(notch[150], abs=1e-12)


def test_notch_residue_needs_the_complex_response():
    freq, notch = response("notch_residue_bp.txt", "notch")
    with pytest.raises(measure.MeasureError):
        measure.value_at(freq, np.abs(notch), 1037)
    with pytest.raises(measure.MeasureError):
        measure.value_at(freq, notch, freq[-2] * 1.01)


def test_swapped_notch_sign_shows():
    freq, notch = response("biquad_1k_q1.txt", "notch")
    _, lp = response("biquad_1k_q1.txt", "lp")
    wrong = notch - 2 * lp
    assert measure.gain_db(freq, wrong, 1000) > 5


def test_factor_two_in_q_shows():
    _, q = measure.f0_q(*response("biquad_800_q2p5.txt", "bp"))
    assert not 1.2 < q < 1.3


def test_q_codes_ratio(tmp_path):
    for code, k in enumerate((21, 15, 10, 6)):
        shutil.copy(cases / ("biquad_1k_q1.txt" if k == 15 else "biquad_800_q2p5.txt"), tmp_path / f"ac_q{code}.txt")
    figures = measure.q_codes(tmp_path)
    assert figures["q_code1"] == pytest.approx(1.0, rel=0.01)
    assert figures["q_ratio_err_pct"] > 50


# picking a worst or a best, both orders

@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_by_magnitude(values):
    assert measure.worst(values) == -3.0


@pytest.mark.parametrize("pairs", [[(9, 1030.0), (10, 985.0)], [(10, 985.0), (9, 1030.0)]])
def test_closest_code(pairs):
    assert measure.closest(pairs, 1000) == (10, 985.0)


@pytest.mark.parametrize("values", [[0.9, 1.0, 1.1], [1.1, 1.0, 0.9]])
def test_spread(values):
    assert measure.spread_pct(values, 1.0) == pytest.approx(20.0)


@pytest.mark.parametrize("order", [0, 1])
def test_selectivity_takes_the_worse_output(order):
    outputs = [(1.0, 0.01), (1.0, 0.1)]
    if order:
        outputs.reverse()
    assert measure.selectivity_db(*outputs) == pytest.approx(20.0)


# trim search tables

@pytest.mark.parametrize("closer", [16, 17])
def test_trim_takes_the_closer_code(tmp_path, closer):
    for code in (16, 17):
        shutil.copy(cases / ("biquad_1k_q1.txt" if code == closer else "biquad_800_q2p5.txt"), tmp_path / f"code{code}.txt")
    code, f0 = measure.trim_code(tmp_path, 1000)
    assert code == closer
    assert f0 == pytest.approx(1000, rel=0.005)


def test_trim_without_tables_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no code table"):
        measure.trim_code(tmp_path, 1000)


def test_trim_with_garbled_table_fails(tmp_path, capsys):
    shutil.copy(cases / "biquad_1k_q1.txt", tmp_path / "code16.txt")
    shutil.copy(cases / "garbled_ac.txt", tmp_path / "code17.txt")
    assert measure.main(["trim", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


# transient

def test_tones_and_selectivity():
    table = measure.read_table(cases / "tones.txt")
    time = measure.column(table, "time")
    lp, hp = measure.column(table, "v(lp)"), measure.column(table, "v(hp)")
    assert measure.tone(time, lp, 200, 0, 0.02) == pytest.approx(0.05, rel=0.01)
    low = (measure.tone(time, lp, 200, 0, 0.02), measure.tone(time, lp, 5000, 0, 0.02))
    high = (measure.tone(time, hp, 5000, 0, 0.02), measure.tone(time, hp, 200, 0, 0.02))
    assert measure.selectivity_db(low, high) == pytest.approx(26.0, abs=0.3)


def test_thd_known():
    table = measure.read_table(cases / "distorted.txt")
    thd = measure.thd_pct(measure.column(table, "time"), measure.column(table, "v(lp)"), 200, 0.0, 4)
    assert thd == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.03)


def test_thd_of_clean_tone_is_small():
    time = np.linspace(0, 0.02, 4001)
    value = 0.6 + 0.05 * np.sin(2 * np.pi * 200 * time)
    assert measure.thd_pct(time, value, 200, 0.0, 4) < 0.01


def test_window_of_partial_periods_fails():
    table = measure.read_table(cases / "tones.txt")
    with pytest.raises(measure.MeasureError):
        measure.tone(measure.column(table, "time"), measure.column(table, "v(lp)"), 200, 0, 0.0123)


# inputs that must fail

@pytest.mark.parametrize("name", ["cut_ac.txt", "garbled_ac.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(cases / name)


def test_missing_vector_fails():
    table = measure.read_table(cases / "tones.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(bp)")


def test_peak_at_sweep_end_fails():
    freq, lp = response("biquad_1k_q1.txt", "lp")
    with pytest.raises(measure.MeasureError):
        measure.f0_q(freq, lp)


def test_command_fails_on_garbled_input(tmp_path, capsys):
    shutil.copy(cases / "garbled_ac.txt", tmp_path / "ac.txt")
    assert measure.main(["ac", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    shutil.copy(cases / "biquad_1k_q1.txt", tmp_path / "ac.txt")
    assert measure.main(["ac", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "f0_hz = " in out and "q = " in out


# settling

def settling_case(delay):
    time = np.linspace(0, 10e-3, 2001)
    value = 0.6 - 0.6 * np.exp(-np.maximum(time - delay, 0) / 0.5e-3) * (time >= 0)
    return time, value


def test_settle_time_known():
    time, value = settling_case(0.0)
    # 0.6 exp(-t / tau) = 30 mV at t = tau ln 20
    assert measure.settle_time(time, value, 0.030) == pytest.approx(0.5e-3 * math.log(20), rel=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_output_sets_settling(order):
    times = [measure.settle_time(*settling_case(delay), 0.030) for delay in (0.0, 2e-3)]
    if order:
        times.reverse()
    assert measure.worst(times) == pytest.approx(2e-3 + 0.5e-3 * math.log(20), rel=0.02)


def test_unsettled_run_fails():
    time = np.linspace(0, 10e-3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.6 + 0.1 * np.sin(2 * np.pi * 1000 * time), 0.030)


# noise shares

def test_noise_shares_by_block():
    shares = measure.noise_shares(cases / "noise_shares.txt")
    assert shares["ota2"] == pytest.approx(3e-6)
    assert shares["dda3"] == pytest.approx(4e-6)
    assert shares["ota1"] == pytest.approx(12e-6)
    assert shares["bench"] == 0


def test_noise_shares_must_add_up():
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_shares(cases / "noise_short.txt")


def test_noise_shares_garbled_or_missing():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.noise_shares(cases / "noise_garbled.txt")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.noise_shares(cases / "noise_missing.txt")


def test_extracted_core_devices_count_as_the_core():
    assert measure.block_of("n.xdut.xcore.xota2_pair_plus_p_3.nsg13_lv_nmos") == "ota2"
    assert measure.block_of("n.xdut.xcore.xdda3_tail_a_1.nsg13_hv_nmos") == "dda3"
    assert measure.block_of("n.xdut.xcore.x16.nsg13_lv_nmos") == "core"
    assert measure.block_of("n.xdut.xvddda4.xota.xpair_center_p.nsg13_lv_nmos") == "ota4"


def write_startup(folder, stop):
    time = np.linspace(0, stop, 2001)
    settled = 0.6 + 0.5 * np.exp(-time / 2e-4)
    idd = 2.2e-6 * (1 - np.exp(-time / 1e-4))
    rows = ["time v(lp) v(bp) v(hp) v(notch) idd"]
    rows += [" ".join(f"{value:.9e}" for value in (t, v, v, v, v, i)) for t, v, i in zip(time, settled, idd)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def test_startup_settles_where_the_band_is_reached(tmp_path, capsys):
    write_startup(tmp_path, 0.01)
    assert measure.main(["startup", str(tmp_path), "--stop", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 0.5 V decays into 30 mV after 2e-4 ln(0.5 / 0.03) = 0.563 ms
    assert float(printed["settle_ms"]) == pytest.approx(0.563, abs=0.01)


@pytest.mark.parametrize("stop", [None, "0.02"])
def test_startup_cut_short_or_without_end_fails(tmp_path, capsys, stop):
    write_startup(tmp_path, 0.01)
    arguments = ["startup", str(tmp_path)] + (["--stop", stop] if stop else [])
    assert measure.main(arguments) == 1
    assert "measure failed" in capsys.readouterr().out


# ripple rejection about agnd

def copy_ripple(folder):
    for name in ("reject_agnd.txt", "reject_vdd.txt"):
        shutil.copy(cases / name, folder / name)


def test_ripple_about_agnd(tmp_path):
    copy_ripple(tmp_path)
    figures = measure.reject_figures(tmp_path)
    assert figures["agnd_to_lp_1khz_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["agnd_to_bp_1khz_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["agnd_to_hp_100hz_db"] == pytest.approx(20 * math.log10(0.003), abs=0.01)
    assert figures["vdd_to_lp_1khz_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["vdd_to_notch_10khz_db"] == pytest.approx(-80.0, abs=0.01)


def test_worst_output_changes_with_frequency(tmp_path):
    copy_ripple(tmp_path)
    figures = measure.reject_figures(tmp_path)
    # lp leads at low frequency, hp (rising 20 dB a decade) at 10 kHz
    assert figures["agnd_to_worst_100hz_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["agnd_to_worst_10khz_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["vdd_to_worst_1khz_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["vdd_to_worst_10khz_db"] == pytest.approx(20 * math.log10(0.05), abs=0.01)


@pytest.mark.parametrize("name", ["reject_agnd.txt", "reject_vdd.txt"])
def test_ripple_table_missing_or_garbled_fails(tmp_path, capsys, name):
    copy_ripple(tmp_path)
    (tmp_path / name).unlink()
    assert measure.main(["reject", str(tmp_path)]) == 1
    shutil.copy(cases / "garbled_ac.txt", tmp_path / name)
    assert measure.main(["reject", str(tmp_path)]) == 1
    assert "measure failed" in capsys.readouterr().out


# all-pass output

def test_all_pass_of_analytic_biquad():
    freq, ap = response("biquad_800_q2p5.txt", "ap")
    gain_err, phase_err = measure.all_pass(freq, ap, 800)
    assert gain_err < 0.01
    assert phase_err < 0.5


def test_all_pass_formed_with_the_wrong_sign_or_gain_shows():
    freq, notch = response("biquad_1k_q1.txt", "notch")
    _, bp = response("biquad_1k_q1.txt", "bp")
    # notch + bp/q has its phase turned by 180 degrees at f0, notch - 2 bp/q has twice the gain there (6 dB)
    gain_err, phase_err = measure.all_pass(freq, notch + bp, 1000)
    assert phase_err > 170
    gain_err, _ = measure.all_pass(freq, notch - 2 * bp, 1000)
    assert gain_err > 5


def test_q_codes_give_all_pass_figures(tmp_path):
    for code, k in enumerate((21, 15, 10, 6)):
        shutil.copy(cases / ("biquad_1k_q1.txt" if k == 15 else "biquad_800_q2p5.txt"), tmp_path / f"ac_q{code}.txt")
    figures = measure.q_codes(tmp_path)
    assert figures["ap_gain_err_db"] < 0.01
    assert figures["ap_gain_q1_err_db"] < 0.01
    assert figures["ap_phase_err_deg"] < 0.5


def test_all_pass_band_outside_sweep_fails():
    freq, ap = response("biquad_1k_q1.txt", "ap")
    with pytest.raises(measure.MeasureError):
        measure.all_pass(freq[freq > 200], ap[freq > 200], 1000)


# power-down and wake-up

def write_wake(folder, wake_tau=2e-4, leak=5e-9, logic=3e-9, stop=11.5e-3, points=23001):
    time = np.linspace(0, stop, points)
    awake = time >= 1e-3
    decay = np.where(awake, np.exp(-(time - 1e-3) / wake_tau), 1.0)
    tones = np.where(time >= 4e-3, 1.0, 0.0)
    low = 0.6 + tones * (0.025 * np.sin(2 * np.pi * 200 * time) + 0.025 * 0.05 * np.sin(2 * np.pi * 5000 * time))
    high = 0.6 + tones * (0.025 * 0.05 * np.sin(2 * np.pi * 200 * time) + 0.025 * np.sin(2 * np.pi * 5000 * time))
    idd = np.where(awake, 2.7e-6 * (1 - decay), 0.0) + leak + logic + 50e-9
    columns = {"v(lp)": low - 0.3 * decay * awake, "v(bp)": np.full_like(time, 0.6), "v(hp)": high,
               "v(notch)": np.full_like(time, 0.6), "v(ap)": np.full_like(time, 0.6),
               "idd": idd, "logic": np.full_like(time, logic), "reference": np.full_like(time, 50e-9)}
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.9e}" for value in (t, *(column[index] for column in columns.values())))
             for index, t in enumerate(time)]
    (folder / "wake.txt").write_text("\n".join(rows) + "\n")


def test_wake_figures_known(tmp_path, capsys):
    write_wake(tmp_path)
    assert measure.main(["wake", str(tmp_path)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["pd_na"] == pytest.approx(5.0, rel=1e-3)
    assert printed["logic_pd_na"] == pytest.approx(3.0, rel=1e-3)
    # the supply reaches 5% after tau ln 20 = 0.599 ms, lp its 30 mV after tau ln 10 = 0.461 ms
    assert printed["wake_ms"] == pytest.approx(0.599, abs=0.005)
    assert printed["idd_ap_ua"] == pytest.approx(2.758, rel=1e-3)
    assert printed["sel_db"] == pytest.approx(26.0, abs=0.1)


@pytest.mark.parametrize("order", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_wake_takes_the_slower_of_output_and_supply(tmp_path, capsys, order):
    output_tau, supply_tau = order
    write_wake(tmp_path, wake_tau=output_tau)
    table = measure.read_table(tmp_path / "wake.txt")
    time = measure.column(table, "time")
    awake = time >= 1e-3
    table["idd"] = np.where(awake, 2.7e-6 * (1 - np.exp(-(time - 1e-3) / supply_tau)), 0.0) + 58e-9
    figures = measure.wake_figures(table, (0.8e-3, 0.95e-3), 1.0e-3, 4.0e-3, 6.5e-3, 11.5e-3)
    slower = max(output_tau * math.log(0.3 / 0.03), supply_tau * math.log(20))
    assert figures["wake_ms"] == pytest.approx(1e3 * slower, rel=0.02)


def test_wake_cut_short_or_garbled_fails(tmp_path, capsys):
    write_wake(tmp_path, stop=9e-3, points=18001)
    assert measure.main(["wake", str(tmp_path)]) == 1
    write_wake(tmp_path)
    text = (tmp_path / "wake.txt").read_text().splitlines()
    (tmp_path / "wake.txt").write_text("\n".join(text[:500] + [text[500].replace("e", "x", 2)] + text[501:]) + "\n")
    assert measure.main(["wake", str(tmp_path)]) == 1
    (tmp_path / "wake.txt").unlink()
    assert measure.main(["wake", str(tmp_path)]) == 1


@pytest.mark.parametrize("scale, fails", [("time", False), ("frequency", True)])
def test_repeated_breakpoint_time_is_dropped_but_no_other_repeat(tmp_path, scale, fails):
    rows = [f"{scale} v(lp)", "0 0.1", "1e-3 0.2", "1e-3 0.3", "2e-3 0.4"]
    (tmp_path / "table.txt").write_text("\n".join(rows) + "\n")
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.read_table(tmp_path / "table.txt")
    else:
        table = measure.read_table(tmp_path / "table.txt")
        assert list(table["v(lp)"]) == [0.1, 0.3, 0.4]


def test_time_that_falls_back_fails(tmp_path):
    (tmp_path / "table.txt").write_text("time v(lp)\n0 0.1\n2e-3 0.2\n1e-3 0.3\n3e-3 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "table.txt")
