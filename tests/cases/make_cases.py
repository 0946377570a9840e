"""Writes the measurement test cases in this folder (run from anywhere)."""

import math
from pathlib import Path

import numpy as np

here = Path(__file__).resolve().parent


def biquad(freq, f0, q):
    s = 2j * np.pi * freq / (2 * np.pi * f0)
    denominator = s * s + s / q + 1
    return {"lp": 1 / denominator, "bp": (s / q) / denominator * q, "hp": s * s / denominator,
            "notch": (s * s + 1) / denominator, "ap": (s * s - s / q + 1) / denominator}


def write_ac(name, f0, q, points=60, residue=0):
    freq = np.logspace(1, 5, 4 * points + 1)
    outputs = biquad(freq, f0, q)
    outputs["notch"] = outputs["notch"] + residue * outputs["bp"] / q
    header = ["frequency"] + [f"v({out})" for out in outputs for _ in (0, 1)]
    rows = [" ".join(header)]
    for index, f in enumerate(freq):
        cells = [f"{f:.8e}"]
        for response in outputs.values():
            cells += [f"{response[index].real:.8e}", f"{response[index].imag:.8e}"]
        rows.append(" ".join(cells))
    (here / name).write_text("\n".join(rows) + "\n")


def write_tran(name, columns, stop=20e-3, points=4001):
    time = np.linspace(0, stop, points)
    rows = [" ".join(["time", *columns])]
    for t in time:
        rows.append(" ".join([f"{t:.8e}"] + [f"{function(t):.8e}" for function in columns.values()]))
    (here / name).write_text("\n".join(rows) + "\n")


write_ac("biquad_1k_q1.txt", 1000, 1.0)
write_ac("biquad_800_q2p5.txt", 800, 2.5)

# notch residues at f0 of 0.01 in phase with bp (-40 dB) and 0.02 in phase with lp (-34 dB), with f0
# between two points of a sweep of 100 points a decade, as the ac bench runs it
write_ac("notch_residue_bp.txt", 1037, 1.0, points=100, residue=0.01)
write_ac("notch_residue_lp.txt", 962.6, 1.0, points=100, residue=-0.02j)

# low-pass passes 200 Hz with 5 kHz 30 dB down; high-pass the reverse, 26 dB down
write_tran("tones.txt", {
    "v(lp)": lambda t: 0.6 + 0.05 * math.sin(2 * math.pi * 200 * t) + 0.05 * 10 ** (-30 / 20) * math.sin(2 * math.pi * 5000 * t),
    "v(hp)": lambda t: 0.6 + 0.05 * 10 ** (-26 / 20) * math.sin(2 * math.pi * 200 * t) + 0.05 * math.sin(2 * math.pi * 5000 * t),
})

# 1% third and 0.5% second harmonic on a 200 Hz tone
write_tran("distorted.txt", {
    "v(lp)": lambda t: 0.6 + 0.05 * (math.sin(2 * math.pi * 200 * t) + 0.01 * math.sin(2 * math.pi * 600 * t)
                                     + 0.005 * math.cos(2 * math.pi * 400 * t)),
})

# a table cut off mid-row, and one with a token that is no number
text = (here / "biquad_1k_q1.txt").read_text().splitlines()
(here / "cut_ac.txt").write_text("\n".join(text[:40] + [text[40][:30]]) + "\n")
(here / "garbled_ac.txt").write_text("\n".join(text[:40] + [text[40].replace("e", "x", 3)] + text[41:80]) + "\n")


# integrated noise, as ngspice's 'print all' lists it: 3 uV from ota2, 4 uV from dda3, 12 uV from ota1, 13 uV in all
noise = [
    ("onoise_total", 13e-6),
    ("onoise_total_n.xdut.xcore.xota2_pair.nsg13_lv_nmos", 900e-6),
    ("onoise_total_n.xdut.xcore.xota2_pair.nsg13_lv_nmos_flicker", 0.0),
    ("onoise_total_n.xdut.xcore.xota2_pair.nsg13_lv_nmos_flicker", 3e-6),
    ("onoise_total_n.xdut.xcore.xdda3_pair.nsg13_lv_nmos", 800e-6),
    ("onoise_total_n.xdut.xcore.xdda3_pair.nsg13_lv_nmos_idid", 4e-6),
    ("onoise_total_n.xdut.xvddda1.xota.xpair.nsg13_lv_nmos_idid", 12e-6),
    ("onoise_total_rin", 0.0),
    ("onoise_total_rin_thermal", 0.0),
]
(here / "noise_shares.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in noise))
(here / "noise_short.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in noise[:5]))
(here / "noise_garbled.txt").write_text((here / "noise_shares.txt").read_text().replace("e-06", "x-06", 1))


# ripple tables: outputs about agnd with known residuals; lp is the worst output at 100 Hz, hp at 10 kHz
def write_ripple(name, source, ripple, agnd, residuals, points=20):
    freq = np.logspace(1, 5, 4 * points + 1)
    columns = {f"v({out})": agnd + ripple * residual(freq) for out, residual in residuals.items()}
    columns["v(agnd)"] = agnd + 0 * freq
    columns[f"v({source})"] = ripple + 0 * freq
    header = ["frequency"] + [label for label in columns for _ in (0, 1)]
    rows = [" ".join(header)]
    for index, f in enumerate(freq):
        cells = [f"{f:.8e}"]
        for values in columns.values():
            value = complex(values[index])
            cells += [f"{value.real:.8e}", f"{value.imag:.8e}"]
        rows.append(" ".join(cells))
    (here / name).write_text("\n".join(rows) + "\n")


write_ripple("reject_agnd.txt", "agnds", 2.0, 2.0, {
    "lp": lambda f: 0.1 + 0 * f,
    "bp": lambda f: 0.01j + 0 * f,
    "hp": lambda f: 0.003j * f / 100,
    "notch": lambda f: -0.001 + 0 * f,
})
write_ripple("reject_vdd.txt", "vdd", 1.0, 0.05, {
    "lp": lambda f: 0.01 + 0 * f,
    "bp": lambda f: 0.001j + 0 * f,
    "hp": lambda f: 0.0005j * f / 100,
    "notch": lambda f: -0.0001 + 0 * f,
})
