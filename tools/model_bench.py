"""Command bench of the real-number model: block runs give its parameters, the model runs in Icarus
over the 32 f0 codes, and its f0 is compared with the whole circuit's AC on transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice")

BLOCK_DECK = ROOT / "benches/model_blocks.sp"
NODE_DECK = ROOT / "benches/model_nodes.sp"
CODE_DECK = ROOT / "benches/codes.sp"
MODEL = ROOT / "model/biquad_model.sv"
TESTBENCH = ROOT / "tb/model_tb.sv"

UNIT_CODES = (0, 1, 2, 4, 8, 16)
CODE_GROUPS = 8
CODE_WORKERS = 4


# decks through the header and netlist of the run

def subckts(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def find_include(name, folder):
    for place in (folder, ROOT, PDK_STDCELLS):
        path = (place / name).resolve()
        if path.is_file():
            return path
    return None


def inline(path, cells, seen=()):
    """Lines of a deck or of a file that it includes, with every include written out, except
    models and the files whose cells the run's netlist already holds."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include" and len(words) == 2:
            found = find_include(words[1].strip("\"'"), path.parent)
            if found is None:
                raise MeasureError(f"{path.name}: can't find {words[1]}")
            if found in seen:
                raise MeasureError(f"{path.name}: {words[1]} includes itself")
            if subckts(found.read_text()) & cells:
                continue
            lines += inline(found, cells, (*seen, found))
            continue
        if keyword == ".end":
            continue
        lines.append(line)
    return lines


def corner_deck(template, header, netlist, params=()):
    """A bench deck rewritten for this run: the header and netlist first, the deck's own defaults
    overridden by the corner's parameters, which must come last to win."""
    cells = subckts(netlist.read_text())
    title, *body = inline(template, cells)
    corner_params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    extra = [f".param {name}={value}" for name, value in params]
    start = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *body[:start], *corner_params, *extra,
             *body[start:], ".end"]
    return "\n".join(lines) + "\n"


SPICE_ERROR = re.compile(r"(?im)^.*(\berror\b|timestep too small|singular matrix|no such vector|"
                         r"unable to open|undefined parameter|is not a valid|no convergence).*$")


def spice_failure(log_text, returncode):
    """Why a ngspice run is worthless, or None."""
    if returncode != 0:
        return f"exit code {returncode}"
    bad = [match.group(0).strip() for match in SPICE_ERROR.finditer(log_text)]
    return bad[0] if bad else None


def start_spice(deck_text, folder, name):
    """ngspice on a deck, stdout and stderr into logs of their own: ngspice buffers stdout, so a
    note on stderr, such as that of gmin stepping, would land inside a record line."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    with open(folder / f"{name}.log", "w") as out, open(folder / f"{name}.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    return process, folder / f"{name}.log", folder / f"{name}.err"


def finish_spice(started):
    """The stdout of a finished run, after both logs are searched for a failure."""
    process, log, err = started
    returncode = process.wait()
    text = log.read_text()
    failure = spice_failure(text, returncode) or spice_failure(err.read_text(), 0)
    if failure:
        raise MeasureError(f"{log} ({err.name}): {failure}")
    return text


def code_groups(deck_text, count):
    """The 32-code deck split into count decks, each stepping through every count-th code."""
    lists = re.findall(r"(?m)^foreach value ([0-9 ]+)$", deck_text)
    if len(lists) != 1:
        raise MeasureError(f"{CODE_DECK.name}: no single foreach over the codes to split")
    codes = lists[0].split()
    if sorted(map(int, codes)) != list(range(32)):
        raise MeasureError(f"{CODE_DECK.name}: its foreach does not step through the 32 codes")
    return [deck_text.replace(f"foreach value {lists[0]}\n", f"foreach value {' '.join(codes[first::count])}\n")
            for first in range(count)]


def run_all(decks, slots):
    """Every (folder, name, deck) run by ngspice, at most slots at a time; stdout of each, in order."""
    waiting, running, texts = list(enumerate(decks)), {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < slots:
                index, (folder, name, text) = waiting.pop(0)
                running[index] = start_spice(text, folder, name)
            index = next((index for index, started in running.items() if started[0].poll() is not None), None)
            if index is None:
                time.sleep(0.2)
                continue
            texts[index] = finish_spice(running.pop(index))
    finally:
        for process, _, _ in running.values():
            process.kill()
    return [texts[index] for index in range(len(decks))]


# block figures

def records(text, kind):
    """The 'kind key name value name value ...' lines that a block deck echoes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) % 2:
            raise MeasureError(f"unparsed line {line!r}")
        try:
            pairs = dict(zip(words[2::2], map(float, words[3::2])))
            key = words[1] if kind == "node" else int(float(words[1]))
        except ValueError:
            raise MeasureError(f"unparsed line {line!r}") from None
        if not all(map(math.isfinite, pairs.values())):
            raise MeasureError(f"value that is not finite in {line!r}")
        found[key] = pairs
    return found


