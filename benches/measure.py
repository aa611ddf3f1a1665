"""JONRA bench measurements"""

import argparse
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
SLACK_HZ = 1e6
BAND_HZ = (3.1e9, 4.8e9)
BAND_STEP_HZ = 0.1e9
STEP_HZ = (3.1e9, 3.5e9, 4e9, 4.5e9, 4.8e9)
# 802.15.4 UWB channels 1 to 3, 499.2 MHz wide: group delay on the fine in-band sweep
CHANNEL_HZ = (("3g5", 3494.4e6), ("4g", 3993.6e6), ("4g5", 4492.8e6))
CHANNEL_HALF_HZ = 249.6e6
CHANNEL_STEP_HZ = 10e6
CHANNEL_MIN_POINTS = 8
STABILITY_HZ = (0.1e9, 20e9)
BLOCKER_HZ = (("0g7", 0.70e9, 0.96e9), ("1g7", 1.71e9, 2.17e9), ("2g4", 2.40e9, 2.4835e9),
              ("5g1", 5.15e9, 5.85e9))
LOOP_START_MAX_HZ = 10e3
SAMPLES_PER_PERIOD = 128
MAX_STEP_PERIODS = 1 / 20
SETTLE_BAND_DB = 0.5
MIN_DRIVE_SWING_V = 0.1


def fail(reason):
    raise SystemExit("measure.py: " + reason)


def read_table(directory, name):
    path = os.path.join(directory, name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    if not lines:
        fail(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path}:{number}: {len(fields)} columns under a header of {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
    if len(rows) < 2:
        fail(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path}: the scale column does not rise (more than one sweep?)")
    return {"path": path, "header": header, "data": data}


def scale(table, name):
    if table["header"][0] != name:
        fail(f"{table['path']}: scale is '{table['header'][0]}', not '{name}'")
    return table["data"][:, 0]


def vector(table, name, complex_values=False):
    columns = [j for j, word in enumerate(table["header"]) if j > 0 and word == name.lower()]
    data = table["data"]
    if not columns:
        fail(f"{table['path']}: no vector {name}")
    if complex_values:
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            fail(f"{table['path']}: {name} is not one complex vector in two columns")
        return data[:, columns[0]] + 1j * data[:, columns[1]]
    if len(columns) != 1:
        fail(f"{table['path']}: {name} is not one real vector in one column")
    return data[:, columns[0]]


def band(freq, low, high, path):
    inside = (freq >= low - SLACK_HZ) & (freq <= high + SLACK_HZ)
    points = freq[inside]
    if points.size < 2 or abs(points[0] - low) > SLACK_HZ or abs(points[-1] - high) > SLACK_HZ:
        fail(f"{path}: {low / 1e9:g} to {high / 1e9:g} GHz is not sampled at both ends")
    if np.max(np.diff(points)) > BAND_STEP_HZ * (1 + 1e-6):
        fail(f"{path}: {low / 1e9:g} to {high / 1e9:g} GHz is sampled coarser than 10 points per GHz")
    return inside


# Blocker band edges fall between the sweep's points, so a band needs no sample at its edges, but
# at least one inside and no gap over 100 MHz from edge to edge, or its most gain goes unseen.
def blocker(freq, low, high, path):
    name = f"{low / 1e9:g} to {high / 1e9:g} GHz blocker band"
    inside = (freq >= low - SLACK_HZ) & (freq <= high + SLACK_HZ)
    if not np.any(inside):
        fail(f"{path}: no sample in the {name}")
    if np.max(np.diff(np.concatenate([[low], freq[inside], [high]]))) > BAND_STEP_HZ * (1 + 1e-6):
        fail(f"{path}: the {name} is sampled coarser than 10 points per GHz")
    return inside


# A channel needs samples at both ends and no gap over 10 MHz, or its group delay's spread goes unseen.
def channel(freq, centre, path):
    low, high = centre - CHANNEL_HALF_HZ, centre + CHANNEL_HALF_HZ
    name = f"{centre / 1e6:g} MHz channel ({low / 1e6:g} to {high / 1e6:g} MHz)"
    inside = (freq >= low - SLACK_HZ) & (freq <= high + SLACK_HZ)
    points = freq[inside]
    if points.size < CHANNEL_MIN_POINTS:
        fail(f"{path}: {points.size} samples in the {name}; need {CHANNEL_MIN_POINTS}")
    if abs(points[0] - low) > SLACK_HZ or abs(points[-1] - high) > SLACK_HZ:
        fail(f"{path}: the {name} is not sampled at both ends")
    if np.max(np.diff(points)) > CHANNEL_STEP_HZ * (1 + 1e-6):
        fail(f"{path}: the {name} has a gap over 10 MHz")
    return inside


def span(freq, low, high, path):
    if freq[0] > low + SLACK_HZ or freq[-1] < high - SLACK_HZ:
        fail(f"{path}: sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not reach "
             f"{low / 1e9:g} to {high / 1e9:g} GHz")
    return (freq >= low - SLACK_HZ) & (freq <= high + SLACK_HZ)


def point(freq, target, path):
    nearest = int(np.argmin(np.abs(freq - target)))
    if abs(freq[nearest] - target) > SLACK_HZ:
        fail(f"{path}: no sample within 1 MHz of {target / 1e9:g} GHz")
    return nearest


def db(value):
    return 20 * np.log10(np.abs(value))


# tau = -dphi/domega of the unwrapped phase, by central differences; positive for a lagging phase.
# A step over 90 degrees between samples could unwrap by a whole turn wrong, so it fails.
def group_delay(freq, s21, path):
    phase = np.unwrap(np.angle(s21))
    if np.max(np.abs(np.diff(phase))) > np.pi / 2:
        fail(f"{path}: S21's phase turns over 90 degrees between samples; too coarse to unwrap")
    return -np.gradient(phase, 2 * np.pi * freq)


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


# inoise in V/sqrt(Hz), referred to a source of rsource at temp_k; the source is taken at 290 K
def noise_figure_db(inoise, temp_k, rsource):
    source = 4 * BOLTZMANN * temp_k * rsource
    if np.any(inoise ** 2 < 0.99 * source):
        fail("input noise is below the source resistor's own 4kTR: "
             "not V/sqrt(Hz), or the wrong temperature or source resistance")
    factor = 1 + (inoise ** 2 - source) / (4 * BOLTZMANN * T_REFERENCE * rsource)
    return 10 * np.log10(factor)


def check_tone(options):
    if options.freq <= 0 or options.rload <= 0 or options.periods < 1:
        fail("--freq and --rload must be positive and --periods at least 1")


def fundamental(time, volts, freq, periods, end, path):
    period = 1 / freq
    start = end - periods * period
    if start < time[0] or end > time[-1] + 1e-6 * period:
        fail(f"{path}: {periods} periods ending at {end:g} s do not lie within the record")

    # check the record's step
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), time.size - 1)
    if np.max(np.diff(time[first:last + 1])) > MAX_STEP_PERIODS * period:
        fail(f"{path}: time step near {end:g} s exceeds 1/20 period; limit the transient's step")

    # resample and take the Fourier sum
    count = periods * SAMPLES_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (periods * period / count)
    samples = np.interp(grid, time, volts)
    return 2 * np.abs(np.mean(samples * np.exp(-2j * np.pi * freq * grid)))


