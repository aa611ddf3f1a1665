#!/usr/bin/env python3
# JONRA compression by node: where each node's gain from the source falls 1 dB, and each device's
# drain-source swing at the output's 1 dB step, from a run of benches/p1db_nodes.spice
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure

FREQ = 4e9
TSTEP = 2e-9
STEPS = 36
PERIODS = 4
START_DBM = {"hg": -55.0, "lg": -45.0}
NODES = ["v(rfin)", "v(xdut.rfin)", "v(xdut.xcore.vg1)", "v(xdut.lm_d)", "v(xdut.lm_s)", "v(xdut.ld)", "v(xdut.in2)",
         "v(xdut.xcore.out2)", "v(xdut.xcore.xs2_sh2)", "v(xdut.xcore.xbuf_g5)",
         "v(xdut.xcore.xbuf_s5)", "v(rfout)"]
# drain and source nodes of each signal-path device (vss and vdd are taken as quiet)
DEVICES = {"M1 (lm_d-ls)": ("v(xdut.lm_d)", "v(xdut.ls)"), "M2 (ld-lm_s)": ("v(xdut.ld)", "v(xdut.lm_s)"),
           "M3 (out2)": ("v(xdut.xcore.out2)", None), "M5 (vdd-s5)": (None, "v(xdut.xcore.xbuf_s5)"),
           "M5 gate (g5-s5)": ("v(xdut.xcore.xbuf_g5)", "v(xdut.xcore.xbuf_s5)"),
           "M6 (s5)": ("v(xdut.xcore.xbuf_s5)", None)}


def step_window(k):
    end = (k + 1) * TSTEP
    return end - PERIODS / FREQ, end


def analyse(folder, mode, vdd):
    table = measure.read_table(folder, f"nodes_{mode}.dat")
    time = measure.scale(table, "time")
    waves = {node: measure.vector(table, node) for node in NODES + ["v(xdut.ls)"]}
    powers = START_DBM[mode] + np.arange(STEPS)

    # fundamental of each node at each step, and its 1 dB point against the first step
    incident = np.sqrt(2 * 50 * 1e-3 * 10 ** (START_DBM[mode] / 10))
    print(f"== {mode}: each node's gain from the incident wave at {START_DBM[mode]:.0f} dBm, "
          f"and the input power where it has fallen 1 dB")
    first_1db, amplitudes = {}, {}
    for node in NODES:
        amplitude = np.array([measure.fundamental(time, waves[node], FREQ, PERIODS, step_window(k)[1],
                                                  table["path"]) for k in range(STEPS)])
        amplitudes[node] = amplitude
        gain = 20 * np.log10(amplitude) - powers
        compression = gain[0] - gain
        fallen = np.flatnonzero(compression >= 1)
        if fallen.size:
            k = fallen[0]
            fraction = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
            first_1db[node] = powers[k - 1] + fraction
            text = f"{first_1db[node]:7.1f} dBm"
        else:
            text = f"  none (at most {np.max(compression):.2f} dB by {powers[-1]:.0f} dBm)"
        small = 20 * np.log10(amplitude[0] / incident)
        print(f"  {node:26s} {small:6.2f} dB  {text}")
    if "v(rfout)" not in first_1db:
        sys.exit(f"{mode}: rfout never falls 1 dB")

    # each device's drain-source voltage over the step where rfout is 1 dB down
    k = int(np.ceil(first_1db["v(rfout)"] - START_DBM[mode]))
    start, end = step_window(k)
    inside = (time >= start) & (time <= end)
    print(f"== {mode}: drain-source voltage over the step at {powers[k]:.0f} dBm "
          f"(rfout 1 dB down at {first_1db['v(rfout)']:.1f} dBm)")
    print(f"  {'device':18s} {'DC at -55/-45 dBm':>17s} {'least':>7s} {'most':>7s}")
    quiet = time <= TSTEP
    for node in NODES:
        print(f"  {node:26s} amplitude {1e3 * amplitudes[node][k]:7.1f} mV")
    for name, (drain, source) in DEVICES.items():
        high = waves[drain] if drain else np.full(time.size, vdd)
        low = waves[source] if source else np.zeros(time.size)
        vds = high - low
        print(f"  {name:18s} {np.mean(vds[quiet]):17.3f} {np.min(vds[inside]):7.3f} {np.max(vds[inside]):7.3f}")


def main(folder, vdd):
    for mode in ("hg", "lg"):
        analyse(folder, mode, vdd)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: p1db_nodes.py RUN_FOLDER VDD")
    main(sys.argv[1], float(sys.argv[2]))
