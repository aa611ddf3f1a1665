#!/usr/bin/env python3
# JONRA headroom: Vds over the saturation voltage of every MOS, from an sp run's operating point
import os
import re
import subprocess
import sys

# signal-path and tail devices held to the margin; the rest are printed only
HELD = {"xs1.xm1", "xs1.xm2", "xs2.xm3", "xs2.xm4", "xbuf.xm5", "xbuf.xm6"}
MARGIN = 0.050
BLOCKS = {"jonra_bias": "xbias", "jonra_stage1": "xs1", "jonra_stage2": "xs2", "jonra_buffer": "xbuf"}


def devices(cells):
    found, block = [], None
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = BLOCKS.get(words[1])
        elif words and block and words[0].lower().startswith("xm") and "sg13_lv_" in line:
            kind = "nmos" if "sg13_lv_nmos" in line else "pmos"
            name = f"{block}.{words[0].lower()}"
            found.append((name, f"n.xdut.xcore.{name}.nsg13_lv_{kind}"))
    return found


def main(folder):
    cells = open(os.path.join(folder, "cells.spice")).read()
    found = devices(cells)
    if not found:
        sys.exit(f"no leaf MOS in {folder}/cells.spice: run the sp bench with --schematic")

    # replace the bench's control block with an operating point and the device readings
    lines = [".control", "set num_threads=1", "op"]
    for name, path in found:
        key = name.replace(".", "_")
        lines += [f"let {key}_vds = @{path}[vds]", f"let {key}_vdss = @{path}[vdss]",
                  f"print {key}_vds {key}_vdss"]
    lines.append(".endc")
    deck = open(os.path.join(folder, "run.sp")).read()
    deck = re.sub(r"\.control.*?\.endc", "\n".join(lines), deck, flags=re.S)
    with open(os.path.join(folder, "headroom.sp"), "w") as out:
        out.write(deck)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(spiceinit) as source, open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(source.read())
    run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    values = dict(re.findall(r"^(\S+) = (\S+)", run.stdout, flags=re.M))

    # print each device's margin; a held device under the margin fails the run
    short = []
    print(f"{'device':14s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}")
    for name, _ in found:
        key = name.replace(".", "_")
        if f"{key}_vds" not in values or f"{key}_vdss" not in values:
            sys.exit(f"no operating point for {name} (ngspice exit {run.returncode})")
        vds, vdsat = abs(float(values[f"{key}_vds"])), abs(float(values[f"{key}_vdss"]))
        held = name in HELD
        print(f"{name:14s} {vds:7.3f} {vdsat:7.3f} {vds - vdsat:7.3f}{'  held' if held else ''}")
        if held and vds - vdsat < MARGIN:
            short.append(name)
    if short:
        print("under 50 mV: " + " ".join(short))
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1])
