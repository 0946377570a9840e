"""Filter measurements from ngspice wrdata tables: f0, Q, gain, THD and selectivity."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A name given twice in a row is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    scale = columns[header[0]]
    step = np.diff(scale)
    if header[0].lower() == "time" and np.any(step == 0):
        # ngspice writes a breakpoint's time twice; the later row stands
        keep = np.append(step != 0, True)
        columns = {name: values[keep] for name, values in columns.items()}
        scale, step = columns[header[0]], np.diff(columns[header[0]])
    if np.any(step <= 0):
        raise MeasureError(f"{path}: {header[0]} does not rise")
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name}")


# frequency response

def _db(response):
    # an exact null reads as -300 dB
    return 20 * np.log10(np.maximum(np.abs(response), 1e-15))


def gain_db(freq, response, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), _db(response)))


def value_at(freq, response, at):
    """Complex response at one frequency, a cubic in log frequency through the two points either side.

    A null that falls between points of the sweep is found this way, where the gain in dB, interpolated,
    reads it shallower the coarser the sweep.
    """
    if not np.iscomplexobj(response):
        raise MeasureError("the response is not complex")
    index = int(np.searchsorted(freq, at))
    if index < 2 or index > len(freq) - 2:
        raise MeasureError(f"{at} Hz has fewer than two points of the sweep on a side")
    near = slice(index - 2, index + 2)
    logf = np.log10(freq[near]) - math.log10(at)
    weights = [np.prod([-logf[k] / (logf[j] - logf[k]) for k in range(4) if k != j]) for j in range(4)]
    return complex(np.dot(weights, response[near]))


def _crossing(logf, level, start, step):
    """Log frequency where level first crosses zero walking from start by step."""
    index = start
    while 0 <= index + step < len(level):
        if level[index] >= 0 > level[index + step]:
            a, b = level[index], level[index + step]
            return logf[index] + (logf[index + step] - logf[index]) * a / (a - b)
        index += step
    return None


def peak(freq, response):
    """Peak frequency and peak gain (linear) of a band-pass response."""
    logf, level = np.log10(freq), _db(response)
    top = int(np.argmax(level))
    if top == 0 or top == len(freq) - 1:
        raise MeasureError("the peak lies at an end of the sweep")
    # parabola through the three points around the maximum
    y0, y1, y2 = level[top - 1 : top + 2]
    x0, x1, x2 = logf[top - 1 : top + 2]
    denominator = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / denominator if denominator != 0 else 0.0
    step = (x2 - x0) / 2
    peak_db = y1 - 0.25 * (y0 - y2) * shift
    return 10 ** (x1 + shift * step), 10 ** (peak_db / 20)


def f0_q(freq, response):
    """f0 and Q of a band-pass response: the peak and the -3 dB bandwidth."""
    f0, top = peak(freq, response)
    logf = np.log10(freq)
    level = _db(response) - 20 * math.log10(top) + 10 * math.log10(2)
    centre = int(np.argmax(level))
    low = _crossing(logf, level, centre, -1)
    high = _crossing(logf, level, centre, 1)
    if low is None or high is None:
        raise MeasureError("a -3 dB point lies outside the sweep")
    return f0, f0 / (10**high - 10**low)


def spread_pct(values, reference):
    """(max - min) / reference in percent."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)) or reference == 0:
        raise MeasureError("no values to spread")
    return 100 * (max(values) - min(values)) / abs(reference)


def closest(candidates, target):
    """The (key, value) pair whose value lies closest to target."""
    candidates = list(candidates)
    if not candidates:
        raise MeasureError("no candidates")
    return min(candidates, key=lambda pair: (abs(pair[1] - target), pair[0]))


def worst(values, key=abs):
    """The value with the largest key."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("no values")
    return max(values, key=key)


# transient

def resample(time, value, start, stop, points):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("the window lies outside the run")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def tone(time, value, freq, start, stop, points=4096):
    """Amplitude of one tone over a window that holds whole periods of it."""
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window is not a whole number of {freq} Hz periods")
    grid, samples = resample(time, value, start, stop, points)
    phase = 2j * math.pi * freq * grid
    return float(2 * abs(np.mean((samples - samples.mean()) * np.exp(-phase))))


def thd_pct(time, value, freq, start, periods, harmonics=9, per_period=256):
    """Total harmonic distortion over whole periods, harmonics 2 to harmonics + 1."""
    stop = start + periods / freq
    _, samples = resample(time, value, start, stop, periods * per_period)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / len(samples)
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = [spectrum[periods * n] for n in range(2, harmonics + 2) if periods * n < len(spectrum)]
    return 100 * math.sqrt(sum(h * h for h in rest)) / fundamental


def selectivity_db(low_pass, high_pass):
    """Worst of the two outputs' pass-over-stop ratios, each given as (pass, stop) amplitudes."""
    ratios = []
    for passed, stopped in (low_pass, high_pass):
        if passed <= 0 or stopped <= 0:
            raise MeasureError("a tone amplitude is not positive")
        ratios.append(20 * math.log10(passed / stopped))
    return min(ratios)