def power_gain_db(amplitude, rload, pin_dbm):
    delivered = amplitude ** 2 / (2 * rload)
    available = 1e-3 * 10 ** (pin_dbm / 10)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(delivered / available)


# Tian's probe: Vloop in series with the loop, Iloop into its + node; run v drives Vloop, run i
# drives Iloop, each saving v(node) and i(Vloop). T is positive for negative feedback at DC.
def tian_loop_gain(v_run, i_run):
    (vv, iv), (vi, ii) = v_run, i_run
    q = 2 * (iv * vi - vv * ii) + vv + ii
    return q / (1 - q)


# The least margin over every falling 0 dB crossing; 180 only when the loop gain never reaches
# 0 dB. A sweep from above 10 kHz can miss a crossover far below the band, so it fails.
def phase_margin_deg(freq, gain, path):
    if freq[0] > LOOP_START_MAX_HZ * (1 + 1e-9):
        fail(f"{path}: sweep starts at {freq[0]:g} Hz, above 10 kHz")
    magnitude = np.abs(gain)
    if np.all(magnitude < 1):
        return 180.0
    if magnitude[-1] >= 1:
        fail(f"{path}: loop gain is 0 dB or more at the end of the sweep")

    # interpolate phase at each falling 0 dB crossing
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for i in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        fraction = level[i] / (level[i] - level[i + 1])
        crossing = phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append(180 - abs(crossing))
    return min(margins)


