"""Tests for scripts/rf_netlist.py"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "scripts" / "rf_netlist.py"
CASES = ROOT / "tests" / "cases"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# the fingers case: name of each instance, nets, model, w, l, ad, as, pd, ps (um, pF) and ng
NMOS, PMOS = MOS_MODELS
FINGERS = {
    "X1": (("n1", "g1", "vss", "vss"), NMOS, 2, 0.13, 0.5, 0.7, 2.5, 3.5, 1),
    "X2": (("n2", "g2", "vss", "vss"), NMOS, 6, 0.13, 2, 4, 8, 10, 2),
    "X4": (("n3", "g3", "vdd", "vdd"), PMOS, 12, 0.2, 4.5, 7.5, 18, 21, 3),
    "X7": (("n4", "g4", "vss", "vss"), NMOS, 20, 0.13, 8, 12, 32, 36, 4),
    # seven fingers: the first three, then the last four (ad of finger k is k pF)
    "X8": (("n7", "g7", "vss", "vss"), NMOS, 3, 0.13, 6, 36, 6, 66, 3),
    "X14": (("n7", "g7", "vss", "vss"), NMOS, 4, 0.13, 22, 62, 22, 102, 4),
    "X18": (("n5", "g5", "vss", "vss"), NMOS, 2.5, 0.13, 1.25, 3.75, 6.25, 8.75, 5),
    "X23": (("n3", "g3", "vdd", "vdd"), PMOS, 4, 0.5, 1.5, 2.5, 6, 7, 1),
    "X24": (("n2", "g2", "vss", "vss"), NMOS, 6, 0.13, 1, 2, 4, 5, 1),
}

# the swapped case: each group oriented as its first finger, a swapped finger's ad counted in as
SWAPPED = {
    "X1": (("d", "g1", "s", "vss"), NMOS, 30, 0.13, 121, 212, 343, 434, 3),
    "X4": (("s", "g2", "d", "vss"), NMOS, 30, 0.13, 221, 112, 443, 334, 3),
}


# helpers

def run_writer(source, output, *options):
    command = [sys.executable, str(WRITER), str(source), str(output), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=60)


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text)
    assert match, f"'{text}' is not a number this test reads"
    return float(match.group(1)) * SCALE[match.group(2)]


def logical(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def is_mos(line):
    words = line.split()
    return len(words) > 5 and words[5] in MOS_MODELS


def instances(text):
    """Every MOS instance: name -> (nets, model, parameters as text)."""
    found = {}
    for line in logical(text):
        if is_mos(line):
            words = line.split()
            parameters = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                assert key not in parameters, f"{key} twice in '{line}'"
                parameters[key] = value
            found[words[0]] = (tuple(words[1:5]), words[5], parameters)
    return found


def regrouped(tmp_path, case, *options):
    output = tmp_path / "out" / "core.spice"
    run = run_writer(CASES / case, output, *options)
    assert run.returncode == 0, run.stderr
    print(run.stdout.strip())
    return output.read_text()


def check(found, expected):
    assert list(found) == list(expected)
    for name, (nets, model, w, l, ad, as_, pd, ps, ng) in expected.items():
        got_nets, got_model, parameters = found[name]
        print(name, " ".join(got_nets), got_model, parameters)
        assert got_nets == nets, name
        assert got_model == model, name
        assert number(parameters["w"]) == pytest.approx(w * 1e-6, rel=1e-9), name
        assert number(parameters["l"]) == pytest.approx(l * 1e-6, rel=1e-9), name
        assert number(parameters["ad"]) == pytest.approx(ad * 1e-12, rel=1e-9), name
        assert number(parameters["as"]) == pytest.approx(as_ * 1e-12, rel=1e-9), name
        assert number(parameters["pd"]) == pytest.approx(pd * 1e-6, rel=1e-9), name
        assert number(parameters["ps"]) == pytest.approx(ps * 1e-6, rel=1e-9), name
        assert parameters["ng"] == str(ng), name
        assert parameters["rfmode"] == "1", name
        assert parameters["pre_layout"] == "0", name
        assert "m" not in parameters and "nf" not in parameters, name


def totals(text):
    """w and the four areas summed over every MOS, per gate net."""
    sums = {}
    for nets, _, parameters in instances(text).values():
        row = sums.setdefault(nets[1], [0.0] * 5)
        for index, key in enumerate(("w", "ad", "as", "pd", "ps")):
            row[index] += number(parameters[key])
    return sums


# grouping

def test_finger_groups(tmp_path):
    text = regrouped(tmp_path, "rf_netlist_fingers.spice")
    check(instances(text), FINGERS)
    assert "24 MOS fingers as 9 instances" in text.splitlines()[0]


def test_swapped_finger(tmp_path):
    text = regrouped(tmp_path, "rf_netlist_swapped.spice")
    check(instances(text), SWAPPED)


@pytest.mark.parametrize("case", ["rf_netlist_fingers.spice", "rf_netlist_swapped.spice"])
def test_sizes_and_areas_kept(tmp_path, case):
    source = (CASES / case).read_text()
    text = regrouped(tmp_path, case)
    before, after = totals(source), totals(text)
    print("per gate, w ad as pd ps:", after)
    assert list(after) == list(before)
    for gate in before:
        # ad and as trade places in a swapped finger, so their sum is what is kept
        w, ad, as_, pd, ps = after[gate]
        assert w == pytest.approx(before[gate][0], rel=1e-9), gate
        assert ad + as_ == pytest.approx(before[gate][1] + before[gate][2], rel=1e-9), gate
        assert pd + ps == pytest.approx(before[gate][3] + before[gate][4], rel=1e-9), gate


@pytest.mark.parametrize("case", ["rf_netlist_fingers.spice", "rf_netlist_swapped.spice"])
def test_other_lines_unchanged(tmp_path, case):
    source = (CASES / case).read_text()
    text = regrouped(tmp_path, case)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by scripts/rf_netlist.py")

    # every line but the MOS as written, in order, continuations included
    kept = [line for line in source.splitlines() if not is_mos(line)]
    assert [line for line in lines[1:] if not is_mos(line)] == kept

    # every MOS line on the RF card, once
    mos = [line for line in logical(text) if is_mos(line)]
    print(len(mos), "MOS lines,", len(kept), "other lines")
    assert mos and all(line.split().count("rfmode=1") == 1 for line in mos)
    assert all(line.split()[0].startswith("X") for line in mos)


# the options that other scripts use

def test_one_instance_a_finger(tmp_path):
    found = instances(regrouped(tmp_path, "rf_netlist_fingers.spice", "--group", "1"))
    source = instances((CASES / "rf_netlist_fingers.spice").read_text())
    assert list(found) == list(source)
    for name, (nets, model, parameters) in found.items():
        assert (nets, model) == source[name][:2]
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            assert number(parameters[key]) == pytest.approx(number(source[name][2][key]), rel=1e-9)
        assert parameters["ng"] == "1" and parameters["rfmode"] == "1"


def test_one_instance_a_device_on_baseband(tmp_path):
    text = regrouped(tmp_path, "rf_netlist_fingers.spice", "--group", "0", "--baseband")
    found = instances(text)
    assert list(found) == ["X1", "X2", "X4", "X7", "X8", "X18", "X23", "X24"]
    seven = found["X8"][2]
    print("X8", seven)
    assert seven["ng"] == "7"
    assert number(seven["w"]) == pytest.approx(7e-6, rel=1e-9)
    assert number(seven["ad"]) == pytest.approx(28e-12, rel=1e-9)
    assert number(seven["as"]) == pytest.approx(98e-12, rel=1e-9)
    assert "rfmode" not in text


# refused inputs: nothing written, and an old output removed

@pytest.mark.parametrize("case, reason", [
    ("rf_netlist_unparsable.spice", "cannot parse the MOS line"),
    ("rf_netlist_ng.spice", "already has ng=3"),
    ("rf_netlist_m.spice", "already has m=2"),
    ("rf_netlist_nomos.spice", "no sg13_lv_nmos or sg13_lv_pmos instance"),
    ("rf_netlist_missing.spice", "cannot read"),
])
def test_refused(tmp_path, case, reason):
    assert (CASES / case).exists() == (case != "rf_netlist_missing.spice")
    output = tmp_path / "core.spice"
    output.write_text("* an old output\n")
    run = run_writer(CASES / case, output)
    print(case, "->", run.stderr.strip())
    assert run.returncode != 0
    assert reason in run.stderr
    assert "nothing written" in run.stderr
    assert run.stdout == ""
    assert list(tmp_path.iterdir()) == []