def window(time, start, stop):
    """Mask of the samples from start to stop; a window that the run does not cover fails."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    return (time >= start) & (time <= stop)


def wake_figures(table, asleep, woken, quiet, tones, tone_stop):
    """Power-down current beyond the logic and the reference over asleep (start, stop), the time from
    the wake-up write woken until every output is within 30 mV and the supply within 5% of its value
    at the end of the quiet window, the supply there, and the selectivity over tones to tone_stop."""
    time = column(table, "time")
    idd, logic, reference = column(table, "idd"), column(table, "logic"), column(table, "reference")
    sleep = window(time, *asleep)
    awake = window(time, woken, quiet)
    times = [settle_time(time[awake], column(table, f"v({out})")[awake], 0.030) for out in OUTPUTS + ("ap",)]
    times.append(settle_time(time[awake], idd[awake], 0.05, relative=True))
    final = window(time, quiet - 0.05 * (quiet - woken), quiet)
    amplitude = {(out, f): tone(time, column(table, f"v({out})"), f, tones, tone_stop)
                 for out in ("lp", "hp") for f in (200.0, 5000.0)}
    return {"pd_na": 1e9 * float(np.mean((idd - logic - reference)[sleep])),
            "logic_pd_na": 1e9 * float(np.mean(logic[sleep])),
            "wake_ms": 1e3 * (max(times) - woken),
            "idd_ap_ua": 1e6 * float(np.mean(idd[final])),
            "sel_db": selectivity_db((amplitude["lp", 200.0], amplitude["lp", 5000.0]),
                                     (amplitude["hp", 5000.0], amplitude["hp", 200.0]))}


def settle_time(time, signal, tolerance, relative=False, tail=0.05):
    """Last time the signal lies outside tolerance of its final value (mean of the last tail of the run)."""
    final_window = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(signal[final_window]))
    band = tolerance * abs(final) if relative else tolerance
    if band <= 0:
        raise MeasureError("no settling band")
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("still outside the band at the end of the run")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


# bench post scripts

def _figures(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def ac_figures(folder, table="ac.txt"):
    data = read_table(Path(folder) / table)
    freq = column(data, "frequency")
    f0, q = f0_q(freq, column(data, "v(bp)"))
    _, bp_peak = peak(freq, column(data, "v(bp)"))
    notch = column(data, "v(notch)")
    return {
        "f0_hz": f0,
        "q": q,
        "lp_gain_100hz_db": gain_db(freq, column(data, "v(lp)"), 100),
        "lp_gain_1khz_db": gain_db(freq, column(data, "v(lp)"), 1000),
        "bp_peak_over_q": bp_peak / q,
        "hp_gain_10khz_db": gain_db(freq, column(data, "v(hp)"), 10e3),
        "notch_null_db": float(_db(value_at(freq, notch, f0))),
        "notch_100hz_db": gain_db(freq, notch, 100),
        "notch_10khz_db": gain_db(freq, notch, 10e3),
    }


def all_pass(freq, response, f0, low=100.0, high=10e3):
    """Largest gain distance from 0 dB over low to high, and the phase distance from -180 degrees at f0."""
    band = (freq >= low) & (freq <= high)
    if not np.any(band) or freq[0] > low or freq[-1] < high:
        raise MeasureError("the sweep does not cover the all-pass band")
    gain_err = float(np.max(np.abs(_db(response[band]))))
    logf = np.log10(freq)
    at = complex(np.interp(math.log10(f0), logf, response.real), np.interp(math.log10(f0), logf, response.imag))
    phase = math.degrees(math.atan2(at.imag, at.real))
    return gain_err, abs((phase + 360) % 360 - 180)


def q_codes(folder, ratios=(21, 15, 10, 6)):
    """Q at every Q code, and the worst error of Q / Q(q = 1) against 15 / k; the all-pass output's
    gain and phase error at every Q code, and its gain error at q = 1."""
    values, settings, gain_errors, phase_errors = {}, [], [], []
    for code, k in enumerate(ratios):
        data = read_table(Path(folder) / f"ac_q{code}.txt")
        freq = column(data, "frequency")
        f0, q = f0_q(freq, column(data, "v(bp)"))
        settings.append((k, q))
        values[f"q_code{code}"] = q
        gain_err, phase_err = all_pass(freq, column(data, "v(ap)"), f0)
        gain_errors.append(gain_err)
        phase_errors.append(phase_err)
        if k == 15:
            values["ap_gain_q1_err_db"] = gain_err
    reference = dict(settings)[15]
    errors = [100 * ((q / reference) / (15 / k) - 1) for k, q in settings]
    values["q_ratio_err_pct"] = abs(worst(errors))
    values["ap_gain_err_db"] = max(gain_errors)
    values["ap_phase_err_deg"] = max(phase_errors)
    return values


OUTPUTS = ("lp", "bp", "hp", "notch")


def rejection(folder, table, source, name, freqs):
    """Gain from a ripple source to each output taken about agnd, in dB, and the worst output at each frequency."""
    data = read_table(Path(folder) / table)
    freq, agnd, ripple = column(data, "frequency"), column(data, "v(agnd)"), column(data, source)
    if np.any(np.abs(ripple) == 0):
        raise MeasureError(f"{table}: no ripple at {source}")
    values = {}
    for at, label in freqs:
        gains = []
        for output in OUTPUTS:
            gain = gain_db(freq, (column(data, f"v({output})") - agnd) / ripple, at)
            values[f"{name}_to_{output}_{label}_db"] = gain
            gains.append(gain)
        values[f"{name}_to_worst_{label}_db"] = worst(gains, key=lambda value: value)
    return values


def reject_figures(folder):
    bands = [(100, "100hz"), (1000, "1khz"), (10e3, "10khz")]
    figures = rejection(folder, "reject_agnd.txt", "v(agnds)", "agnd", bands)
    figures.update(rejection(folder, "reject_vdd.txt", "v(vdd)", "vdd", bands))
    return figures


def trim_code(folder, target):
    """The code whose f0 lies closest to target, among the codeN.txt tables that a search wrote."""
    found = []
    for path in sorted(Path(folder).glob("code*.txt")):
        match = re.fullmatch(r"code(\d+)\.txt", path.name)
        if not match or int(match[1]) > 31:
            raise MeasureError(f"{path}: not a code table")
        data = read_table(path)
        f0, _ = peak(column(data, "frequency"), column(data, "v(bp)"))
        found.append((int(match[1]), f0))
    if not found:
        raise MeasureError(f"{folder}: no code table")
    return closest(found, target)


# noise shares

def read_scalars(path):
    """name = value lines, as ngspice's 'print all' writes them for an integrated noise plot.

    A name can stand twice (ngspice lists some noise sources once empty); its values are kept in order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals or not name.strip():
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed value in {line!r}") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"{path}: bad noise value in {line!r}")
        values.setdefault(name.strip(), []).append(number)
    if not values:
        raise MeasureError(f"{path}: empty")
    return values