def need(record, names, where):
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [record[name] for name in names]


def dac_weights(currents):
    """Base current and the five bit weights from the currents at codes 0, 1, 2, 4, 8, 16."""
    missing = [code for code in UNIT_CODES if code not in currents]
    if missing:
        raise MeasureError(f"no dac current at code {missing[0]}")
    base = currents[0]
    weights = [currents[1 << bit] - base for bit in range(5)]
    if base <= 0 or any(weight <= 0 for weight in weights):
        raise MeasureError("a dac weight is not positive")
    return base, weights


def block_parameters(block_text, node_text, temp_c):
    codes = records(block_text, "code")
    settings = records(block_text, "qcode")
    output = records(block_text, "output").get(16)
    nodes = records(node_text, "node")
    if len(codes) < len(UNIT_CODES) + 1 or len(settings) != 4 or output is None or set(nodes) != {"x", "y"}:
        raise MeasureError("a block deck printed too few records")

    params = {"temp_c": temp_c}
    currents = {}
    for output_name in ("tail2", "tail3", "tail4"):
        per_code = {code: need(record, [output_name], f"code {code}")[0] for code, record in codes.items()}
        base, weights = dac_weights(per_code)
        number = output_name[-1]
        params[f"dac{number}_base_a"] = base
        for bit, weight in enumerate(weights):
            params[f"dac{number}_bit{bit}_a"] = weight
        currents[number] = per_code

    # gm per unit current, a straight line in the tail current, from otas 2 and 3 at every code run
    tails, ratios, delays = [], [], []
    for code, record in codes.items():
        for number in ("2", "3"):
            tail, gm, gm_imag = need(record, [f"tail{number}", f"gm{number}", f"gm{number}_imag"], f"code {code}")
            if tail <= 0 or gm <= 0 or gm_imag >= 0:
                raise MeasureError(f"code {code}: tail, gm or lag of ota{number} not positive")
            tails.append(tail)
            ratios.append(gm / tail)
            delays.append(-gm_imag / gm / (2 * math.pi * 1e3))
    reference = currents["2"][16]
    slope, at_reference = np.polyfit(np.array(tails) - reference, ratios, 1)
    params["ota_ref_a"] = reference
    params["ota_gm_per_a"] = at_reference
    params["ota_gm_per_a_slope"] = slope
    # the mirror poles move with the current: a power law through the delays
    exponent, log_delay = np.polyfit(np.log(np.array(tails) / reference), np.log(delays), 1)
    params["ota_delay_s"] = math.exp(log_delay)
    params["ota_delay_exponent"] = exponent

    go2, = need(output, ["go2"], "output")
    if go2 <= 0:
        raise MeasureError("output conductance of ota2 not positive")
    params["ota_gmro"] = codes[16]["gm2"] / go2

    for code in range(4):
        tail1, tail2 = need(settings.get(code, {}), ["tail1", "tail2"], f"q code {code}")
        params[f"qdac_ratio{code}"] = tail1 / tail2

    cx, c1, c2 = need(nodes["x"], ["cx", "c1", "c2"], "node x")
    cy, = need(nodes["y"], ["cy"], "node y")
    # the copy of ota1 into x lags too, which reads as a smaller capacitance at x
    tail1 = params["qdac_ratio1"] * reference
    gm1 = tail1 * (at_reference + slope * (tail1 - reference))
    delay1 = params["ota_delay_s"] * (tail1 / reference) ** exponent
    params["c1_f"] = c1
    params["c2_f"] = c2
    params["cload_x_f"] = cx + gm1 * delay1 - c1
    params["cload_y_f"] = cy - c2
    return params


