"""Draws the plots in doc/ from the tt runs of a whole signoff run.

    python3 tools/plot_response.py build/signoff/biquad/spec doc/
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, read_table  # noqa: E402


def bode(curves, target, xlim, ylim, ylabel, **legend):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, freq, response in curves:
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), label=label)
    axes.set_xlim(*xlim)
    axes.set_ylim(*ylim)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(**legend)
    figure.tight_layout()
    figure.savefig(target)


def outputs(folder, target):
    table = read_table(folder / "ac.txt")
    freq = table["frequency"]
    curves = [(name.upper(), freq, column(table, f"v({name})")) for name in ("lp", "bp", "hp", "notch")]
    bode(curves, target, (freq[0], freq[-1]), (-60, 10), "gain (dB)", loc="lower left", ncol=4)


def q_codes(folder, target):
    curves = []
    for code, q in enumerate((0.7, 1.0, 1.5, 2.5)):
        table = read_table(folder / f"ac_q{code}.txt")
        curves.append((f"q code {code} (Q {q})", table["frequency"], column(table, "v(bp)")))
    bode(curves, target, (100, 10e3), (-30, 10), "BP gain (dB)", loc="lower center", fontsize=8)


def all_pass(folder, target):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for code, q in enumerate((0.7, 1.0, 1.5, 2.5)):
        table = read_table(folder / f"ac_q{code}.txt")
        freq, response = table["frequency"], column(table, "v(ap)")
        gain.semilogx(freq, 20 * np.log10(np.abs(response)), label=f"q code {code} (Q {q})")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(response))), label=f"q code {code} (Q {q})")
    gain.set_xlim(100, 10e3)
    gain.set_ylim(-2, 2)
    gain.set_ylabel("AP gain (dB)")
    phase.set_ylabel("AP phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    phase.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def tones(folder, target):
    table = read_table(folder / "func.txt")
    time = table["time"]
    window = (time >= 0.0025) & (time <= 0.0075)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in ("lp", "hp"):
        axes.plot(time[window] * 1e3, column(table, f"v({name})")[window], label=name.upper(), linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("output (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


def noise(folder, target):
    table = read_table(folder / "noise_spectrum_lp.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(table["frequency"], column(table, "onoise_spectrum") * 1e9)
    axes.axvspan(100, 10e3, alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("LP noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    outputs(folder / "ac" / "tt", out / "response_tt.png")
    q_codes(folder / "ac" / "tt", out / "q_codes_tt.png")
    all_pass(folder / "ac" / "tt", out / "all_pass_tt.png")
    tones(folder / "func" / "tt", out / "tones_tt.png")
    noise(folder / "noise" / "tt", out / "noise_lp_tt.png")


if __name__ == "__main__":
    main()
