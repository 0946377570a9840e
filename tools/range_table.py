"""Low-pass distortion and compression against input amplitude, and the dynamic range.

    python3 tools/range_table.py figures RUN_FOLDER     post script of the range bench
    python3 tools/range_table.py table build/range doc/range.rst doc/extracted/thd_vs_amplitude.png
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from mismatch_table import (TableError, circuit_words, commit_words, fingerprint, paragraph,  # noqa: E402
                            read_values, rows_of, run_date)

root = Path(__file__).resolve().parents[1]
config = root / "tools" / "records.toml"

SETTLE = 0.01
PERIODS = 4
LEVEL_PCT = 1.0
FREQUENCIES = {200.0: ("range_thd_200hz", "range_gain_200hz", "range_compression_200hz"),
               1000.0: ("range_thd_1khz", "range_gain_1khz", "range_compression_1khz")}
NOISE_ROW = "noise_tt"


# one run of the bench

def read_tone(path):
    """Amplitude (V peak) and frequency (Hz) that the deck wrote beside its tables."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    words = [line.split() for line in lines if line.strip()]
    if len(words) != 2 or words[0] != ["amplitude", "freq"] or len(words[1]) != 2:
        raise TableError(f"{path}: not a tone file")
    try:
        amplitude, freq = map(float, words[1])
    except ValueError:
        raise TableError(f"{path}: unparsed tone {' '.join(words[1])!r}") from None
    if not (amplitude > 0 and freq > 0 and math.isfinite(amplitude) and math.isfinite(freq)):
        raise TableError(f"{path}: tone {amplitude} V at {freq} Hz")
    return amplitude, freq


def figures(folder):
    amplitude, freq = read_tone(folder / "tone.txt")
    small = measure.read_table(folder / "range_ac.txt")
    small_db = measure.gain_db(measure.column(small, "frequency"), measure.column(small, "v(lp)"), freq)

    data = measure.read_table(folder / "range.txt")
    time, lp = measure.column(data, "time"), measure.column(data, "v(lp)")
    output = measure.tone(time, lp, freq, SETTLE, SETTLE + PERIODS / freq)
    if output <= 0:
        raise measure.MeasureError("no tone at the output")
    large_db = 20 * math.log10(output / amplitude)
    return {"thd_pct": measure.thd_pct(time, lp, freq, SETTLE, PERIODS), "gain_db": large_db,
            "small_gain_db": small_db, "compression_db": small_db - large_db}


# sweep

def crossing(points, level):
    """Amplitude where the distortion first rises through level, log-log between the two points around it.

    points are (amplitude, THD) pairs in any order.
    """
    points = sorted(points)
    if len(points) < 2 or len({amplitude for amplitude, _ in points}) != len(points):
        raise TableError("a crossing needs two or more distinct amplitudes")
    if not all(amplitude > 0 and distortion > 0 and math.isfinite(distortion) for amplitude, distortion in points):
        raise TableError("an amplitude or a distortion that is not positive")
    if points[0][1] >= level:
        raise TableError(f"the distortion is {points[0][1]:.3g} % already at {points[0][0]:.3g} V")
    for (low, low_thd), (high, high_thd) in zip(points, points[1:]):
        if low_thd < level <= high_thd:
            share = math.log(level / low_thd) / math.log(high_thd / low_thd)
            return low * (high / low) ** share
    raise TableError(f"the distortion stays below {level:g} % up to {points[-1][0]:.3g} V")


def between(points, amplitude):
    """The value at amplitude, linear in log amplitude between the two points around it."""
    points = sorted(points)
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if low <= amplitude <= high:
            return low_value + (high_value - low_value) * math.log(amplitude / low) / math.log(high / low)
    raise TableError(f"{amplitude:.3g} V lies outside the sweep")


def dynamic_range_db(peak, noise_rms):
    if peak <= 0 or noise_rms <= 0:
        raise TableError("dynamic range of a level that is not positive")
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


