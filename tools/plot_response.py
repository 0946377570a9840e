"""Draws the datasheet's response plots from an ac run folder of signoff (build/signoff/...).

    python3 tools/plot_response.py RUN_FOLDER doc/
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, read_table  # noqa: E402


def outputs(folder, target):
    table = read_table(folder / "ac.txt")
    freq = table["frequency"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in ("lp", "bp", "hp", "notch"):
        axes.semilogx(freq, 20 * np.log10(np.abs(column(table, f"v({name})"))), label=name.upper())
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-60, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", ncol=4)
    figure.tight_layout()
    figure.savefig(target)


def q_codes(folder, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, q in enumerate((0.7, 1.0, 1.5, 2.5)):
        table = read_table(folder / f"ac_q{code}.txt")
        freq = table["frequency"]
        axes.semilogx(freq, 20 * np.log10(np.abs(column(table, "v(bp)"))), label=f"q code {code} (Q {q})")
    axes.set_xlim(100, 10e3)
    axes.set_ylim(-30, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("BP gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    outputs(folder, out / "response_tt.png")
    q_codes(folder, out / "q_codes_tt.png")


if __name__ == "__main__":
    main()
