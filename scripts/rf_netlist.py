"""JONRA RF-card netlist"""

import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUP = 3
SIZES = ("w", "l")
AREAS = ("ad", "as", "pd", "ps")
REFUSED = ("ng", "m", "nf", "rfmode")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$")
PRINTED = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))


class NetlistError(Exception):
    """An input that the writer refuses."""


def value(text, where):
    """A SPICE number with an optional scale suffix and no unit."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def printed(number):
    """A number with the largest scale suffix that keeps it at 1 or more."""
    if number == 0:
        return "0"
    scale, suffix = PRINTED[0]
    for candidate, name in PRINTED:
        if abs(number) >= candidate:
            scale, suffix = candidate, name
    return f"{number / scale:.6g}{suffix}"


def logical_lines(text):
    """(first physical line number, logical line, physical lines) with '+' continuations joined."""
    lines = []
    for number, physical in enumerate(text.splitlines(), start=1):
        if physical.startswith("+") and lines:
            first, joined, raw = lines[-1]
            lines[-1] = (first, joined + " " + physical[1:], raw + [physical])
        else:
            lines.append((number, physical, [physical]))
    return lines


def parse_mos(line, where):
    """A MOS instance line: name, drain, gate, source, bulk, model and its parameters in order."""
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MOS_MODELS or not words[0].lower().startswith("x"):
        raise NetlistError(f"{where}: cannot parse the MOS line '{line.strip()[:80]}'")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or not key or not text:
            raise NetlistError(f"{where}: '{word}' is not name=value in '{line.strip()[:80]}'")
        if key in parameters:
            raise NetlistError(f"{where}: {key} given twice")
        parameters[key] = text
    for key in REFUSED:
        if key in parameters:
            raise NetlistError(f"{where}: {name} already has {key}={parameters[key]}; "
                               "the input must be Magic's one-finger instances")
    for key in SIZES + AREAS:
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}")
    numbers = {key: value(parameters[key], where) for key in SIZES + AREAS}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters, "numbers": numbers}


def group_key(device):
    """Fingers that share model, gate, drain/source pair, bulk, size and other parameters."""
    others = tuple(sorted((key, text) for key, text in device["parameters"].items()
                          if key not in SIZES + AREAS))
    return (device["model"].lower(), device["gate"], frozenset((device["drain"], device["source"])),
            device["bulk"], round(device["numbers"]["w"], 15), round(device["numbers"]["l"], 15), others)


def split(fingers, size=GROUP):
    """Groups of size fingers in order (0: all in one); a remainder joins the last group, and fewer
    than size stay one group."""
    size = size or len(fingers)
    count = max(1, len(fingers) // size)
    groups = [fingers[size * index:size * (index + 1)] for index in range(count)]
    groups[-1] = fingers[size * (count - 1):]
    return groups


def instance(fingers, rfmode=True):
    """One instance for a group of fingers, oriented as its first finger."""
    first = fingers[0]
    totals = {key: 0.0 for key in ("w",) + AREAS}
    for finger in fingers:
        swapped = finger["drain"] != first["drain"]
        totals["w"] += finger["numbers"]["w"]
        totals["ad"] += finger["numbers"]["as" if swapped else "ad"]
        totals["as"] += finger["numbers"]["ad" if swapped else "as"]
        totals["pd"] += finger["numbers"]["ps" if swapped else "pd"]
        totals["ps"] += finger["numbers"]["pd" if swapped else "ps"]

    # Magic's order of parameters, sizes and areas replaced, then ng and the RF card
    words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    for key, text in first["parameters"].items():
        if key in totals:
            text = printed(totals[key])
        words.append(f"{key}={text}")
    words.append(f"ng={len(fingers)}")
    if rfmode:
        words.append("rfmode=1")
    return " ".join(words)


def regroup(text, source="input", size=GROUP, rfmode=True):
    """The netlist with its MOS fingers in groups of size (0: one a device), on the RF card unless
    rfmode is false; other lines unchanged.
    Returns the text and the counts of fingers and instances."""
    lines = logical_lines(text)
    devices = {}
    groups = {}
    subcircuit = ""
    for number, line, _ in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        elif words[0].lower() == ".ends":
            subcircuit = ""
        elif words[0].startswith("."):
            continue
        elif words[0].lower().startswith("m") or any(word.lower() in MOS_MODELS for word in words):
            device = parse_mos(line, f"{source}:{number}")
            devices[number] = device
            groups.setdefault((subcircuit, group_key(device)), []).append(number)
    if not devices:
        raise NetlistError(f"{source}: no {' or '.join(MOS_MODELS)} instance")

    # each group's instances stand where their first finger stood
    replaced = {}
    for members in groups.values():
        for part in split(members, size):
            replaced[part[0]] = instance([devices[number] for number in part], rfmode)
            for number in part[1:]:
                replaced[number] = None

    out = []
    instances = 0
    for number, _, raw in lines:
        if number in replaced:
            if replaced[number] is not None:
                out.append(replaced[number])
                instances += 1
        else:
            out.extend(raw)
    return "\n".join(out) + "\n", len(devices), instances


def main(arguments):
    parser = argparse.ArgumentParser(
        description="Regroup Magic's one-finger MOS instances into multi-finger instances, by default "
                    "three-finger instances on the RF card")
    parser.add_argument("input", help="Magic's extracted netlist")
    parser.add_argument("output", help="the RF-card netlist to write")
    parser.add_argument("--group", type=int, default=GROUP,
                        help="fingers an instance (default 3; 1 keeps Magic's; 0 makes one instance a device)")
    parser.add_argument("--baseband", action="store_true", help="leave the MOS on the baseband card")
    options = parser.parse_args(arguments)
    if options.group < 0:
        parser.error("--group must be 0 or more")

    # a refused input leaves no output, so no later run simulates an old one
    try:
        try:
            with open(options.input) as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {options.input}: {error}") from None
        netlist, fingers, instances = regroup(text, options.input, options.group, not options.baseband)
    except NetlistError as error:
        if os.path.exists(options.output):
            os.remove(options.output)
        sys.exit(f"rf_netlist.py: {error}; nothing written")

    os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
    grouping = f"groups of {options.group}" if options.group else "one instance a device"
    card = "baseband card" if options.baseband else "RF card (rfmode=1)"
    header = (f"* Generated by scripts/rf_netlist.py from {options.input}: {fingers} MOS fingers as "
              f"{instances} instances, {grouping}, {card}\n")
    temporary = options.output + ".part"
    with open(temporary, "w") as handle:
        handle.write(header + netlist)
    os.replace(temporary, options.output)
    print(f"rf_netlist.py: wrote {options.output}, {fingers} fingers as {instances} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
