"""Datasheet plots

Draws the datasheet's curves from the run folders that `make plots` leaves under
build/signoff (runs of the sp and noise benches on the extracted core at each corner), and writes
doc/s_parameters.png, doc/noise_figure.png and doc/stability.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TEMPERATURE_C = {"tt": 27, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40}
BAND = (3.1, 4.8)


def run_folder(bench, corner):
    return os.path.join("build", "signoff", f"{bench}_{corner}", "spec", bench, corner)


def s_parameters(corner, mode):
    table = measure.read_table(run_folder("sp", corner), f"sp_{mode}.dat")
    freq = measure.scale(table, "frequency") / 1e9
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    return freq, {name: measure.vector(table, name, complex_values=True) for name in names}


def shade_band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)


def plot_s_parameters(path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    shade_band(axis)
    for corner, style in [("tt", "-"), ("ss_hot", "--"), ("ff_cold", ":")]:
        for mode, color in [("hg", "tab:blue"), ("lg", "tab:orange")]:
            freq, s = s_parameters(corner, mode)
            label = f"S21 {mode.upper()} {corner}"
            axis.plot(freq, measure.db(s["S_2_1"]), style, color=color, label=label)
    for mode, color in [("hg", "tab:green"), ("lg", "tab:red")]:
        freq, s = s_parameters("tt", mode)
        axis.plot(freq, measure.db(s["S_1_1"]), "-", color=color, label=f"S11 {mode.upper()} tt")
    axis.set_xlim(1, 8)
    axis.set_ylim(-25, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.set_title("JONRA S-parameters, extracted core (sp bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_noise_figure(path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table = measure.read_table(run_folder("noise", corner), "noise_hg.dat")
        freq = measure.scale(table, "frequency")
        inoise = measure.vector(table, "inoise_spectrum")
        nf = measure.noise_figure_db(inoise, TEMPERATURE_C[corner] + 273.15, 50.0)
        axis.plot(freq / 1e9, nf, marker=".", label=corner)
    axis.axhline(5, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("High-gain noise figure from .noise, extracted core (noise bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_stability(path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, style in [("tt", "-"), ("ff_cold", ":")]:
        for mode, color in [("hg", "tab:blue"), ("lg", "tab:orange")]:
            freq, s = s_parameters(corner, mode)
            k, _ = measure.rollett(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
            axis.semilogy(freq, k, style, color=color, label=f"K {mode.upper()} {corner}")
    axis.axhline(1, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title("Stability factor, extracted core (sp bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    print("plots: s_parameters")
    plot_s_parameters(os.path.join("doc", "s_parameters.png"))
    print("plots: noise_figure")
    plot_noise_figure(os.path.join("doc", "noise_figure.png"))
    print("plots: stability")
    plot_stability(os.path.join("doc", "stability.png"))


if __name__ == "__main__":
    main()
