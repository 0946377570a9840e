"""Writes doc/code_table.rst: the f0 code to choose at each corner and temperature, from the model
with the parameter files of the model bench's runs, beside the transistors' figures where there are any."""

import argparse
import csv
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, closest  # noqa: E402
from model_bench import compile_model  # noqa: E402

TEMPERATURES = (0, 27, 70)
TARGET_HZ = 1000.0
Q_TARGETS = (15 / 21, 1.0, 1.5, 2.5)

# whole circuit with the extracted core at tt, code 16 (row f0_fixed_code_drift)
TRANSISTOR_CODE16_TT = {0: 1054.1, 70: 849.0}


def model_figures(binary, params, temp_c):
    """{(code, qcode): (f0, Q)} from the model's equations."""
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", "+equations", f"+temp={temp_c}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"vvp with {params}: exit code {done.returncode}")
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] != ["equations"]:
            continue
        values = dict(zip(words[1::2], words[2::2]))
        try:
            found[int(values["code"]), int(values["qcode"])] = (float(values["f0_hz"]), float(values["q"]))
        except (KeyError, ValueError):
            raise MeasureError(f"unparsed line {line!r}") from None
    if len(found) != 128 or not all(f0 > 0 and q > 0 for f0, q in found.values()):
        raise MeasureError(f"{params}: the model printed {len(found)} of 128 settings")
    return found


def best_code(f0_by_code):
    return closest(f0_by_code.items(), TARGET_HZ)[0]


def transistor_codes(params):
    """f0 at each code at Q = 1 from the same run's whole-circuit ac, if the run left its table."""
    table = Path(params).parent / "codes.csv"
    if not table.is_file():
        return None
    with open(table) as handle:
        return {int(row["code"]): float(row["transistor_f0_hz"]) for row in csv.DictReader(handle)}


def corner_temperature(params):
    for line in Path(params).read_text().splitlines():
        words = line.split()
        if words[:1] == ["temp_c"]:
            return float(words[1])
    raise MeasureError(f"{params}: no temp_c")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+", help="CORNER=parameter file")
    arguments = parser.parse_args(argv)
    runs = dict(run.split("=", 1) for run in arguments.runs)
    missing = [f"{corner} ({path})" for corner, path in runs.items() if not Path(path).is_file()]
    if missing:
        print(f"Error: no parameter file for {', '.join(missing)}; run the model bench at each corner first")
        return 1

    try:
        with tempfile.TemporaryDirectory() as folder:
            binary = Path(folder) / "model_tb.vvp"
            compile_model(binary)
            figures = {(corner, temp): model_figures(binary, path, temp)
                       for corner, path in runs.items() for temp in TEMPERATURES}
        own_temperature = {corner: corner_temperature(path) for corner, path in runs.items()}
        transistors = {corner: transistor_codes(path) for corner, path in runs.items()}
    except MeasureError as error:
        print(f"Error: code table failed: {error}")
        return 1

    lines = [".. written by tools/code_table.py from the model bench's parameter files; run make codes", "",
             "f0 code table", "=============", "",
             "The f0 code is the filter's only trim. The table gives the code that puts the model's f0 closest",
             "to 1 kHz at Q = 1, with each corner's parameter file, at 0, 27 and 70 C. The block runs of a",
             "corner are made at its own temperature, and the model carries gm per unit current and the",
             "mirror delay to the others with the thermal voltage. Model figures are marked model, and the",
             "whole circuit's AC on transistors with the extracted core is marked extracted.", "",
             ".. list-table:: Code to choose, Q = 1",
             "   :header-rows: 1", "",
             "   * - corner", "     - temperature (C)", "     - code (model)", "     - f0 at that code (model, Hz)",
             "     - f0 at code 16 (model, Hz)", "     - code (extracted)", "     - f0 at that code (extracted, Hz)"]
    for corner in runs:
        for temp in TEMPERATURES:
            at_q1 = {code: figures[corner, temp][code, 1][0] for code in range(32)}
            code = best_code(at_q1)
            transistor = transistors[corner]
            if transistor and abs(temp - own_temperature[corner]) < 0.01:
                found = best_code(transistor)
                extracted = [str(found), f"{transistor[found]:.1f}"]
            else:
                extracted = ["not run", "not run"]
            lines += [f"   * - {corner}", f"     - {temp}", f"     - {code}", f"     - {at_q1[code]:.1f}",
                      f"     - {at_q1[16]:.1f}", f"     - {extracted[0]}", f"     - {extracted[1]}"]

    lines += ["", "The whole circuit at tt with code 16 gave the following, against the model with the tt",
              "parameter file.", "",
              ".. list-table:: Code 16 over temperature at tt",
              "   :header-rows: 1", "",
              "   * - temperature (C)", "     - f0 (extracted, Hz)", "     - f0 (model, Hz)", "     - model error (%)"]
    if "tt" in runs:
        for temp, measured in TRANSISTOR_CODE16_TT.items():
            model = figures["tt", temp][16, 1][0]
            lines += [f"   * - {temp}", f"     - {measured:.1f}", f"     - {model:.1f}",
                      f"     - {100 * (model / measured - 1):+.2f}"]

    lines += ["", "Q of the model at every Q code, at the code chosen for each corner at its own temperature.", "",
              ".. list-table:: Q at every Q code (model)",
              "   :header-rows: 1", "",
              "   * - corner", "     - code", "     - q code", "     - Q set", "     - Q (model)", "     - f0 (model, Hz)"]
    for corner in runs:
        temp = min(TEMPERATURES, key=lambda one: abs(one - own_temperature[corner]))
        at_q1 = {code: figures[corner, temp][code, 1][0] for code in range(32)}
        code = best_code(at_q1)
        for qcode, target in enumerate(Q_TARGETS):
            f0, q = figures[corner, temp][code, qcode]
            lines += [f"   * - {corner}", f"     - {code}", f"     - {qcode}", f"     - {target:.2f}",
                      f"     - {q:.3f}", f"     - {f0:.1f}"]
    arguments.output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
