"""Tests for benches/measure.py"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
PAD_DB = 20 * math.log10(2)
SP_FREQ = np.arange(2, 401) * 0.05e9
# the bench's fine in-band sweep, and the channels' centres on it
BAND_FREQ = 2995.2e6 + 7.8e6 * np.arange(257)
CHANNELS = {"3g5": 3494.4e6, "4g": 3993.6e6, "4g5": 4492.8e6}
COARSE_SWEEP = "sp lin 399 0.1g 20g 0"
FINE_SWEEP = "sp lin 257 2995.2meg 4992meg 0"


# helpers

def run_measure(directory, *arguments, env=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean.update(OPENBLAS_NUM_THREADS="1", **(env or {}))
    command = [sys.executable, str(MEASURE), *arguments]
    if directory is not None:
        command += ["--dir", str(directory)]
    return subprocess.run(command, capture_output=True, text=True, env=clean, timeout=60)


def figures(directory, *arguments, env=None):
    run = run_measure(directory, *arguments, env=env)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def ngspice(deck, directory, kit=False):
    shutil.copy(CASES / deck, directory)
    env = dict(os.environ)
    if kit:
        pdk_root = Path(os.environ["PDK_ROOT"])
        shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", directory)
        env["PDK"] = "ihp-sg13g2"
    run = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True,
                         text=True, env=env, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


# An S-parameter deck of one sweep, run as it is and again on the fine in-band sweep, so each
# table it writes, sp_hg.dat or sp_lg.dat, comes with its sp_hg_band.dat or sp_lg_band.dat
def ngspice_sp(deck, directory):
    ngspice(deck, directory)
    text = (CASES / deck).read_text()
    assert COARSE_SWEEP in text, f"{deck} has no '{COARSE_SWEEP}'"
    fine = text.replace(COARSE_SWEEP, FINE_SWEEP)
    fine = fine.replace("sp_hg.dat", "sp_hg_band.dat").replace("sp_lg.dat", "sp_lg_band.dat")
    (directory / f"band_{deck}").write_text(fine)
    run = subprocess.run(["ngspice", "-b", f"band_{deck}"], cwd=directory, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]


def write_wrdata(path, scale_name, scale, vectors):
    header, columns = [scale_name], [scale]
    for name, values in vectors:
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in header) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def db(value):
    return 20 * np.log10(abs(value))


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def noise_figure_db(inoise, temp_k, rsource=50.0):
    return 10 * np.log10(inoise ** 2 / (4 * BOLTZMANN * 290 * rsource)
                         + 1 - temp_k / 290)


def tone(time, amplitude, freq=4e9):
    return amplitude * np.sin(2 * np.pi * freq * time + 0.3)


def uneven_time(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def emf_amplitude(pin_dbm):
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


# synthetic sweeps

def ramp(freq, rising):
    share = (freq - freq[0]) / (freq[-1] - freq[0])
    return share if rising else 1 - share


def sp_sweep(freq, rising):
    share = ramp(freq, rising)
    s21 = 10 ** ((18 + 4 * share) / 20) * np.exp(-1j * freq / 3e9)
    s11 = 10 ** ((-25 + 10 * share) / 20) * np.exp(0.5j)
    s22 = 10 ** ((-22 + 8 * share) / 20) * np.exp(-0.7j)
    s12 = (0.01 + 0.04 * share) * np.exp(1j * freq / 5e9)
    return {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}


def write_band(directory, mode, rising=True, freq=BAND_FREQ, s21=None, drop=()):
    sweep = sp_sweep(freq, rising)
    if s21 is not None:
        sweep["S_2_1"] = s21
    write_wrdata(directory / f"sp_{mode}_band.dat", "frequency", freq,
                 [(name, values) for name, values in sweep.items() if name not in drop])


def write_sp(directory, mode, rising, freq=SP_FREQ):
    sweep = sp_sweep(freq, rising)
    write_wrdata(directory / f"sp_{mode}.dat", "frequency", freq, list(sweep.items()))
    write_band(directory, mode, rising)
    return sweep


def write_noise(directory, rising, temp_k=300.0, freq=None, mode="hg", excess=1.5):
    freq = np.arange(20, 61) * 0.1e9 if freq is None else freq
    inoise = np.sqrt(4 * BOLTZMANN * temp_k * 50 * (excess + ramp(freq, rising)))
    write_wrdata(directory / f"noise_{mode}.dat", "frequency", freq, [("inoise_spectrum", inoise)])
    return freq, inoise


def write_noise_ranges(directory, hg_rising, temp_k=300.0):
    hg = write_noise(directory, hg_rising, temp_k)
    lg = write_noise(directory, not hg_rising, temp_k, mode="lg", excess=4.0)
    return hg, lg


def write_tran(directory, amplitude=0.02, node="rfout"):
    time = uneven_time(5e-9, 5e-12)
    write_wrdata(directory / "tran_hg.dat", "time", time, [(f"v({node})", tone(time, amplitude))])


def probe_runs(gain):
    # unilateral loop with equal input and output admittances: T = -G / 2
    controlled = -2 * gain
    den = 2 - controlled
    v_run = (1 / den, -1 / den)
    i_run = (1 / den, (1 - controlled) / den)
    return v_run, i_run


def write_loop(directory, mode, freq, gain):
    v_run, i_run = probe_runs(gain)
    for run, (volts, amps) in (("v", v_run), ("i", i_run)):
        write_wrdata(directory / f"loop_{mode}_{run}.dat", "frequency", freq,
                     [("v(loopx)", volts + 0j), ("i(vloop)", amps + 0j)])


def two_crossing_gain(freq, first_phase, second_phase):
    level = np.interp(np.log10(freq), [3, 6, 8, 10], [20, -10, 10, -20])
    phase = np.where(freq < 1e7, first_phase, second_phase)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# S-parameters on ngspice

def test_sp_thru_and_pad(tmp_path):
    ngspice_sp("sp_thru.cir", tmp_path)
    ngspice_sp("sp_pad.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)
    assert got["s21_hg_min_db"] == pytest.approx(0, abs=0.01)
    assert got["s21_hg_4g_db"] == pytest.approx(0, abs=0.01)
    assert got["s11_hg_max_db"] < -60
    assert got["s22_hg_max_db"] < -60
    assert got["s11_lg_max_db"] < -60
    assert got["step_4g_db"] == pytest.approx(PAD_DB, abs=0.01)
    assert got["s21_lg_4g_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert got["k_hg_min"] == pytest.approx(1, abs=1e-3)
    assert got["delta_hg_max"] == pytest.approx(1, abs=1e-3)

    # pad: S21 = S12 = 0.5, S11 = S22 = 0
    assert got["k_lg_min"] == pytest.approx((1 + 0.25 ** 2) / (2 * 0.25), rel=1e-3)
    assert got["delta_lg_max"] == pytest.approx(0.25, rel=1e-3)

    # read the pad as high gain too
    shutil.copy(tmp_path / "sp_lg.dat", tmp_path / "sp_hg.dat")
    shutil.copy(tmp_path / "sp_lg_band.dat", tmp_path / "sp_hg_band.dat")
    got = figures(tmp_path, "sp")
    print(got)
    assert got["s21_hg_min_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert got["s21_hg_4g_db"] == pytest.approx(-PAD_DB, abs=0.01)
    assert got["step_4g_db"] == pytest.approx(0, abs=1e-4)
    assert got["k_hg_min"] == pytest.approx(2.125, rel=1e-3)
    assert got["delta_hg_max"] == pytest.approx(0.25, rel=1e-3)


def test_sp_series_resistor(tmp_path):
    ngspice_sp("sp_series.cir", tmp_path)
    ngspice_sp("sp_pad.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)

    # series 50 ohm: S11 = S22 = 1/3, S21 = S12 = 2/3, D = -1/3, K = 1
    assert got["s21_hg_min_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert got["s11_hg_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert got["s22_hg_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert got["step_4g_db"] == pytest.approx(20 * math.log10(2 / 3) + PAD_DB, abs=0.01)
    assert got["k_hg_min"] == pytest.approx(1, rel=1e-3)
    assert got["delta_hg_max"] == pytest.approx(1 / 3, rel=1e-3)


# series C: |S21|^2 = 1 / (1 + (1 / (2 pi f C 2 Z0))^2), so the step falls across the band
def series_cap_step_db(freq, farad=0.5e-12):
    return 10 * math.log10(1 + (1 / (2 * math.pi * freq * farad * 100)) ** 2)


# and S21 = j w tau / (1 + j w tau) with tau = 2 Z0 C: a group delay of tau / (1 + (w tau)^2)
def series_cap_delay_ps(freq, farad=0.5e-12):
    tau = 100 * farad
    return 1e12 * tau / (1 + (2 * np.pi * freq * tau) ** 2)


STEPS = (("step_3g1_db", 3.1e9), ("step_3g5_db", 3.5e9), ("step_4g_db", 4e9), ("step_4g5_db", 4.5e9),
         ("step_4g8_db", 4.8e9))


def test_sp_step_across_the_band(tmp_path):
    ngspice_sp("sp_thru.cir", tmp_path)
    ngspice_sp("sp_series_cap.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)
    for name, freq in STEPS:
        assert got[name] == pytest.approx(series_cap_step_db(freq), abs=0.01)
    assert got["step_band_max_db"] == pytest.approx(series_cap_step_db(3.1e9), abs=0.01)
    assert got["step_band_min_db"] == pytest.approx(series_cap_step_db(4.8e9), abs=0.01)

    # the capacitor's loss falls across the band; the thru is flat and without delay
    ripple = series_cap_step_db(3.1e9) - series_cap_step_db(4.8e9)
    assert got["ripple_hg_db"] == pytest.approx(0, abs=1e-4)
    assert got["ripple_lg_db"] == pytest.approx(ripple, abs=0.01)
    assert got["ripple_excess_db"] == pytest.approx(ripple, abs=0.01)
    for tag, centre in CHANNELS.items():
        assert got[f"gd_hg_{tag}_ps"] == pytest.approx(0, abs=0.01)
        assert got[f"gd_lg_{tag}_ps"] == pytest.approx(series_cap_delay_ps(centre), abs=0.01)
    widest = series_cap_delay_ps(CHANNELS["3g5"])
    assert got["gd_diff_max_ps"] == pytest.approx(widest, abs=0.01)
    assert got["gd_diff_signed_ps"] == pytest.approx(-widest, abs=0.01)
    spread = max(series_cap_delay_ps(centre - 249.6e6) - series_cap_delay_ps(centre + 249.6e6)
                 for centre in CHANNELS.values())
    assert got["gd_var_hg_ps"] == pytest.approx(0, abs=0.01)
    assert got["gd_var_lg_ps"] == pytest.approx(spread, abs=0.01)

    # swap the ranges: every step and difference changes sign
    for suffix in ("", "_band"):
        (tmp_path / f"sp_hg{suffix}.dat").rename(tmp_path / "thru.dat")
        (tmp_path / f"sp_lg{suffix}.dat").rename(tmp_path / f"sp_hg{suffix}.dat")
        (tmp_path / "thru.dat").rename(tmp_path / f"sp_lg{suffix}.dat")
    got = figures(tmp_path, "sp")
    print(got)
    for name, freq in STEPS:
        assert got[name] == pytest.approx(-series_cap_step_db(freq), abs=0.01)
    assert got["ripple_excess_db"] == pytest.approx(-ripple, abs=0.01)
    assert got["gd_diff_max_ps"] == pytest.approx(widest, abs=0.01)
    assert got["gd_diff_signed_ps"] == pytest.approx(widest, abs=0.01)
    assert got["gd_var_hg_ps"] == pytest.approx(spread, abs=0.01)


@pytest.mark.parametrize("hg_rising", [True, False], ids=["hg rising", "hg falling"])
def test_sp_worst_at_either_end(tmp_path, hg_rising):
    sweeps = {"hg": write_sp(tmp_path, "hg", hg_rising), "lg": write_sp(tmp_path, "lg", not hg_rising)}
    got = figures(tmp_path, "sp")
    print(got)
    low, high = np.flatnonzero(np.isclose(SP_FREQ, 3.1e9))[0], np.flatnonzero(np.isclose(SP_FREQ, 4.8e9))[0]
    at_4g = np.flatnonzero(np.isclose(SP_FREQ, 4e9))[0]
    for mode, rising in (("hg", hg_rising), ("lg", not hg_rising)):
        sweep = sweeps[mode]
        least_end, most_end = (low, high) if rising else (high, low)
        sweep_end = -1 if rising else 0
        k, delta = rollett(*(sweep[name][sweep_end] for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")))
        assert got[f"s11_{mode}_max_db"] == pytest.approx(db(sweep["S_1_1"][most_end]), abs=1e-4)
        assert got[f"k_{mode}_min"] == pytest.approx(k, rel=1e-5)
        assert got[f"k_{mode}_min_ghz"] == pytest.approx(SP_FREQ[sweep_end] / 1e9, abs=1e-6)
        assert got[f"delta_{mode}_max"] == pytest.approx(delta, rel=1e-5)
        if mode == "hg":
            assert got["s21_hg_min_db"] == pytest.approx(db(sweep["S_2_1"][least_end]), abs=1e-4)
            assert got["s22_hg_max_db"] == pytest.approx(db(sweep["S_2_2"][most_end]), abs=1e-4)
    steps = []
    for name, freq in STEPS:
        index = np.flatnonzero(np.isclose(SP_FREQ, freq))[0]
        steps.append(db(sweeps["hg"]["S_2_1"][index]) - db(sweeps["lg"]["S_2_1"][index]))
        assert got[name] == pytest.approx(steps[-1], abs=1e-4)
    assert got["step_band_min_db"] == pytest.approx(min(steps), abs=1e-4)
    assert got["step_band_max_db"] == pytest.approx(max(steps), abs=1e-4)
    assert got["s21_lg_4g_db"] == pytest.approx(db(sweeps["lg"]["S_2_1"][at_4g]), abs=1e-4)

    # S21 rises or falls by the same dB over the band in either range; its phase lags f / 3 GHz
    ripple = abs(db(sweeps["hg"]["S_2_1"][high]) - db(sweeps["hg"]["S_2_1"][low]))
    assert got["ripple_hg_db"] == pytest.approx(ripple, abs=1e-4)
    assert got["ripple_lg_db"] == pytest.approx(ripple, abs=1e-4)
    assert got["ripple_excess_db"] == pytest.approx(0, abs=1e-4)
    for mode in ("hg", "lg"):
        for tag in CHANNELS:
            assert got[f"gd_{mode}_{tag}_ps"] == pytest.approx(1e12 / (2 * np.pi * 3e9), abs=1e-3)


# K dips where the reverse gain peaks: S12 = 0.01 plus a Gaussian bump of the given height at each
# frequency, over constant S11, S21 and S22
def k_dip_sweep(dips, freq=SP_FREQ):
    s12 = 0.01 + sum(height * np.exp(-((freq - centre) / 0.3e9) ** 2) for centre, height in dips)
    ones = np.ones(freq.size)
    return {"S_1_1": 0.3 * np.exp(0.5j) * ones, "S_2_1": 6.0 * np.exp(-1j * freq / 3e9),
            "S_1_2": s12 * np.exp(1j * freq / 5e9), "S_2_2": 0.3 * np.exp(-0.7j) * ones}


def write_k_dips(directory, mode, dips):
    sweep = k_dip_sweep(dips)
    write_wrdata(directory / f"sp_{mode}.dat", "frequency", SP_FREQ, list(sweep.items()))
    write_wrdata(directory / f"sp_{mode}_band.dat", "frequency", BAND_FREQ,
                 list(k_dip_sweep(dips, BAND_FREQ).items()))
    return rollett(*(sweep[name] for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")))[0]


def test_sp_k_dip_frequency(tmp_path):
    k_hg = write_k_dips(tmp_path, "hg", [(6.5e9, 0.04)])
    k_lg = write_k_dips(tmp_path, "lg", [(0.8e9, 0.02)])
    got = figures(tmp_path, "sp")
    print(got)
    assert got["k_hg_min_ghz"] == pytest.approx(6.5, abs=1e-6)
    assert got["k_lg_min_ghz"] == pytest.approx(0.8, abs=1e-6)
    assert got["k_hg_min"] == pytest.approx(k_hg[np.isclose(SP_FREQ, 6.5e9)][0], rel=1e-5)
    assert got["k_lg_min"] == pytest.approx(k_lg[np.isclose(SP_FREQ, 0.8e9)][0], rel=1e-5)


# two dips of unequal depth: the frequency is the deeper one's, whichever comes first
@pytest.mark.parametrize("heights", [(0.04, 0.02), (0.02, 0.04)], ids=["low dip deeper", "high dip deeper"])
def test_sp_k_deeper_of_two_dips(tmp_path, heights):
    for mode, (low, high) in (("hg", heights), ("lg", heights[::-1])):
        write_k_dips(tmp_path, mode, [(0.8e9, low), (6.7e9, high)])
    got = figures(tmp_path, "sp")
    print(heights, got)
    for mode, (low, high) in (("hg", heights), ("lg", heights[::-1])):
        assert got[f"k_{mode}_min_ghz"] == pytest.approx(0.8 if low > high else 6.7, abs=1e-6)


def band_grid(step_ghz, first, last):
    inner = 3.1e9 + step_ghz * 1e9 * np.arange(first, last)
    return np.concatenate([[0.1e9], inner, [20e9]])


@pytest.mark.parametrize("freq, reason", [
    (SP_FREQ[~np.isclose(SP_FREQ, 4e9)], "1 MHz of 4 GHz"),
    (SP_FREQ[~np.isclose(SP_FREQ, 3.5e9)], "1 MHz of 3.5 GHz"),
    (SP_FREQ[~np.isclose(SP_FREQ, 4.5e9)], "1 MHz of 4.5 GHz"),
    (band_grid(0.17, -17, 99), "coarser than 10 points"),
    (np.arange(2, 401) * 0.05e9 + 0.02e9, "not sampled at both ends"),
    (np.arange(2, 361) * 0.05e9, "does not reach"),
    (np.arange(4, 401) * 0.05e9, "does not reach"),
], ids=["no 4 GHz point", "no 3.5 GHz point", "no 4.5 GHz point", "coarse band", "band ends missed",
        "ends at 18 GHz", "starts at 0.2 GHz"])
def test_sp_short_sweep_fails(tmp_path, freq, reason):
    write_sp(tmp_path, "hg", True, freq)
    write_sp(tmp_path, "lg", True)
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert reason in run.stderr


# blocker rejection and reverse gain

BLOCKERS = {"0g7": (0.70e9, 0.96e9), "1g7": (1.71e9, 2.17e9), "2g4": (2.40e9, 2.4835e9),
            "5g1": (5.15e9, 5.85e9)}


def within(freq, low, high):
    return (freq >= low - 1e6) & (freq <= high + 1e6)


# series 10 nH and 0.5 pF between the ports: |S21|^2 = 1 / (1 + (X / 2 Z0)^2), X = wL - 1/(wC)
def series_lc_db(freq, henry=10e-9, farad=0.5e-12):
    reactance = 2 * np.pi * freq * henry - 1 / (2 * np.pi * freq * farad)
    return -10 * np.log10(1 + (reactance / 100) ** 2)


# Resonant at 2.25 GHz, the band's least gain is at 4.8 GHz (-8.15 dB). By hand: 0.7 GHz band
# peaks at 0.95 GHz (-9.34 dB, +1.18), 1.7 at 2.15 (-0.07 dB, -8.08), 2.4 at 2.40 (-0.14 dB, -8.01),
# 5.1 at 5.15 (-8.95 dB, +0.80). The last two peak on their low edge, so a lost edge shows by 0.1 dB.
def test_sp_blocker_rejection(tmp_path):
    ngspice_sp("sp_blocker_lc.cir", tmp_path)
    ngspice_sp("sp_pad.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)
    gain = series_lc_db(SP_FREQ)
    least = gain[within(SP_FREQ, 3.1e9, 4.8e9)].min()
    for tag, (low, high) in BLOCKERS.items():
        expected = least - gain[within(SP_FREQ, low, high)].max()
        assert got[f"reject_{tag}_db"] == pytest.approx(expected, abs=1e-3)
    assert got["reject_0g7_db"] == pytest.approx(1.18, abs=0.01)
    assert got["reject_1g7_db"] == pytest.approx(-8.08, abs=0.01)
    assert got["reject_2g4_db"] == pytest.approx(-8.01, abs=0.01)
    assert got["reject_5g1_db"] == pytest.approx(0.80, abs=0.01)


# series RLC: the peak is 100 / (100 + R) at resonance, 7.5 GHz in high gain and 1.5 GHz in low
def test_sp_reverse_peak_rlc(tmp_path):
    ngspice_sp("sp_reverse_rlc.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)
    assert got["s12_hg_max_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)
    assert got["s12_hg_max_ghz"] == pytest.approx(7.5, abs=1e-6)
    assert got["s12_lg_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert got["s12_lg_max_ghz"] == pytest.approx(1.5, abs=1e-6)


# S12 alone peaks (S21 is flat), so reading the wrong column shows
def test_sp_reverse_peak_not_forward(tmp_path):
    write_k_dips(tmp_path, "hg", [(12.0e9, 0.09)])
    write_k_dips(tmp_path, "lg", [(0.3e9, 0.05)])
    got = figures(tmp_path, "sp")
    print(got)
    assert got["s12_hg_max_db"] == pytest.approx(20 * math.log10(0.1), abs=1e-4)
    assert got["s12_hg_max_ghz"] == pytest.approx(12.0, abs=1e-6)
    assert got["s12_lg_max_db"] == pytest.approx(20 * math.log10(0.06), abs=1e-4)
    assert got["s12_lg_max_ghz"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("tag", list(BLOCKERS))
def test_sp_blocker_without_sample_fails(tmp_path, tag):
    low, high = BLOCKERS[tag]
    write_sp(tmp_path, "hg", True, SP_FREQ[~within(SP_FREQ, low, high)])
    write_sp(tmp_path, "lg", True)
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert f"no sample in the {low / 1e9:g} to {high / 1e9:g} GHz blocker band" in run.stderr


def test_sp_blocker_coarse_fails(tmp_path):
    write_sp(tmp_path, "hg", True, SP_FREQ[~within(SP_FREQ, 5.5e9, 5.55e9)])
    write_sp(tmp_path, "lg", True)
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "5.15 to 5.85 GHz blocker band is sampled coarser" in run.stderr


# group delay

# 100 ps of line in high gain and 160 ps in low gain, on the bench's sweeps
def test_sp_pure_delay(tmp_path):
    ngspice("sp_delay.cir", tmp_path)
    got = figures(tmp_path, "sp")
    print(got)
    for tag in CHANNELS:
        assert got[f"gd_hg_{tag}_ps"] == pytest.approx(100, abs=0.01)
        assert got[f"gd_lg_{tag}_ps"] == pytest.approx(160, abs=0.01)
    assert got["gd_diff_max_ps"] == pytest.approx(60, abs=0.01)
    assert got["gd_diff_signed_ps"] == pytest.approx(-60, abs=0.01)
    for name in ("gd_var_hg_ps", "gd_var_lg_ps", "step_band_min_db", "step_band_max_db",
                 "ripple_hg_db", "ripple_lg_db"):
        assert got[name] == pytest.approx(0, abs=0.01)

    # the longer line in high gain: the difference changes sign
    for suffix in ("", "_band"):
        (tmp_path / f"sp_hg{suffix}.dat").rename(tmp_path / "short.dat")
        (tmp_path / f"sp_lg{suffix}.dat").rename(tmp_path / f"sp_hg{suffix}.dat")
        (tmp_path / "short.dat").rename(tmp_path / f"sp_lg{suffix}.dat")
    got = figures(tmp_path, "sp")
    assert got["gd_hg_4g_ps"] == pytest.approx(160, abs=0.01)
    assert got["gd_diff_signed_ps"] == pytest.approx(60, abs=0.01)


# S21 = exp(+j w 80 ps) leads: -80 ps, against +20 ps in low gain
def test_sp_advancing_phase_reads_negative(tmp_path):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", False)
    omega = 2 * np.pi * BAND_FREQ
    write_band(tmp_path, "hg", s21=3 * np.exp(1j * omega * 80e-12))
    write_band(tmp_path, "lg", s21=0.5 * np.exp(-1j * omega * 20e-12))
    got = figures(tmp_path, "sp")
    print(got)
    for tag in CHANNELS:
        assert got[f"gd_hg_{tag}_ps"] == pytest.approx(-80, abs=1e-3)
        assert got[f"gd_lg_{tag}_ps"] == pytest.approx(20, abs=1e-3)
    assert got["gd_diff_max_ps"] == pytest.approx(100, abs=1e-3)
    assert got["gd_diff_signed_ps"] == pytest.approx(-100, abs=1e-3)


# High gain's delay rises 40 ps per channel width, 60, 100 and 140 ps at the centres, over a flat
# low gain: the difference is widest at one end, with that end's sign, and the spread is 40 ps.
@pytest.mark.parametrize("lg_ps, widest", [(90, 50), (110, -50)],
                         ids=["widest at 4.5 GHz", "widest at 3.5 GHz"])
def test_sp_delay_difference_at_its_widest(tmp_path, lg_ps, widest):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", True)
    slope = 40e-12 / 499.2e6
    offset = BAND_FREQ - CHANNELS["4g"]
    phase = -2 * np.pi * (100e-12 * BAND_FREQ + slope * offset ** 2 / 2)
    write_band(tmp_path, "hg", s21=5 * np.exp(1j * phase))
    write_band(tmp_path, "lg", s21=np.exp(-2j * np.pi * BAND_FREQ * lg_ps * 1e-12))
    got = figures(tmp_path, "sp")
    print(got)
    for tag, expected in (("3g5", 60), ("4g", 100), ("4g5", 140)):
        assert got[f"gd_hg_{tag}_ps"] == pytest.approx(expected, abs=1e-3)
    assert got["gd_diff_max_ps"] == pytest.approx(abs(widest), abs=1e-3)
    assert got["gd_diff_signed_ps"] == pytest.approx(widest, abs=1e-3)
    assert got["gd_var_hg_ps"] == pytest.approx(40, abs=1e-3)
    assert got["gd_var_lg_ps"] == pytest.approx(0, abs=1e-3)


def thinned(centre):
    # every other point inside the channel: a 15.6 MHz grid, ends and centre kept
    inside = np.flatnonzero(within(BAND_FREQ, centre - 249.6e6, centre + 249.6e6))
    return np.delete(BAND_FREQ, inside[1::2])


@pytest.mark.parametrize("mode, freq, reason", [
    ("hg", thinned(3494.4e6), "the 3494.4 MHz channel (3244.8 to 3744 MHz) has a gap over 10 MHz"),
    ("lg", thinned(3993.6e6), "the 3993.6 MHz channel (3744 to 4243.2 MHz) has a gap over 10 MHz"),
    ("hg", thinned(4492.8e6), "the 4492.8 MHz channel (4243.2 to 4742.4 MHz) has a gap over 10 MHz"),
    ("hg", 2995.2e6 + 20e6 * np.arange(100), "the 3494.4 MHz channel (3244.8 to 3744 MHz) is not sampled"),
    ("lg", BAND_FREQ[BAND_FREQ < 4.7e9], "the 4492.8 MHz channel (4243.2 to 4742.4 MHz) is not sampled"),
    ("hg", 3244.8e6 + 249.6e6 * np.arange(7), "3 samples in the 3494.4 MHz channel"),
    ("lg", 3244.8e6 + 499.2e6 / 63 * np.arange(190), "no sample within 1 MHz of 3.4944 GHz"),
], ids=["3.5 GHz channel coarse", "4 GHz channel coarse", "4.5 GHz channel coarse", "20 MHz grid",
        "ends at 4.7 GHz", "centres and edges only", "no centre point"])
def test_sp_fine_sweep_fails(tmp_path, mode, freq, reason):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", False)
    write_band(tmp_path, mode, freq=freq)
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert f"sp_{mode}_band.dat: {reason}" in run.stderr


def test_sp_fine_sweep_without_s21_fails(tmp_path):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", False)
    write_band(tmp_path, "hg", drop=("S_2_1",))
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "sp_hg_band.dat: no vector S_2_1" in run.stderr


def test_sp_without_fine_sweep_fails(tmp_path):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", False)
    (tmp_path / "sp_lg_band.dat").unlink()
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "cannot read" in run.stderr and "sp_lg_band.dat" in run.stderr


# 40 ns turns the phase 112 degrees a step: too far to unwrap
def test_sp_fine_sweep_too_coarse_to_unwrap_fails(tmp_path):
    write_sp(tmp_path, "hg", True)
    write_sp(tmp_path, "lg", False)
    write_band(tmp_path, "lg", s21=np.exp(-2j * np.pi * BAND_FREQ * 40e-9))
    run = run_measure(tmp_path, "sp")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "sp_lg_band.dat: S21's phase turns over 90 degrees between samples" in run.stderr


# noise

def test_noise_pad_loss_and_temperature(tmp_path):
    ngspice("noise_pad.cir", tmp_path)
    for name, temp_c in (("noise_290k.dat", 16.85), ("noise_398k.dat", 125.0)):
        shutil.copy(tmp_path / name, tmp_path / "noise_hg.dat")
        shutil.copy(tmp_path / name, tmp_path / "noise_lg.dat")
        got = figures(tmp_path, "noise", "--temp-c", str(temp_c))
        expected = 10 * math.log10(1 + 3 * (temp_c + 273.15) / 290)
        print(name, got, expected)
        for figure in ("nf_hg_max_db", "nf_hg_4g_db", "nf_lg_max_db", "nf_lg_4g_db"):
            assert got[figure] == pytest.approx(expected, abs=0.01)


def test_noise_temperature_from_environment(tmp_path):
    (freq, inoise), _ = write_noise_ranges(tmp_path, True, temp_k=398.15)
    got = figures(tmp_path, "noise", env={"SIGNOFF_TEMP": "125"})
    worst = inoise[freq <= 4.8e9 + 1e6].max()
    assert got["nf_hg_max_db"] == pytest.approx(noise_figure_db(worst, 398.15), abs=1e-4)
    run = run_measure(tmp_path, "noise")
    assert run.returncode != 0 and run.stdout == ""


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_noise_worst_at_either_end(tmp_path, rising):
    sweeps = write_noise_ranges(tmp_path, rising)
    got = figures(tmp_path, "noise", "--temp-c", str(300 - 273.15))
    for mode, (freq, inoise), mode_rising in zip(("hg", "lg"), sweeps, (rising, not rising)):
        edge = 4.8e9 if mode_rising else 3.1e9
        worst = noise_figure_db(inoise[np.isclose(freq, edge)][0], 300.0)
        at_4g = noise_figure_db(inoise[np.isclose(freq, 4e9)][0], 300.0)
        print(mode, got, worst, at_4g)
        assert got[f"nf_{mode}_max_db"] == pytest.approx(worst, abs=1e-4)
        assert got[f"nf_{mode}_4g_db"] == pytest.approx(at_4g, abs=1e-4)


def test_noise_in_squared_units_fails(tmp_path):
    freq = np.arange(31, 49) * 0.1e9
    write_noise(tmp_path, True, mode="lg")
    write_wrdata(tmp_path / "noise_hg.dat", "frequency", freq,
                 [("inoise_spectrum", np.full(freq.size, 4 * 4 * BOLTZMANN * 290 * 50))])
    run = run_measure(tmp_path, "noise", "--temp-c", "16.85")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""


def test_kit_resistors_make_thermal_noise(tmp_path):
    log = ngspice("resistor_noise.cir", tmp_path, kit=True)
    resistance = {}
    for line in log.splitlines():
        if line.startswith(("rsil_ohm = ", "rppd_ohm = ")):
            name, value = line.split(" = ")
            resistance[name[:4]] = float(value)
    for name in ("rsil", "rppd"):
        data = np.loadtxt(tmp_path / f"{name}_noise.dat", skiprows=1)
        thermal = 4 * BOLTZMANN * 300.15 * resistance[name]
        ratio = data[:, 1] ** 2 / thermal
        print(name, resistance[name], "ohm, noise / 4kTR:", ratio)
        assert np.all(np.abs(ratio - 1) < 0.03)


# transient gain

def test_tran_thru_and_pad(tmp_path):
    ngspice("tran_pad.cir", tmp_path)
    thru = figures(tmp_path, "tran", "--node", "thru")
    pad = figures(tmp_path, "tran", "--node", "pad")
    print(thru, pad)
    assert thru["gain_hg_db"] == pytest.approx(0, abs=0.02)
    assert pad["gain_hg_db"] == pytest.approx(-PAD_DB, abs=0.02)


def test_tran_uneven_samples(tmp_path):
    write_tran(tmp_path, emf_amplitude(-30))
    got = figures(tmp_path, "tran", "--pin-dbm", "-30")
    print(got)
    assert got["gain_hg_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_tran_coarse_record_fails(tmp_path):
    time = np.arange(0, 5e-9, 25e-12)
    write_wrdata(tmp_path / "tran_hg.dat", "time", time, [("v(rfout)", tone(time, 0.01))])
    run = run_measure(tmp_path, "tran")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""


# loop stability

def exact_margin(zero_ohm):
    freq = np.logspace(5, 10, 1_000_001)
    s = 2j * np.pi * freq
    gate = 1 / (s * 10e-12) + zero_ohm
    branch = 1e3 + gate
    drain = 1 / (1 / 1.5e3 + s * 10e-12 + 1 / branch)
    gain = 25e-3 * drain * gate / branch
    i = np.flatnonzero(np.abs(gain) < 1)[0]
    return 180 + np.degrees(np.angle(gain[i]))


def test_loop_probe_known_answer(tmp_path):
    ngspice("loop_probe.cir", tmp_path)
    got = figures(tmp_path, "loop")
    expected = {"pm_hg_deg": exact_margin(20), "pm_lg_deg": exact_margin(100)}
    print(got, expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1.0)


@pytest.mark.parametrize("phases", [(-160, -130), (-130, -160)], ids=["first worst", "second worst"])
def test_loop_least_margin_of_two_crossings(tmp_path, phases):
    freq = np.logspace(3, 10, 351)
    write_loop(tmp_path, "hg", freq, two_crossing_gain(freq, *phases))
    write_loop(tmp_path, "lg", freq, two_crossing_gain(freq, *reversed(phases)))
    got = figures(tmp_path, "loop")
    print(phases, got)
    assert got["pm_hg_deg"] == pytest.approx(20, abs=0.01)
    assert got["pm_lg_deg"] == pytest.approx(20, abs=0.01)


def test_loop_below_0db_reads_180(tmp_path):
    freq = np.logspace(3, 10, 71)
    write_loop(tmp_path, "hg", freq, 0.5 / (1 + 1j * freq / 1e6))
    write_loop(tmp_path, "lg", freq, 0.9 * np.ones(freq.size))
    got = figures(tmp_path, "loop")
    assert got == {"pm_hg_deg": 180, "pm_lg_deg": 180}


@pytest.mark.parametrize("start, gain", [
    (2e4, lambda freq: 30 / (1 + 1j * freq / 1e6)),
    (1e3, lambda freq: 10 * np.ones(freq.size)),
], ids=["starts at 20 kHz", "above 0 dB everywhere"])
def test_loop_bad_sweep_fails(tmp_path, start, gain):
    freq = np.logspace(np.log10(start), 10, 101)
    write_loop(tmp_path, "hg", freq, gain(freq))
    write_loop(tmp_path, "lg", freq, 0.5 * np.ones(freq.size))
    run = run_measure(tmp_path, "loop")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""


# compression

def tanh_input_1db(gain, saturation):
    # bisect the EMF amplitude where the fundamental of tanh is 1 dB short
    angle = (np.arange(100_000) + 0.5) * 2 * np.pi / 100_000
    def compression(emf):
        out = saturation * np.tanh(gain * emf * np.sin(angle) / saturation)
        return 20 * np.log10(gain * emf / (2 * np.mean(out * np.sin(angle))))
    low, high = 1e-6, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if compression(middle) < 1 else (low, middle)
    return 10 * math.log10(low ** 2 / (8 * 50) / 1e-3)


P1DB_START = {"hg": -55, "lg": -45}
P1DB_STEPS = ["--t0", "1e-9", "--tstep", "3e-9", "--p-start-hg", "-55", "--p-start-lg", "-45",
              "--p-step", "0.5", "--n-steps", "50"]


def write_p1db(directory, gain, saturation, mode="lg", start=P1DB_START):
    time = uneven_time(1e-9 + 50 * 3e-9, 5e-12)
    step = np.clip(np.floor((time - 1e-9) / 3e-9), 0, 49)
    emf = tone(time, emf_amplitude(start[mode] + 0.5 * step))
    write_wrdata(directory / f"p1db_{mode}.dat", "time", time,
                 [("v(rfout)", saturation * np.tanh(gain * emf / saturation))])


# each range's own 1 dB point must come out, and the delta is low gain's less high gain's, in
# either order; each sweep starts about 20 dB below its own 1 dB point, as the bench's do
@pytest.mark.parametrize("cases, start", [
    ({"hg": (8.0, 0.15), "lg": (2.0, 0.1)}, {"hg": -55, "lg": -45}),
    ({"hg": (8.0, 0.4), "lg": (2.0, 0.03)}, {"hg": -45, "lg": -55}),
], ids=["low gain later", "low gain earlier"])
def test_p1db_tanh(tmp_path, cases, start):
    for mode, (gain, saturation) in cases.items():
        write_p1db(tmp_path, gain, saturation, mode, start)
    steps = P1DB_STEPS.copy()
    steps[steps.index("--p-start-hg") + 1] = str(start["hg"])
    steps[steps.index("--p-start-lg") + 1] = str(start["lg"])
    got = figures(tmp_path, "p1db", *steps)
    expected = {mode: tanh_input_1db(*cases[mode]) for mode in cases}
    print(got, "expected", expected)
    for mode in cases:
        assert got[f"ip1db_{mode}_dbm"] == pytest.approx(expected[mode], abs=0.2)
    assert got["ip1db_delta_db"] == pytest.approx(expected["lg"] - expected["hg"], abs=0.3)


@pytest.mark.parametrize("linear", ["hg", "lg"])
def test_p1db_without_compression_fails(tmp_path, linear):
    for mode in ("hg", "lg"):
        write_p1db(tmp_path, 2.0, 30.0 if mode == linear else 0.1, mode)
    run = run_measure(tmp_path, "p1db", *P1DB_STEPS)
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""


# range settling

SETTLE_EDGES = (5e-9, 45e-9)
SETTLE_STOP = 85e-9
SETTLE_HG = 0.025
SETTLE_LG = SETTLE_HG / 4


def band_entry(tau, ratio, band_db=0.5):
    # an envelope final * (1 + (ratio - 1) exp(-t / tau)) enters the band at this t
    edge = 10 ** (band_db / 20) - 1 if ratio > 1 else 1 - 10 ** (-band_db / 20)
    return tau * math.log(abs(ratio - 1) / edge)


def write_settle(directory, tau_down, tau_up, ripple=0.0, stop=SETTLE_STOP, step=10e-12, early=0.0):
    down, up = np.array(SETTLE_EDGES) - early
    time = uneven_time(stop, step)
    envelope = np.full(time.size, SETTLE_HG)
    low = (time >= down) & (time < up)
    envelope[low] = SETTLE_LG + (SETTLE_HG - SETTLE_LG) * np.exp(-(time[low] - down) / tau_down)
    high = time >= up
    envelope[high] = SETTLE_HG + (SETTLE_LG - SETTLE_HG) * np.exp(-(time[high] - up) / tau_up)
    envelope[low] *= 1 + ripple * np.sin(2 * np.pi * 50e6 * time[low])

    # 100 ps RANGE edges centred on each edge time
    down, up = SETTLE_EDGES
    corners = [0, down - 50e-12, down + 50e-12, up - 50e-12, up + 50e-12, max(stop, up + 1e-9)]
    drive = np.interp(time, corners, [1.2, 1.2, 0, 0, 1.2, 1.2])
    write_wrdata(directory / "settle.dat", "time", time,
                 [("v(rfout)", tone(time, 1.0) * envelope), ("v(range_src)", drive)])


# each direction's answer, and the worse of the two whichever it is
@pytest.mark.parametrize("tau_down, tau_up", [(3e-9, 1e-9), (1e-9, 4e-9)],
                         ids=["high to low slower", "low to high slower"])
def test_settle_exponential(tmp_path, tau_down, tau_up):
    write_settle(tmp_path, tau_down, tau_up)
    got = figures(tmp_path, "settle")
    expected = {"range_hg_lg_ns": 1e9 * band_entry(tau_down, 4.0),
                "range_lg_hg_ns": 1e9 * band_entry(tau_up, 0.25)}
    expected["range_ns"] = max(expected.values())
    print(got, "expected", expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=0.3)


# the output jumps as the drive leaves its level, so the period before the next edge is cut off
def test_settle_output_ahead_of_the_crossing(tmp_path):
    write_settle(tmp_path, 3e-9, 20e-12, early=50e-12)
    got = figures(tmp_path, "settle")
    print(got)
    assert got["range_hg_lg_ns"] == pytest.approx(1e9 * band_entry(3e-9, 4.0) - 0.05, abs=0.3)
    assert got["range_lg_hg_ns"] <= 0.3


@pytest.mark.parametrize("tau_down, ripple, reason", [
    (30e-9, 0.0, "must hold over the last half"),
    (1e-9, 0.15, "must hold over the last half"),
], ids=["slow tail", "ripple that never dies"])
def test_settle_unsettled_fails(tmp_path, tau_down, ripple, reason):
    write_settle(tmp_path, tau_down, 1e-9, ripple)
    run = run_measure(tmp_path, "settle")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert reason in run.stderr


def test_settle_needs_both_edges(tmp_path):
    write_settle(tmp_path, 1e-9, 1e-9, stop=40e-9)
    run = run_measure(tmp_path, "settle")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "RANGE edges" in run.stderr


def test_settle_coarse_record_fails(tmp_path):
    write_settle(tmp_path, 1e-9, 1e-9, step=25e-12)
    run = run_measure(tmp_path, "settle")
    print(run.stderr.strip())
    assert run.returncode != 0 and run.stdout == ""
    assert "1/20 period" in run.stderr


# broken inputs

def valid_sp(directory):
    write_sp(directory, "hg", True)
    write_sp(directory, "lg", False)
    return ["sp"], "sp_lg.dat", "S_2_1"


def valid_sp_band(directory):
    valid_sp(directory)
    return ["sp"], "sp_hg_band.dat", "S_2_1"


def valid_noise(directory):
    write_noise_ranges(directory, True)
    return ["noise", "--temp-c", "27"], "noise_lg.dat", "inoise_spectrum"


def valid_tran(directory):
    write_tran(directory)
    return ["tran"], "tran_hg.dat", "v(rfout)"


def valid_loop(directory):
    freq = np.logspace(3, 10, 141)
    for mode in ("hg", "lg"):
        write_loop(directory, mode, freq, 30 / (1 + 1j * freq / 1e6) / (1 + 1j * freq / 1e8))
    return ["loop"], "loop_lg_i.dat", "i(vloop)"


def valid_p1db(directory):
    write_p1db(directory, 8.0, 0.15, "hg")
    write_p1db(directory, 2.0, 0.1)
    return ["p1db", *P1DB_STEPS], "p1db_hg.dat", "v(rfout)"


def valid_settle(directory):
    write_settle(directory, 1e-9, 1e-9)
    return ["settle"], "settle.dat", "v(rfout)"


def valid_settle_drive(directory):
    write_settle(directory, 1e-9, 1e-9)
    return ["settle"], "settle.dat", "v(range_src)"


def break_input(path, vector, fault):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if fault == "missing file":
        path.unlink()
        return
    if fault == "missing vector":
        lines[0] = lines[0].replace(vector, "v(other)" if vector.startswith("v(") else "nothing")
    elif fault == "garbled line":
        half = len(lines[middle]) // 2
        lines[middle] = lines[middle][:half] + "x" + lines[middle][half + 1:]
    elif fault == "short line":
        lines[middle] = lines[middle].rsplit(None, 1)[0]
    elif fault == "nan":
        fields = lines[middle].split()
        fields[-1] = "nan"
        lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("fault", ["missing file", "missing vector", "garbled line", "short line", "nan"])
@pytest.mark.parametrize("valid", [valid_sp, valid_sp_band, valid_noise, valid_tran, valid_loop, valid_p1db,
                                   valid_settle, valid_settle_drive])
def test_broken_input_fails(tmp_path, valid, fault):
    arguments, name, vector = valid(tmp_path)
    assert figures(tmp_path, *arguments)
    break_input(tmp_path / name, vector, fault)
    run = run_measure(tmp_path, *arguments)
    print(arguments[0], fault, "->", run.stderr.strip())
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()


def test_folder_from_environment(tmp_path):
    valid_tran(tmp_path)
    assert "gain_hg_db" in figures(None, "tran", env={"SIGNOFF_DIR": str(tmp_path)})
    run = run_measure(None, "tran")
    assert run.returncode != 0 and run.stdout == ""