def write_parameters(params, path, corner):
    lines = [f"# written by tools/model_bench.py from the block runs at the {corner} corner"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# model and transistors

def compile_model(binary):
    """The model and its testbench, compiled by Icarus into binary."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()[:300]}")


def run_model(params_file, folder, temp_c, qcode=1):
    """The model's f0 and Q at each of the 32 codes, from its equations and from its own waveforms."""
    binary = folder / "model_tb.vvp"
    compile_model(binary)
    arguments = ["vvp", "-n", str(binary), f"+params={params_file}", "+sweep", f"+qcode={qcode}", f"+temp={temp_c}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp exit code {done.returncode}")
    return model_results(done.stdout)


def model_results(text):
    """{code: (f0 of the equations, Q of the equations, f0 measured, Q measured)} from the testbench's lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "model":
            continue
        values = dict(zip(words[1::2], words[2::2]))
        try:
            code = int(values["code"])
            found[code] = tuple(float(values[name]) for name in ("f0_hz", "q", "f0_meas", "q_meas"))
        except (KeyError, ValueError):
            raise MeasureError(f"unparsed model line {line!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in found[code]):
            raise MeasureError(f"model figure not positive in {line!r}")
    if "FAIL" in text:
        raise MeasureError("the model testbench failed")
    return found


def transistor_results(folder, codes=range(32)):
    found = {}
    for code in codes:
        data = measure.read_table(folder / f"code{code}.txt")
        found[code] = measure.f0_q(measure.column(data, "frequency"), measure.column(data, "v(bp)"))
    return found


def worst_error_pct(model, transistor):
    """Worst |model - transistor| / transistor in percent over the codes that both hold, and its code."""
    if not transistor or set(model) != set(transistor):
        raise MeasureError("the model and the transistors cover different codes")
    errors = []
    for code in sorted(transistor):
        reference = transistor[code]
        if not (math.isfinite(reference) and reference > 0 and math.isfinite(model[code])):
            raise MeasureError(f"code {code}: no figure")
        errors.append((code, 100 * abs(model[code] - reference) / reference))
    return max(errors, key=lambda pair: (pair[1], -pair[0]))


def biquad_capacitors(path=ROOT / "cells/biquad.sp"):
    """Sizes of C1 and C2 as the biquad draws them."""
    sizes = []
    for name in ("xc1", "xc2"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", path.read_text())
        if not match:
            raise MeasureError(f"{path.name}: no cap_cmim {name}")
        sizes += [(f"c{name[-1]}w", match[1]), (f"c{name[-1]}l", match[2])]
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    arguments = parser.parse_args(argv)
    if None in (arguments.folder, arguments.header, arguments.netlist, arguments.corner, arguments.temp):
        print("Error: model bench: needs the run's folder, header, netlist, corner and temperature", file=sys.stderr)
        return 2
    folder = arguments.folder.resolve()
    header, netlist = arguments.header.resolve(), arguments.netlist.resolve()

    try:
        # the block decks first, then the 32 codes in eight groups on up to four workers: each code's
        # operating point takes seconds of gmin stepping, and one process for all 32 ran past the
        # time-out on a loaded machine; fixed counts keep the groups the same on every machine
        slots = min(len(os.sched_getaffinity(0)), CODE_WORKERS)
        groups = code_groups(corner_deck(CODE_DECK, header, netlist), CODE_GROUPS)
        decks = [(folder / "blocks", "blocks", corner_deck(BLOCK_DECK, header, netlist)),
                 (folder / "blocks", "nodes", corner_deck(NODE_DECK, header, netlist, biquad_capacitors()))]
        decks += [(folder / "codes", f"codes{index}", text) for index, text in enumerate(groups)]
        block_text, node_text, *_ = run_all(decks, slots)
        params = block_parameters(block_text, node_text, arguments.temp)
        params_file = folder / "model_params.txt"
        write_parameters(params, params_file, arguments.corner)

        model = run_model(params_file, folder, arguments.temp)
        transistor = transistor_results(folder / "codes")

        f0_code, f0_err = worst_error_pct({code: values[2] for code, values in model.items()},
                                          {code: values[0] for code, values in transistor.items()})
        q_code, q_err = worst_error_pct({code: values[3] for code, values in model.items()},
                                        {code: values[1] for code, values in transistor.items()})
        with open(folder / "codes.csv", "w") as table:
            table.write("code,model_f0_hz,transistor_f0_hz,model_q,transistor_q\n")
            for code in sorted(model):
                table.write(f"{code},{model[code][2]:.6g},{transistor[code][0]:.6g},{model[code][3]:.6g},{transistor[code][1]:.6g}\n")
        figures = {"f0_err_pct": f0_err, "f0_err_code": f0_code, "q_err_pct": q_err, "q_err_code": q_code,
                   "model_f0_code16_hz": model[16][0], "model_q_code16": model[16][1],
                   "transistor_f0_code16_hz": transistor[16][0]}
    except MeasureError as error:
        print(f"Error: model bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