def measure_sp(options):
    s21_at = {}
    worst = {}
    blocker_max = {}
    delay = {}
    spread = {}
    for mode in ("hg", "lg"):
        table = read_table(options.dir, f"sp_{mode}.dat")
        path = table["path"]
        freq = scale(table, "frequency")
        s11, s21, s12, s22 = (vector(table, name, True) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
        inside = band(freq, *BAND_HZ, path)
        stable = span(freq, *STABILITY_HZ, path)
        k, delta = rollett(s11[stable], s12[stable], s21[stable], s22[stable])
        least = int(np.argmin(k))
        reverse = db(s12[stable])
        most = int(np.argmax(reverse))

        s21_at[mode] = {target: db(s21[point(freq, target, path)]) for target in STEP_HZ}
        worst[mode] = {
            "s21_min": np.min(db(s21[inside])),
            "s11_max": np.max(db(s11[inside])),
            "s22_max": np.max(db(s22[inside])),
            "k_min": k[least],
            "k_min_ghz": freq[stable][least] / 1e9,
            "delta_max": np.max(delta),
            "s12_max": reverse[most],
            "s12_max_ghz": freq[stable][most] / 1e9,
            "ripple": np.ptp(db(s21[inside])),
        }
        if mode == "hg":
            blocker_max = {tag: np.max(db(s21[blocker(freq, low, high, path)]))
                           for tag, low, high in BLOCKER_HZ}

        # group delay on the fine sweep: at each channel's centre, and its spread over the channel
        fine = read_table(options.dir, f"sp_{mode}_band.dat")
        fine_freq = scale(fine, "frequency")
        channels = [channel(fine_freq, centre, fine["path"]) for _, centre in CHANNEL_HZ]
        tau = 1e12 * group_delay(fine_freq, vector(fine, "S_2_1", True), fine["path"])
        delay[mode] = np.array([tau[point(fine_freq, centre, fine["path"])] for _, centre in CHANNEL_HZ])
        spread[mode] = max(np.ptp(tau[inside_channel]) for inside_channel in channels)

    step = {target: s21_at["hg"][target] - s21_at["lg"][target] for target in STEP_HZ}
    delay_diff = delay["hg"] - delay["lg"]
    widest = int(np.argmax(np.abs(delay_diff)))
    return [
        ("s21_hg_min_db", worst["hg"]["s21_min"]),
        ("s21_hg_4g_db", s21_at["hg"][4e9]),
        ("s21_lg_4g_db", s21_at["lg"][4e9]),
        ("s11_hg_max_db", worst["hg"]["s11_max"]),
        ("s11_lg_max_db", worst["lg"]["s11_max"]),
        ("step_4g_db", step[4e9]),
        ("step_3g1_db", step[3.1e9]),
        ("step_4g8_db", step[4.8e9]),
        ("s22_hg_max_db", worst["hg"]["s22_max"]),
        ("k_hg_min", worst["hg"]["k_min"]),
        ("k_hg_min_ghz", worst["hg"]["k_min_ghz"]),
        ("k_lg_min", worst["lg"]["k_min"]),
        ("k_lg_min_ghz", worst["lg"]["k_min_ghz"]),
        ("delta_hg_max", worst["hg"]["delta_max"]),
        ("delta_lg_max", worst["lg"]["delta_max"]),
        # positive: the blocker band gets less gain than the band's least
        *((f"reject_{tag}_db", worst["hg"]["s21_min"] - blocker_max[tag]) for tag, _, _ in BLOCKER_HZ),
        ("s12_hg_max_db", worst["hg"]["s12_max"]),
        ("s12_hg_max_ghz", worst["hg"]["s12_max_ghz"]),
        ("s12_lg_max_db", worst["lg"]["s12_max"]),
        ("s12_lg_max_ghz", worst["lg"]["s12_max_ghz"]),
        ("step_3g5_db", step[3.5e9]),
        ("step_4g5_db", step[4.5e9]),
        ("step_band_min_db", min(step.values())),
        ("step_band_max_db", max(step.values())),
        # most less least |S21| over the band
        ("ripple_hg_db", worst["hg"]["ripple"]),
        ("ripple_lg_db", worst["lg"]["ripple"]),
        ("ripple_excess_db", worst["lg"]["ripple"] - worst["hg"]["ripple"]),
        *((f"gd_{mode}_{tag}_ps", delay[mode][j]) for mode in ("hg", "lg")
          for j, (tag, _) in enumerate(CHANNEL_HZ)),
        # high gain's group delay less low gain's, at the channel centre where it is widest
        ("gd_diff_max_ps", abs(delay_diff[widest])),
        ("gd_diff_signed_ps", delay_diff[widest]),
        # most less least group delay within a channel, the widest of the three
        ("gd_var_hg_ps", spread["hg"]),
        ("gd_var_lg_ps", spread["lg"]),
    ]


def measure_noise(options):
    temp_c = options.temp_c if options.temp_c is not None else os.environ.get("SIGNOFF_TEMP")
    try:
        temp_k = float(temp_c) + 273.15
    except (TypeError, ValueError):
        fail("no temperature: give --temp-c or set SIGNOFF_TEMP")
    figures = []
    for mode in ("hg", "lg"):
        table = read_table(options.dir, f"noise_{mode}.dat")
        freq = scale(table, "frequency")
        inoise = vector(table, "inoise_spectrum")
        inside = band(freq, *BAND_HZ, table["path"])
        nf = noise_figure_db(inoise, temp_k, options.rsource)
        figures += [(f"nf_{mode}_max_db", np.max(nf[inside])),
                    (f"nf_{mode}_4g_db", nf[point(freq, 4e9, table["path"])])]
    return figures


def measure_tran(options):
    check_tone(options)
    table = read_table(options.dir, "tran_hg.dat")
    time = scale(table, "time")
    volts = vector(table, f"v({options.node})")
    amplitude = fundamental(time, volts, options.freq, options.periods, time[-1], table["path"])
    return [("gain_hg_db", power_gain_db(amplitude, options.rload, options.pin_dbm))]


def measure_loop(options):
    margins = []
    for mode in ("hg", "lg"):
        tables = [read_table(options.dir, f"loop_{mode}_{run}.dat") for run in ("v", "i")]
        (freq, *v_run), (freq_i, *i_run) = [
            (scale(table, "frequency"),
             vector(table, f"v({options.node})", True),
             vector(table, f"i({options.source})", True)) for table in tables]
        if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9, atol=0):
            fail(f"loop_{mode}_v.dat and loop_{mode}_i.dat have different sweeps")
        gain = tian_loop_gain(v_run, i_run)
        margins.append((f"pm_{mode}_deg", phase_margin_deg(freq, gain, tables[0]["path"])))
    return margins


