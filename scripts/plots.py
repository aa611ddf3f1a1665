"""Datasheet plots"""

import argparse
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
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BAND = (3.1, 4.8)
STEP_LIMITS_DB = (10, 14)
DELAY_LIMIT_PS = 50
TONE_HZ = 4e9
RLOAD = 50.0
COMPRESSION_HEADER = ["pin_dbm", "pout_hg_dbm", "pout_lg_dbm"]


def run_folder(runs, bench, corner):
    return os.path.join(runs, f"{bench}_{corner}", "spec", bench, corner)


# the wide sweep, or with suffix "_band" the fine in-band one
def s_parameters(runs, corner, mode, suffix=""):
    table = measure.read_table(run_folder(runs, "sp", corner), f"sp_{mode}{suffix}.dat")
    freq = measure.scale(table, "frequency") / 1e9
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    return freq, {name: measure.vector(table, name, complex_values=True) for name in names}


def shade_band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_s_parameters(runs, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    shade_band(axis)
    for corner, style in [("tt", "-"), ("ss_hot", "--"), ("ff_cold", ":")]:
        for mode, color in [("hg", "tab:blue"), ("lg", "tab:orange")]:
            freq, s = s_parameters(runs, corner, mode)
            label = f"S21 {mode.upper()} {corner}"
            axis.plot(freq, measure.db(s["S_2_1"]), style, color=color, label=label)
    for mode, color in [("hg", "tab:green"), ("lg", "tab:red")]:
        freq, s = s_parameters(runs, "tt", mode)
        axis.plot(freq, measure.db(s["S_1_1"]), "-", color=color, label=f"S11 {mode.upper()} tt")
    axis.set_xlim(1, 8)
    axis.set_ylim(-25, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.set_title("JONRA S-parameters, extracted core (signoff sim: sp bench at tt, ss_hot, ff_cold)",
                   fontsize=9)
    save(figure, path)


# |S21| of both ranges, and the step between them against its 10 to 14 dB limits
def plot_band(runs, path):
    figure, (gain_axis, step_axis) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    steps = []
    shown = []
    for corner in CORNERS:
        color = CORNER_COLORS[corner]
        gains = {}
        for mode, style in [("hg", "-"), ("lg", "--")]:
            freq, s = s_parameters(runs, corner, mode)
            gains[mode] = measure.db(s["S_2_1"])
            shown.append(gains[mode][(freq >= 2) & (freq <= 6)])
            gain_axis.plot(freq, gains[mode], style, color=color, label=f"{mode.upper()} {corner}")
        step = gains["hg"] - gains["lg"]
        inside = (freq >= BAND[0] - 1e-3) & (freq <= BAND[1] + 1e-3)
        steps.append(step[inside])
        step_axis.plot(freq, step, color=color, label=corner)
    for axis in (gain_axis, step_axis):
        shade_band(axis)
        axis.grid(alpha=0.3)
    for limit in STEP_LIMITS_DB:
        step_axis.axhline(limit, color="k", linewidth=0.8)
    steps = np.concatenate(steps)
    shown = np.concatenate(shown)
    gain_axis.set_xlim(2, 6)
    gain_axis.set_ylim(5 * np.floor(np.min(shown) / 5) - 10, 5 * np.ceil(np.max(shown) / 5))
    gain_axis.set_ylabel("|S21| (dB)")
    gain_axis.legend(fontsize=7, ncol=4, loc="lower center")
    step_axis.set_ylim(min(8, np.floor(np.min(steps)) - 1), max(16, np.ceil(np.max(steps)) + 1))
    step_axis.set_xlabel("frequency (GHz)")
    step_axis.set_ylabel("step HG less LG (dB)")
    step_axis.legend(fontsize=7, ncol=4, loc="lower center",
                     title=f"in band {np.min(steps):.1f} to {np.max(steps):.1f} dB", title_fontsize=7)
    gain_axis.set_title("S21 of both ranges and the step, extracted core "
                        "(signoff sim: sp bench, four corners)", fontsize=9)
    save(figure, path)


def mark_channels(axis):
    for _, centre in measure.CHANNEL_HZ:
        axis.axvline(centre / 1e9, color="0.4", linewidth=0.8, linestyle=":")
        for edge in (centre - measure.CHANNEL_HALF_HZ, centre + measure.CHANNEL_HALF_HZ):
            axis.axvline(edge / 1e9, color="0.75", linewidth=0.8)


# group delay on the fine in-band sweep, as the sp measurement takes it
def plot_group_delay(runs, path):
    figure, (delay_axis, diff_axis) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 2]})
    widest = 0.0
    diffs = []
    shown = []
    for corner in CORNERS:
        color = CORNER_COLORS[corner]
        delays = {}
        for mode, style in [("hg", "-"), ("lg", "--")]:
            freq, s = s_parameters(runs, corner, mode, "_band")
            table_path = os.path.join(run_folder(runs, "sp", corner), f"sp_{mode}_band.dat")
            delays[mode] = 1e12 * measure.group_delay(1e9 * freq, s["S_2_1"], table_path)
            shown.append(delays[mode])
            delay_axis.plot(freq, delays[mode], style, color=color, label=f"{mode.upper()} {corner}")
        diff = delays["hg"] - delays["lg"]
        diffs.append(diff)
        diff_axis.plot(freq, diff, color=color, label=corner)
        centres = [measure.point(1e9 * freq, centre, table_path) for _, centre in measure.CHANNEL_HZ]
        diff_axis.plot(freq[centres], diff[centres], "o", color=color, markersize=4)
        widest = max(widest, np.max(np.abs(diff[centres])))
    for axis in (delay_axis, diff_axis):
        mark_channels(axis)
        axis.grid(alpha=0.3)
    for limit in (-DELAY_LIMIT_PS, DELAY_LIMIT_PS):
        diff_axis.axhline(limit, color="k", linewidth=0.8)
    # room above the curves for the legend
    low, high = np.min(shown), np.max(shown)
    delay_axis.set_ylim(low - 0.05 * (high - low), high + 0.35 * (high - low))
    delay_axis.set_xlim(freq[0], freq[-1])
    delay_axis.set_ylabel("group delay (ps)")
    delay_axis.legend(fontsize=7, ncol=4, loc="upper center")
    reach = max(1.5 * DELAY_LIMIT_PS, 10 * np.ceil(np.max(np.abs(diffs)) / 10) + 10)
    diff_axis.set_ylim(-reach, reach)
    diff_axis.set_xlabel("frequency (GHz); channels 3494.4, 3993.6, 4492.8 MHz, 499.2 MHz wide")
    diff_axis.set_ylabel("HG less LG (ps)")
    diff_axis.legend(fontsize=7, ncol=2, loc="lower right",
                     title=f"at the centres (dots) at most {widest:.1f} ps", title_fontsize=7)
    delay_axis.set_title("Group delay of both ranges, extracted core "
                         "(signoff sim: sp bench, four corners)", fontsize=9)
    save(figure, path)