def parse_where(where):
    """'tt amplitude=0.1 freq=200' as ('tt', {'amplitude': 0.1, 'freq': 200.0})."""
    corner, *changes = where.split()
    found = {}
    for change in changes:
        match = re.fullmatch(r"(\w+)=(\S+)", change)
        if not match:
            raise TableError(f"unparsed point {where!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise TableError(f"unparsed point {where!r}") from None
    return corner, found


def sweep(values, rows, name):
    """{amplitude: figure} of one row at tt, checked against the amplitudes that the row asks for."""
    row = rows[name]
    asked = row["at"]["amplitude"]
    found = {}
    for where, value in values.get(name, {}).items():
        corner, point = parse_where(where)
        if corner != "tt" or set(point) != {"amplitude", "freq"} or point["freq"] != row["at"]["freq"]:
            raise TableError(f"{name}: unexpected point {where!r}")
        found[point["amplitude"]] = value
    missing = [amplitude for amplitude in asked if amplitude not in found]
    if missing:
        raise TableError(f"{name}: no figure at {', '.join(f'{amplitude:g}' for amplitude in missing)} V")
    return dict(sorted(found.items()))


# record

def hertz(freq):
    return f"{freq / 1e3:g} kHz" if freq >= 1e3 else f"{freq:g} Hz"


def decibels(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def plot(curves, crossings, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    for freq, distortion in curves.items():
        line, = axes.loglog([1e3 * amplitude for amplitude in distortion], list(distortion.values()), marker="o",
                            markersize=3, label=hertz(freq))
        axes.plot([1e3 * crossings[freq]], [LEVEL_PCT], marker="x", markersize=7, color=line.get_color())
    axes.axhline(LEVEL_PCT, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input amplitude (mV peak)")
    axes.set_ylabel("LP THD (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def document(folder, picture):
    rows = rows_of(config)
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    noise = values.get(NOISE_ROW, {}).get("tt")
    if noise is None:
        raise TableError(f"{spec / 'values.csv'}: no {NOISE_ROW} at tt")

    text = [f".. Generated by tools/range_table.py from the run of make range in {folder}; do not edit.", "",
            "Large-signal range", "==================", ""]
    text.append(paragraph(
        "The low-pass output is driven by one tone through the input resistor, with the whole filter at code 16 "
        "and Q = 1 and every output loaded by its sampler. At 200 Hz the tone lies in the pass band, and at 1 kHz "
        "it lies close to f0, where the input OTA sees about 1.41 times the input. THD is taken from harmonics 2 "
        f"to 10 over four periods after {1e3 * SETTLE:g} ms of settling. The LP gain is that of the tone in the "
        "transient, and the compression is its drop below the small-signal gain from .ac at the same frequency. "
        "The amplitude at 1 % THD is interpolated in log THD against log amplitude between the two points around "
        "it."))
    text += ["", paragraph(f"The run of {run_date(spec / 'values.csv')} UTC used the circuit of {commit_words()}, "
                           f"with {circuit_words(folder)} (netlist fingerprint {fingerprint(spec)}), at tt. It is "
                           "made by"), "", "::", "",
             f"    signoff sim tools/records.toml range noise --corner tt -j 3 --out {folder}", ""]

    curves, summary = {}, []
    for freq, names in FREQUENCIES.items():
        distortion, gain, compression = (sweep(values, rows, name) for name in names)
        if not set(distortion) == set(gain) == set(compression):
            raise TableError(f"{', '.join(names)} differ in their amplitudes")
        curves[freq] = distortion
        peak = crossing(distortion.items(), LEVEL_PCT)
        output = peak * 10 ** (between(gain.items(), peak) / 20)
        summary.append((freq, peak, output, between(compression.items(), peak), dynamic_range_db(output, noise * 1e-6)))

        title = f"LP at {hertz(freq)}"
        text += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Input (mV peak)", "     - THD (%)", "     - LP gain (dB)", "     - Compression (dB)"]
        for amplitude, value in distortion.items():
            text += [f"   * - {1e3 * amplitude:g}", f"     - {value:.3g}", f"     - {decibels(gain[amplitude])}",
                     f"     - {decibels(compression[amplitude])}"]
        text.append("")

    text += ["Dynamic range", "-------------", ""]
    text.append(paragraph(
        f"The LP output noise from 100 Hz to 10 kHz by .noise is {noise:.1f} uVrms in the same run (noise bench). "
        "The dynamic range is the rms LP output at 1 % THD over that noise. The output at 1 % THD is the input "
        "there times the LP gain, both interpolated between the two points around it."))
    text += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Tone", "     - Input at 1 % THD (mV peak)",
             "     - Compression there (dB)", "     - LP output there (mVrms)", "     - Dynamic range (dB)"]
    for freq, peak, output, squeeze, dynamic in summary:
        text += [f"   * - {hertz(freq)}", f"     - {1e3 * peak:.0f}", f"     - {decibels(squeeze)}",
                 f"     - {1e3 * output / math.sqrt(2):.0f}", f"     - {dynamic:.1f}"]
    text += ["", f".. image:: {picture.parent.name}/{picture.name}", "   :alt: LP THD against input amplitude at tt", ""]
    return "\n".join(text), curves, {freq: peak for freq, peak, *_ in summary}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figures")
    one.add_argument("folder", type=Path)
    record = commands.add_parser("table")
    record.add_argument("folder", type=Path)
    record.add_argument("document", type=Path)
    record.add_argument("picture", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "figures":
        try:
            found = figures(arguments.folder)
        except (TableError, measure.MeasureError) as error:
            print(f"Error: measure failed: {error}")
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        text, curves, crossings = document(arguments.folder, arguments.picture)
        plot(curves, crossings, arguments.picture)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"Error: range table: {error}")
    arguments.document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