def input_1db_dbm(options, mode, p_start):
    table = read_table(options.dir, f"p1db_{mode}.dat")
    time = scale(table, "time")
    volts = vector(table, f"v({options.node})")

    # measure each step's gain
    powers = p_start + options.p_step * np.arange(options.n_steps)
    gains = np.array([
        power_gain_db(fundamental(time, volts, options.freq, options.periods,
                                  options.t0 + (k + 1) * options.tstep, table["path"]),
                      options.rload, power)
        for k, power in enumerate(powers)])
    if not np.all(np.isfinite(gains)):
        fail(f"{table['path']}: a step has no fundamental")

    # interpolate the 1 dB point
    compression = gains[0] - gains
    fallen = np.flatnonzero(compression >= 1)
    if fallen.size == 0:
        fail(f"{table['path']}: gain falls at most {np.max(compression):.2f} dB; no 1 dB point")
    k = fallen[0]
    fraction = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return powers[k - 1] + fraction * options.p_step


def measure_p1db(options):
    check_tone(options)
    if options.n_steps < 2 or options.p_step <= 0 or options.tstep <= 0:
        fail("need --n-steps of 2 or more, and positive --p-step and --tstep")
    if options.periods / options.freq > options.tstep:
        fail("--periods do not fit in one step")
    high = input_1db_dbm(options, "hg", options.p_start_hg)
    low = input_1db_dbm(options, "lg", options.p_start_lg)
    return [("ip1db_hg_dbm", high), ("ip1db_lg_dbm", low), ("ip1db_delta_db", low - high)]


# Period k ends k + 1 periods after start; every period lies wholly inside start to stop.
def envelope(time, volts, freq, start, stop, path):
    period = 1 / freq
    count = int(np.floor((stop - start) / period + 1e-6))
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.array([fundamental(time, volts, freq, 1, end, path) for end in ends])
    return ends, amplitudes


# RANGE high is high gain, so a falling drive is the high-to-low edge. Each edge is its
# mid-swing crossing; the drive leaves its level earlier, and the output moves with it at once.
def range_edges(time, drive, path):
    low, high = np.min(drive), np.max(drive)
    swing = high - low
    if swing < MIN_DRIVE_SWING_V:
        fail(f"{path}: the RANGE drive swings {swing:.3g} V; no edge")
    above = drive > low + swing / 2
    edges = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (low + swing / 2 - drive[i]) / (drive[i + 1] - drive[i])
        level = high if above[i] else low
        resting = np.flatnonzero(np.abs(drive[:i + 1] - level) <= 0.05 * swing)
        leaves = time[resting[-1]] if resting.size else time[0]
        crossing = time[i] + fraction * (time[i + 1] - time[i])
        edges.append((crossing, "hg_lg" if above[i] else "lg_hg", leaves))
    if sorted(direction for _, direction, _ in edges) != ["hg_lg", "lg_hg"]:
        fail(f"{path}: {len(edges)} RANGE edges; the record needs one falling and one rising")
    return edges