CORE_PARTS = ("ota2", "ota3", "dda2", "dda3")


def block_of(path):
    """The block of the biquad (bias, ota2, dda4, ...) that an instance path lies in; bench outside it."""
    parts = path.split(".")
    if "xdut" not in parts[:-1]:
        return "bench"
    below = parts[parts.index("xdut") + 1:]
    if len(below) < 2:
        return "top"
    block = below[0]
    if block == "xcore":
        # the extracted core numbers its devices (x16), so its parts can't be told apart
        part = below[1].split("_")[0][1:]
        return part if part in CORE_PARTS else "core"
    if block in ("xvddda1", "xvddda4") and len(below) > 2:
        return below[1][1:] + block[-1]
    return block[1:]


def noise_shares(path, tolerance=0.01):
    """Each block's integrated output noise, the rss of its own noise sources.

    Only the single sources are summed (a device's own total, as ngspice prints it for OSDI devices,
    does not agree with its sources). Their rss must give onoise_total.
    """
    values = read_scalars(path)
    prefix = "onoise_total_"
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    if not names:
        raise MeasureError(f"{path}: no noise source is itemised")
    leaves = [name for name in names if not any(other != name and other.startswith(name + "_") for other in names)]
    power = {}
    for leaf in leaves:
        block = block_of(leaf)
        power[block] = power.get(block, 0.0) + sum(value ** 2 for value in values[prefix + leaf])
    total = values["onoise_total"][-1]
    found = math.sqrt(sum(power.values()))
    if abs(found - total) > tolerance * total:
        raise MeasureError(f"{path}: the sources add up to {found:.4g}, not to onoise_total {total:.4g}")
    return {block: math.sqrt(value) for block, value in sorted(power.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ac", "qcodes", "trim", "qsweep", "thd", "func", "startup", "lp1k", "noise", "reject", "wake"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--freq", type=float, default=200.0)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--amplitude", type=float, default=0.05)
    parser.add_argument("--stop", type=float, help="end time that a transient must reach (startup)")
    parser.add_argument("--codes", type=int, default=32)
    parser.add_argument("--target", type=float, default=1000.0)
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    try:
        if arguments.kind == "ac":
            _figures(ac_figures(folder))
        elif arguments.kind == "reject":
            _figures(reject_figures(folder))
        elif arguments.kind == "qcodes":
            _figures(q_codes(folder))
        elif arguments.kind == "trim":
            code, f0 = trim_code(folder, arguments.target)
            _figures({"f0_hz": f0, "code": code})
        elif arguments.kind == "qsweep":
            found = []
            for code in range(arguments.codes):
                data = read_table(folder / f"code{code}.txt")
                found.append((code, *f0_q(column(data, "frequency"), column(data, "v(bp)"))))
            reference = dict((code, q) for code, _, q in found)[16]
            _figures({"q_change_pct": spread_pct([q for _, _, q in found], reference),
                      "q_min": min(q for _, _, q in found), "q_max": max(q for _, _, q in found)})
        elif arguments.kind == "thd":
            data = read_table(folder / "thd.txt")
            time = column(data, "time")
            _figures({"thd_pct": thd_pct(time, column(data, "v(lp)"), arguments.freq, arguments.start, arguments.periods)})
        elif arguments.kind == "func":
            data = read_table(folder / "func.txt")
            time = column(data, "time")
            start, stop = arguments.start, arguments.start + arguments.periods / arguments.freq
            amplitude = {(out, f): tone(time, column(data, f"v({out})"), f, start, stop)
                         for out in ("lp", "hp") for f in (200.0, 5000.0)}
            low_pass = (amplitude["lp", 200.0], amplitude["lp", 5000.0])
            high_pass = (amplitude["hp", 5000.0], amplitude["hp", 200.0])
            _figures({"sel_db": selectivity_db(low_pass, high_pass),
                      "lp_sel_db": 20 * math.log10(low_pass[0] / low_pass[1]),
                      "hp_sel_db": 20 * math.log10(high_pass[0] / high_pass[1])})
        elif arguments.kind == "lp1k":
            small = read_table(folder / "ac1k.txt")
            small_db = gain_db(column(small, "frequency"), column(small, "v(lp)"), arguments.freq)
            data = read_table(folder / "lp1k.txt")
            time, lp = column(data, "time"), column(data, "v(lp)")
            stop = arguments.start + arguments.periods / arguments.freq
            large_db = 20 * math.log10(tone(time, lp, arguments.freq, arguments.start, stop) / arguments.amplitude)
            _figures({"compression_db": small_db - large_db,
                      "thd_pct": thd_pct(time, lp, arguments.freq, arguments.start, arguments.periods)})
        elif arguments.kind == "noise":
            figures = {}
            for output in ("lp", "hp"):
                shares = noise_shares(folder / f"noise_{output}.txt")
                figures.update({f"{output}_share_{block}_uvrms": 1e6 * value for block, value in shares.items()})
            _figures(figures)
        elif arguments.kind == "wake":
            # the bench's timeline: power-down from 40 us, the wake-up write at 1 ms (its data 1 us ahead), quiet
            # to 4 ms, tones from 4 ms read over one 200 Hz period from 6.5 ms
            _figures(wake_figures(read_table(folder / "wake.txt"), (0.8e-3, 0.95e-3), 1.0e-3, 4.0e-3, 6.5e-3, 11.5e-3))
        elif arguments.kind == "startup":
            data = read_table(folder / "startup.txt")
            time = column(data, "time")
            # a transient that stopped early still leaves a table
            if arguments.stop is None or time[-1] < arguments.stop * (1 - 1e-9):
                raise MeasureError(f"the run ends at {time[-1]:.4g} s, short of --stop")
            times = [settle_time(time, column(data, f"v({out})"), 0.030) for out in ("lp", "bp", "hp", "notch")]
            times.append(settle_time(time, column(data, "idd"), 0.05, relative=True))
            _figures({"settle_ms": 1e3 * worst(times), "idd_final_ua": 1e6 * float(column(data, "idd")[-1])})
    except MeasureError as error:
        print(f"Error: measure failed: {error}", file=sys.stdout)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
