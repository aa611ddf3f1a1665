"""JONRA model bench"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY_HZ = 4e9
SLACK_HZ = 1e6
MODES = ("hg", "lg")
MODEL_SOURCES = ("model/jonra_rnm.sv", "model/jonra_rnm_tone.sv")
# MOS card: the prefix of its parameter files in model/
CARDS = {"baseband": "jonra_params_", "rf": "jonra_params_rf_"}

# the sp bench's fixture and ports, swept only about 4 GHz; the header holds vdd and the options
DECK = """\
* JONRA model bench: S21 at 4 GHz on the transistors, both ranges
.include {header}
.include {netlist}
.include {root}/netlist/jonra_ind.spice
.include {root}/netlist/jonra_top.spice
.include {root}/benches/fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

vdd vdd_src 0 {{vdd}}
vrange range_src 0 {{vdd}}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
op
let idd_ma = -1000*i(vdd)
print idd_ma
sp lin 3 3.9G 4.1G
wrdata model_sp_hg.dat S_2_1

* low gain
alter vrange dc=0
op
let idd_lg_ma = -1000*i(vdd)
print idd_lg_ma
sp lin 3 3.9G 4.1G
wrdata model_sp_lg.dat S_2_1
.endc
.end
"""


class BenchError(Exception):
    """A run that gives no figure."""


def read_s21(path, frequency=FREQUENCY_HZ):
    """Complex S21 at one frequency from an ngspice wrdata table (frequency, S_2_1 re, S_2_1 im)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")

    # find the two columns of S_2_1
    header = [word.lower() for word in lines[0].split()]
    columns = [j for j, word in enumerate(header) if word == "s_2_1"]
    if header[0] != "frequency" or len(columns) != 2 or columns[1] != columns[0] + 1:
        raise BenchError(f"{path}: header is not frequency and one complex S_2_1")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} columns under a header of {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if not rows:
        raise BenchError(f"{path} holds no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds NaN or infinite values")

    # take the sample at the frequency
    nearest = int(np.argmin(np.abs(data[:, 0] - frequency)))
    if abs(data[nearest, 0] - frequency) > SLACK_HZ:
        raise BenchError(f"{path}: no sample within 1 MHz of {frequency / 1e9:g} GHz")
    return complex(data[nearest, columns[0]], data[nearest, columns[1]])


def db(value):
    """Magnitude in dB of a voltage ratio."""
    magnitude = abs(value)
    if not magnitude > 0 or not math.isfinite(magnitude):
        raise BenchError(f"S21 of {value} has no finite dB value")
    return 20 * math.log10(magnitude)


def read_model_log(text):
    """model_s21_hg_db and model_s21_lg_db from the tone harness's output."""
    figures = {}
    for mode in MODES:
        name = f"model_s21_{mode}_db"
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the model printed {name} {len(values)} times, not once")
        try:
            figures[mode] = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = '{values[0]}' is not a number") from None
        if not math.isfinite(figures[mode]):
            raise BenchError(f"{name} = {values[0]} is not finite")
    return figures


def read_supply(text):
    """Supply current in mA at each range's operating point, from the ngspice log."""
    currents = []
    for name in ("idd_ma", "idd_lg_ma"):
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"ngspice printed {name} {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = '{values[0]}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {values[0]} is not finite")
        currents.append((name, value))
    return currents


def error_db(model, transistors):
    """|model - transistors| in dB."""
    error = abs(model - transistors)
    if not math.isfinite(error):
        raise BenchError(f"no finite error between {model} and {transistors}")
    return error


def figures(transistors, model):
    """The printed figures from S21 in dB of each range, both dicts keyed by mode."""
    return ([(f"s21_{mode}_err_db", error_db(model[mode], transistors[mode])) for mode in MODES]
            + [(f"s21_{mode}_4g_db", transistors[mode]) for mode in MODES]
            + [(f"model_s21_{mode}_db", model[mode]) for mode in MODES])


def run(command, directory, log):
    """Run a command in a folder, its output to a log; return the output."""
    try:
        done = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    text = done.stdout + done.stderr
    with open(os.path.join(directory, log), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited {done.returncode} (see {log}):\n{tail}")
    return text


def transistor_s21(directory, header, netlist):
    """S21 in dB at 4 GHz in both ranges and the supply currents, from one ngspice run on the
    extracted core."""
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise BenchError(f"no file '{path}' from signoff")
    deck = os.path.join(directory, "model_sp.spice")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, root=ROOT))

    # remove old tables, so a failed run leaves none
    for mode in MODES:
        table = os.path.join(directory, f"model_sp_{mode}.dat")
        if os.path.exists(table):
            os.remove(table)

    # any error line voids the run, even where ngspice exits 0
    text = run(["ngspice", "-b", deck], directory, "model_sp.log")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError("ngspice reported: " + "; ".join(errors[:5]))
    s21 = {mode: db(read_s21(os.path.join(directory, f"model_sp_{mode}.dat"))) for mode in MODES}
    return s21, read_supply(text)


def parameter_file(corner, card="baseband"):
    """The committed parameter file of a corner and MOS card."""
    if card not in CARDS:
        raise BenchError(f"no MOS card '{card}'; one of {', '.join(CARDS)}")
    parameters = os.path.join(ROOT, "model", f"{CARDS[card]}{corner}.svh")
    if not os.path.isfile(parameters):
        raise BenchError(f"no parameter file {parameters} for the {card} card at {corner}; "
                         "make model-params writes it")
    return parameters


def model_s21(directory, corner, card="baseband"):
    """S21 in dB of the model with the committed parameters of the corner and card, both ranges."""
    parameters = parameter_file(corner, card)
    sources = [parameters] + [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    binary = os.path.join(directory, "model_tone.vvp")
    if os.path.exists(binary):
        os.remove(binary)
    run(["iverilog", "-g2012", "-o", binary] + sources, directory, "model_iverilog.log")
    return read_model_log(run(["vvp", "-n", binary], directory, "model_vvp.log"))


def main(arguments):
    parser = argparse.ArgumentParser(description="JONRA model against the transistors at 4 GHz")
    parser.add_argument("--card", choices=sorted(CARDS), default="baseband",
                        help="MOS card whose parameter files the model takes")
    options = parser.parse_args(arguments)
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        directory = os.environ.get("SIGNOFF_DIR")
        if not corner or not directory:
            raise BenchError("SIGNOFF_CORNER and SIGNOFF_DIR must be set")

        # the model first: a missing parameter file needs no simulation
        model = model_s21(directory, corner, options.card)
        transistors, supply = transistor_s21(directory, os.environ.get("SIGNOFF_HEADER"),
                                             os.environ.get("SIGNOFF_NETLIST"))
        results = figures(transistors, model) + supply
    except BenchError as error:
        sys.exit(f"model.py: {error}")
    for name, value in results:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