# Settled means inside the band over at least the last half of the direction's record, so the
# envelope has held for as long as it took to get there and the final value can be trusted.
def settling_time(ends, amplitudes, edge, stop, options, path, direction):
    if ends.size < 2 * options.final_periods:
        fail(f"{path}: {ends.size} periods after the {direction} edge; need {2 * options.final_periods}")
    final = np.mean(amplitudes[-options.final_periods:])
    if not final > 0:
        fail(f"{path}: no tone after the {direction} edge")
    off = np.flatnonzero(np.abs(db(amplitudes / final)) > options.band_db)
    settle = ends[off[-1]] - edge if off.size else 0.0
    if settle > (stop - edge) / 2:
        fail(f"{path}: after the {direction} edge the envelope leaves the {options.band_db:g} dB "
             f"band at {settle * 1e9:.3g} ns of {(stop - edge) * 1e9:.3g} ns; "
             f"it must hold over the last half")
    return settle


def measure_settle(options):
    if options.freq <= 0 or options.band_db <= 0 or options.final_periods < 1:
        fail("--freq and --band-db must be positive and --final-periods at least 1")
    table = read_table(options.dir, "settle.dat")
    path = table["path"]
    time = scale(table, "time")
    volts = vector(table, f"v({options.node})")
    drive = vector(table, f"v({options.drive})")

    # settle each direction until the drive leaves for the next edge, or the record ends
    edges = range_edges(time, drive, path)
    stops = [leaves for _, _, leaves in edges[1:]] + [time[-1]]
    settle = {}
    for (edge, direction, _), stop in zip(edges, stops):
        ends, amplitudes = envelope(time, volts, options.freq, edge, stop, path)
        settle[direction] = settling_time(ends, amplitudes, edge, stop, options, path, direction)
    return [("range_hg_lg_ns", 1e9 * settle["hg_lg"]),
            ("range_lg_hg_ns", 1e9 * settle["lg_hg"]),
            ("range_ns", 1e9 * max(settle.values()))]


def report(figures):
    for name, value in figures:
        if not np.isfinite(value):
            fail(f"{name} is not a finite number ({value})")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def parse(arguments):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the data files (default $SIGNOFF_DIR)")
    parser = argparse.ArgumentParser(description="JONRA bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("sp", parents=[common],
                        help="S-parameters, K with its frequency, delta, and group delay in the channels")

    noise = commands.add_parser("noise", parents=[common], help="noise figure over the band, both ranges")
    noise.add_argument("--temp-c", type=float, default=None,
                       help="simulation temperature in C (default $SIGNOFF_TEMP)")
    noise.add_argument("--rsource", type=float, default=50.0)

    tran = commands.add_parser("tran", parents=[common], help="transient gain of one tone")
    tran.add_argument("--pin-dbm", type=float, default=-40.0)

    loop = commands.add_parser("loop", parents=[common], help="phase margin by Tian's method")
    loop.add_argument("--node", default="loopx")
    loop.add_argument("--source", default="vloop")

    p1db = commands.add_parser("p1db", parents=[common], help="input 1 dB compression point, both ranges")
    p1db.add_argument("--t0", type=float, required=True)
    p1db.add_argument("--tstep", type=float, required=True)
    p1db.add_argument("--p-start-hg", type=float, required=True)
    p1db.add_argument("--p-start-lg", type=float, required=True)
    p1db.add_argument("--p-step", type=float, required=True)
    p1db.add_argument("--n-steps", type=int, required=True)

    settle = commands.add_parser("settle", parents=[common],
                                 help="output envelope settling after each RANGE edge")
    settle.add_argument("--drive", default="range_src", help="node of the RANGE drive")
    settle.add_argument("--band-db", type=float, default=SETTLE_BAND_DB)
    settle.add_argument("--final-periods", type=int, default=16,
                        help="periods at the end of each direction that set its final value")

    for command in (tran, p1db, settle):
        command.add_argument("--node", default="rfout")
        command.add_argument("--freq", type=float, default=4e9)
    for command in (tran, p1db):
        command.add_argument("--rload", type=float, default=50.0)
        command.add_argument("--periods", type=int, default=8)

    options = parser.parse_args(arguments)
    if not options.dir:
        fail("no data folder: give --dir or set SIGNOFF_DIR")
    return options


def main(arguments):
    options = parse(arguments)
    measures = {"sp": measure_sp, "noise": measure_noise, "tran": measure_tran,
                "loop": measure_loop, "p1db": measure_p1db, "settle": measure_settle}
    report(measures[options.command](options))


if __name__ == "__main__":
    main(sys.argv[1:])