def plot_noise_figure(runs, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    highest = 0.0
    for corner in CORNERS:
        for mode, style in [("hg", "-"), ("lg", "--")]:
            table = measure.read_table(run_folder(runs, "noise", corner), f"noise_{mode}.dat")
            freq = measure.scale(table, "frequency")
            inoise = measure.vector(table, "inoise_spectrum")
            nf = measure.noise_figure_db(inoise, TEMPERATURE_C[corner] + 273.15, 50.0)
            axis.plot(freq / 1e9, nf, style, marker=".", color=CORNER_COLORS[corner],
                      label=f"{mode.upper()} {corner}")
            highest = max(highest, np.max(nf))
    axis.axhline(5, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, max(6, np.ceil(highest) + 3))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="upper right")
    axis.set_title("Noise figure from .noise, both ranges, extracted core "
                   "(signoff sim: noise bench, four corners)", fontsize=9)
    save(figure, path)


def plot_stability(runs, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, style in [("tt", "-"), ("ff_cold", ":")]:
        for mode, color in [("hg", "tab:blue"), ("lg", "tab:orange")]:
            freq, s = s_parameters(runs, corner, mode)
            k, _ = measure.rollett(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
            axis.semilogy(freq, k, style, color=color, label=f"K {mode.upper()} {corner}")
    axis.axhline(1, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title("Rollett K, extracted core (signoff sim: sp bench at tt, ff_cold)", fontsize=9)
    save(figure, path)


def output_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * RLOAD) / 1e-3)


# The envelope starts 2 ns before each edge; its periods stay aligned to the edge.
def plot_range_settle(runs, path, corner="tt"):
    folder = run_folder(runs, "settle", corner)
    table = measure.read_table(folder, "settle.dat")
    time = measure.scale(table, "time")
    volts = measure.vector(table, "v(rfout)")
    edges = measure.range_edges(time, measure.vector(table, "v(range_src)"), table["path"])
    stops = [leaves for _, _, leaves in edges[1:]] + [time[-1]]
    lead = 8 / TONE_HZ

    figure, (level_axis, error_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    error_axis.axhspan(-measure.SETTLE_BAND_DB, measure.SETTLE_BAND_DB, color="0.88", zorder=0,
                       label=f"{measure.SETTLE_BAND_DB:g} dB band")
    names = {"hg_lg": ("high to low gain", "tab:orange"), "lg_hg": ("low to high gain", "tab:blue")}
    for (edge, direction, _), stop in zip(edges, stops):
        ends, amplitudes = measure.envelope(time, volts, TONE_HZ, edge - lead, stop, table["path"])
        final = np.mean(amplitudes[-16:])
        middle = 1e9 * (ends - edge - 0.5 / TONE_HZ)
        label, color = names[direction]
        level_axis.plot(middle, output_dbm(amplitudes), color=color, label=label)
        level_axis.axhspan(output_dbm(final) - measure.SETTLE_BAND_DB,
                           output_dbm(final) + measure.SETTLE_BAND_DB, color="0.88", zorder=0)
        error_axis.plot(middle, measure.db(amplitudes / final), color=color, label=label)
    level_axis.set_ylabel("output at 4 GHz (dBm)")
    level_axis.grid(alpha=0.3)
    level_axis.legend(fontsize=8, loc="center right", title="-40 dBm in at 4 GHz", title_fontsize=8)
    error_axis.set_ylim(-2, 2)
    error_axis.set_xlim(-2, 40)
    error_axis.set_xlabel("time from the RANGE edge (ns)")
    error_axis.set_ylabel("off final value (dB)")
    error_axis.grid(alpha=0.3)
    error_axis.legend(fontsize=8, loc="lower right")
    level_axis.set_title(f"Output after RANGE edges, extracted core (signoff sim: settle bench at {corner})",
                         fontsize=9)
    save(figure, path)


def read_compression(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"plots.py: cannot read {path}: {error}; run make model-compression")
    if not lines or [word.strip() for word in lines[0].split(",")] != COMPRESSION_HEADER:
        raise SystemExit(f"plots.py: {path} does not begin with {','.join(COMPRESSION_HEADER)}")
    try:
        rows = [[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()]
    except ValueError:
        rows = []
    if len(rows) < 2 or any(len(row) != 3 for row in rows) or not np.all(np.isfinite(rows)):
        raise SystemExit(f"plots.py: {path} is not rows of three finite numbers")
    return np.array(rows)


# The model adds noise, so the small-signal line is the mean gain of the lowest ten points.
def small_signal_gain(pin, pout):
    return np.mean(pout[:10] - pin[:10])


# 1 dB under the small-signal line, or None when the curve never gets there
def input_1db(pin, pout):
    compression = small_signal_gain(pin, pout) - (pout - pin)
    fallen = np.flatnonzero(compression >= 1)
    if fallen.size == 0 or fallen[0] == 0:
        return None
    k = fallen[0]
    fraction = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return pin[k - 1] + fraction * (pin[k] - pin[k - 1])


def plot_compression(csv_path, path, corner="tt"):
    data = read_compression(csv_path)
    pin = data[:, 0]
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for column, mode, color in [(1, "HG", "tab:blue"), (2, "LG", "tab:orange")]:
        pout = data[:, column]
        axis.plot(pin, pout, color=color, label=f"{mode} model")
        axis.plot(pin, pin + small_signal_gain(pin, pout), ":", color=color, linewidth=0.8)
        point = input_1db(pin, pout)
        if point is not None:
            axis.plot(point, np.interp(point, pin, pout), "o", color=color,
                      label=f"{mode} input 1 dB point {point:.1f} dBm")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Compression at 4 GHz, real-number model (make model-compression, "
                   f"{corner} parameters)", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="JONRA datasheet plots")
    parser.add_argument("--runs", default=os.path.join("build", "signoff"),
                        help="folder of the bench runs, one BENCH_CORNER folder each")
    parser.add_argument("--compression", default=os.path.join("build", "model", "compression_tt.csv"))
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()

    print("plots: s_parameters")
    plot_s_parameters(options.runs, os.path.join(options.out, "s_parameters.png"))
    print("plots: band")
    plot_band(options.runs, os.path.join(options.out, "band.png"))
    print("plots: group_delay")
    plot_group_delay(options.runs, os.path.join(options.out, "group_delay.png"))
    print("plots: noise_figure")
    plot_noise_figure(options.runs, os.path.join(options.out, "noise_figure.png"))
    print("plots: stability")
    plot_stability(options.runs, os.path.join(options.out, "stability.png"))
    print("plots: range_settle")
    plot_range_settle(options.runs, os.path.join(options.out, "range_settle.png"))
    print("plots: compression")
    plot_compression(options.compression, os.path.join(options.out, "compression.png"))


if __name__ == "__main__":
    main()
