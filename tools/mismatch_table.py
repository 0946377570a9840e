"""Writes doc/mismatch.rst from the mismatch runs that `make mismatch` leaves in build/mismatch/CORNER.

    python3 tools/mismatch_table.py build/mismatch doc/mismatch.rst --samples 200 tt [slow fast]
"""

import argparse
import csv
import datetime
import hashlib
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings_table import rows_of  # noqa: E402

root = Path(__file__).resolve().parents[1]
config = root / "signoff" / "biquad.toml"

# the row that gives the limit, label, format; the samples come from every row of the same figure
FIGURES = [
    ("f0_trimmed_mismatch", "f0 at the best code", "{:.1f}"),
    ("q_nominal_mismatch", "Q at the Q = 1 setting, code 16", "{:.3f}"),
    ("notch_null_mismatch", "notch depth at f0", "{:.2f}"),
    ("notch_pass_low_mismatch", "notch gain at 100 Hz", "{:.2f}"),
    ("notch_pass_high_mismatch", "notch gain at 10 kHz", "{:.2f}"),
]
SPECIFICATION = ("f0_trimmed_mismatch", "q_nominal_mismatch")
BENCHES = ("ac", "trim")
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


# configuration

def corners_of(path):
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    names = []
    for name in [included] if isinstance(included, str) else included:
        names += corners_of(root / name)
    return names + [corner["name"] for corner in data.get("corner", [])]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def within(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# run folders

def read_values(path):
    """signoff's values.csv as {row: {where: value}}."""
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: not a signoff values table")
    values = {}
    for line in lines[1:]:
        if len(line) != len(HEADER):
            raise TableError(f"{path}: unparsed line {','.join(line)!r}")
        name, where, text = line[:3]
        try:
            number = float(text)
        except ValueError:
            raise TableError(f"{path}: unparsed value in {','.join(line)!r}") from None
        if not math.isfinite(number):
            raise TableError(f"{path}: value that is not finite in {','.join(line)!r}")
        if where in values.setdefault(name, {}):
            raise TableError(f"{path}: {name} at {where} twice")
        values[name][where] = number
    return values


def samples(values, rows, figure, corner):
    """{seed: value} of one figure's mismatch samples at one corner, from every row that holds it."""
    found = {}
    for name in [name for name, row in rows.items() if row.get("figure") == figure and row.get("samples")]:
        for where, value in values.get(name, {}).items():
            match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
            if not match:
                continue
            seed = int(match[1])
            if found.setdefault(seed, value) != value:
                raise TableError(f"{figure} of sample {seed} at {corner} differs between rows")
    return found


def logged(spec, figure, corner, count):
    """{seed: value} of one figure as the post scripts of the sample runs printed it.

    A run whose post script reported an error gives no figure, as it gives none to signoff.
    """
    bench, name = figure.split(".", 1)
    found = {}
    for seed in range(1, count + 1):
        post = spec / bench / f"{corner}_sample_{seed}" / "post.log"
        if not post.is_file():
            continue
        lines = [line.strip() for line in post.read_text().splitlines() if line.strip()]
        if any(line.startswith("Error") for line in lines):
            continue
        for line in lines:
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            if not match:
                raise TableError(f"{post}: unparsed line {line!r}")
            if match[1] == name:
                try:
                    found[seed] = float(match[2])
                except ValueError:
                    raise TableError(f"{post}: unparsed value in {line!r}") from None
                if not math.isfinite(found[seed]):
                    raise TableError(f"{post}: value that is not finite in {line!r}")
    return found


def nominal(values, rows, figure, corner):
    """The figure at the corner without mismatch, from any row that holds it."""
    found = {values[name][corner] for name, row in rows.items()
             if row.get("figure") == figure and not row.get("samples") and corner in values.get(name, {})}
    if len(found) != 1:
        raise TableError(f"no single figure {figure} at {corner} without mismatch")
    return found.pop()


def seeds_of_runs(spec, bench, corner):
    """{sample: seed} read from the decks that one bench ran at one corner."""
    found = {}
    for deck in spec.glob(f"{bench}/{corner}_sample_*/run.sp"):
        sample = int(re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", deck.parent.name)[1])
        seeds = re.findall(r"(?im)^\.options?\b.*\bseed=(\d+)", deck.read_text())
        if len(seeds) != 1:
            raise TableError(f"{deck}: no single seed option")
        found[sample] = int(seeds[0])
    return found


def check_seeds(spec, corner, count):
    for bench in BENCHES:
        found = seeds_of_runs(spec, bench, corner)
        if sorted(found) != list(range(1, count + 1)):
            raise TableError(f"{spec / bench}: {len(found)} samples at {corner}, not samples 1 to {count}")
        moved = [sample for sample, seed in found.items() if seed != sample]
        if moved:
            raise TableError(f"{spec / bench}: sample {moved[0]} ran seed {found[moved[0]]}")


# figures

def extremes(pairs):
    """The (seed, value) pairs of the least and the greatest value; the lower seed wins a tie."""
    pairs = list(pairs)
    if not pairs or not all(math.isfinite(value) for _, value in pairs):
        raise TableError("no values")
    least = min(pairs, key=lambda pair: (pair[1], pair[0]))
    greatest = max(pairs, key=lambda pair: (pair[1], -pair[0]))
    return least, greatest


def statistics(by_seed):
    values = list(by_seed.values())
    if len(values) < 2:
        raise TableError("a spread needs two samples")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    least, greatest = extremes(by_seed.items())
    return mean, deviation, least, greatest


def failing(figures, rows, count):
    """{seed: [rows it misses]} over seeds 1 to count; a seed with no figure misses that row."""
    misses = {}
    for name, by_seed in figures.items():
        for seed in range(1, count + 1):
            if seed not in by_seed or not within(by_seed[seed], rows[name]):
                misses.setdefault(seed, []).append(name)
    return dict(sorted(misses.items()))


def run_fault(spec, bench, corner, seed):
    """Why a run gave no figure, from its post script's error and ngspice's log."""
    run = spec / bench / f"{corner}_sample_{seed}"
    post = run / "post.log"
    errors = [line.strip() for line in post.read_text().splitlines() if line.startswith("Error")] if post.is_file() else []
    text = f"its post script stopped with \"{errors[-1]}\"" if errors else f"see {run / 'run.log'}"
    log = run / "run.log"
    if log.is_file() and "Transient op finished" in log.read_text(errors="replace"):
        text += ", and ngspice reached one of its operating points only by its transient fallback"
    return text


# text

def fingerprint(spec):
    decks = sorted(spec.glob("*/*/cells.spice"))
    if not decks:
        raise TableError(f"{spec}: no cells.spice")
    hashes = sorted({hashlib.sha256(path.read_bytes()).hexdigest() for path in decks})
    return hashlib.sha256("".join(hashes).encode()).hexdigest()[:12]


def circuit_words(folder):
    """Which cells ran extracted, from the netlists that signoff kept."""
    netlists = [path.name for path in (folder / "netlists").glob("*.spice")]
    if not netlists:
        raise TableError(f"{folder / 'netlists'}: no netlist")
    drawn = sorted(name.removesuffix(".spice") for name in netlists if not name.endswith(".schematic.spice"))
    if not drawn:
        return "every cell as its schematic"
    return f"{', '.join(drawn)} extracted from its layout and the other cells as schematics"


def commit_words():
    git = ["git", "--no-optional-locks", "-C", str(root)]
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    paths = ["cells", "benches", "tools/make_vddda23.py", "layout/vddda23.py", "tools/make_dacs.py"]
    changed = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no", "--", *paths],
                             capture_output=True, text=True, check=True)
    files = sorted(line[3:] for line in changed.stdout.splitlines())
    words = f"commit {commit.stdout.strip()}"
    if files:
        words += f" (uncommitted changes to {', '.join(files)})"
    return words


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M")


def corner_section(corner, folder, count, rows):
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    check_seeds(spec, corner, count)
    figures, from_logs = {}, []
    for name, *_ in FIGURES:
        figures[name] = samples(values, rows, rows[name]["figure"], corner)
        # signoff leaves a row out of values.csv when any one of its samples gave no figure
        if not figures[name]:
            figures[name] = logged(spec, rows[name]["figure"], corner, count)
            from_logs.append(name)
    for name, by_seed in figures.items():
        extra = sorted(set(by_seed) - set(range(1, count + 1)))
        if extra:
            raise TableError(f"{spec / 'values.csv'}: {name} has sample {extra[0]} beyond {count}")
    misses = failing(figures, rows, count)
    labels = [label + (f" ({rows[name]['unit']})" if rows[name].get("unit") else "") for name, label, _ in FIGURES]

    title = f"Corner {corner}"
    text = [title, "-" * len(title), ""]
    text.append(paragraph(f"The run of {run_date(spec / 'values.csv')} UTC used the circuit of {commit_words()}, with "
                          f"{circuit_words(folder)} (netlist fingerprint {fingerprint(spec)}). It ran seeds 1 to "
                          f"{count}."))
    if from_logs:
        text += ["", paragraph(f"One or more samples of {words(from_logs)} gave no figure, so signoff left "
                               f"{'these rows' if len(from_logs) > 1 else 'this row'} out of its table. Their figures "
                               "are read from the post scripts' logs of the sample runs instead.")]
    text += ["", ".. list-table::", "   :header-rows: 1", ""]
    text += [f"   * - {heading}" if index == 0 else f"     - {heading}" for index, heading in
             enumerate(["Figure", "Row", "Limit", "Nominal", "Pass", "Mean", "Std. dev.", "Min (seed)", "Max (seed)"])]
    for (name, _, form), label in zip(FIGURES, labels):
        row, by_seed = rows[name], figures[name]
        passed = sum(1 for seed in range(1, count + 1) if seed in by_seed and within(by_seed[seed], row))
        cells = [label, name, limit_text(row), form.format(nominal(values, rows, row["figure"], corner)),
                 f"{passed} of {count} ({100 * passed / count:.1f} %)"]
        if len(by_seed) >= 2:
            mean, deviation, (low_seed, low), (high_seed, high) = statistics(by_seed)
            cells += [form.format(mean), form.format(deviation), f"{form.format(low)} ({low_seed})",
                      f"{form.format(high)} ({high_seed})"]
        else:
            cells += ["none"] * 4
        text += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    text.append("")

    binding = count - sum(1 for names in misses.values() if set(names) & set(SPECIFICATION))
    whole = count - len(misses)
    line = (f"{binding} of {count} seeds ({100 * binding / count:.1f} %) meet both rows of the specification, "
            f"and {whole} of {count} ({100 * whole / count:.1f} %) meet every row above.")
    if misses:
        line += " The seeds that miss a row are listed below with all their figures."
    text += [paragraph(line), ""]
    if misses:
        text += [".. list-table::", "   :header-rows: 1", "", "   * - Seed"]
        text += [f"     - {label}" for label in labels] + ["     - Rows missed"]
        for seed, names in misses.items():
            text.append(f"   * - {seed}")
            for name, _, form in FIGURES:
                by_seed = figures[name]
                text.append(f"     - {form.format(by_seed[seed]) if seed in by_seed else 'no figure'}")
            text.append(f"     - {', '.join(names)}")
        text.append("")
        for seed in misses:
            for bench in BENCHES:
                lacking = [name for name, *_ in FIGURES if rows[name]["figure"].startswith(bench + ".")
                           and seed not in figures[name]]
                if lacking:
                    text += [paragraph(f"Seed {seed} has no figure of the {bench} bench, so it misses "
                                       f"{words(lacking)}. In that run {run_fault(spec, bench, corner, seed)}."), ""]
    text.append("")
    return text


def document(folder, corners, count):
    rows = rows_of(config)
    known = corners_of(config)
    for corner in corners:
        if corner not in known:
            raise TableError(f"{config}: no corner {corner}")

    text = [f".. Generated by tools/mismatch_table.py from the runs of make mismatch in {folder}; do not edit.", "",
            "Mismatch record", "===============", ""]
    text.append(paragraph(
        "The mismatch set of the specification holds f0 at the best code and Q at the Q = 1 setting within their "
        "limits. In CI it is 20 fixed seeds. This record reruns the ac and trim benches of signoff/biquad.toml, "
        "on the whole filter with the kit's mismatch models, for many more fixed seeds at one corner at a time. "
        "The trim bench searches the f0 code for each seed, so f0 is taken after the code choice, while Q and the "
        "notch figures are taken at code 16 before any choice. The limits of f0 and Q are the specification's. The "
        "notch rows are the project's own, which CI holds for 20 seeds. Nominal is the figure at the same corner "
        "without mismatch, and the standard deviation is that of the sample."))
    text += ["", "Every corner is run by", "", "::", "",
             f"    signoff sim signoff/biquad.toml ac trim --corner CORNER --samples {count} -j 3 --out {folder}/CORNER",
             ""]
    left = [corner for corner in known if corner not in corners]
    line = f"This record holds the corner{'s' * (len(corners) > 1)} {words(corners)}."
    if left:
        line += f" The corner{'s' * (len(left) > 1)} {words(left)} {'were' if len(left) > 1 else 'was'} not run for it."
    text += [paragraph(line), ""]
    for corner in corners:
        text += corner_section(corner, folder / corner, count, rows)
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path)
    parser.add_argument("document", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.samples < 2:
            raise TableError("a record needs two samples or more")
        text = document(arguments.folder, arguments.corners, arguments.samples)
    except (TableError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"Error: mismatch table: {error}")
    arguments.document.write_text(text)


if __name__ == "__main__":
    main()
