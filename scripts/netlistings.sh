#!/usr/bin/env bash
# The extracted core under five netlistings of the kit's MOS cards, at four corners.
# The sign-off's sp and noise benches run once on the extracted core at each corner. Each run folder is
# then copied once a netlisting, the core in its cells.spice rewritten by scripts/rf_netlist.py (left
# as Magic wrote it for the signed-off netlisting), rerun with ngspice and measured as the bench's
# post. At most two simulations run at once. The tables go to the terminal and build/netlistings/table.md.
source "$(dirname "$0")/rerun.sh"
out=build/netlistings
corners=(tt ss_hot ss_cold ff_cold)
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
start=$(date +%s)
fresh "$out"

# name|rf_netlist.py arguments (none: Magic's netlist as it is)|label
netlistings=(
    "base1||baseband card, one instance a finger (signed off)"
    "rf1|--group 1|RF card, one instance a finger"
    "base3|--group 3 --baseband|baseband card, groups of three fingers"
    "rf3|--group 3|RF card, groups of three fingers (signoff/jonra_rf.toml)"
    "rf0|--group 0|RF card, one instance a device"
)

die() { # message: printed once the reruns still going have ended
    wait || true
    echo "netlistings: $*" >&2
    exit 1
}

# run the sign-off's benches on the extracted core; a missed row exits 1 and still prints figures
echo "== signoff sim sp noise at ${corners[*]}"
status=0
signoff sim -j 2 signoff/jonra.toml sp noise --corner "$(IFS=,; echo "${corners[*]}")" --samples 0 \
    --out "$out/signoff" > "$out/signoff.log" 2>&1 || status=$?
[ "$status" -le 1 ] || { tail -20 "$out/signoff.log" >&2; die "signoff sim exited $status"; }
for corner in "${corners[@]}"; do
    for bench in sp noise; do
        base="$out/signoff/spec/$bench/$corner"
        grep -Eq "^$bench $corner: [a-z0-9_]+=" "$out/signoff.log" \
            || { tail -20 "$out/signoff.log" >&2; die "the $bench run at $corner printed no figures"; }
        [ -s "$base/post.log" ] && [ -s "$base/run.sp" ] || die "no run folder $base"
        grep -q "^\* jonra_core, extracted by Magic" "$base/cells.spice" \
            || die "$base/cells.spice is not the extracted core"
        grep -Eq "^\.temp " "$base/run.sp" || die "no .temp in $base/run.sp"
    done
done
grep -E "^(sp|noise) [a-z_]+: " "$out/signoff.log"

# rewrite each copy's core; rf_netlist.py refuses anything but Magic's one-finger instances
prepare() { # netlisting-name arguments bench corner: the copied run folder, its core rewritten
    local base="$out/signoff/spec/$3/$4" run="$out/$1/$3_$4" made mos rf
    mkdir -p "$out/$1"
    cp -r "$base" "$run"
    rm -f "$run"/*.dat "$run/post.log" "$run/run.log"
    if [ -n "$2" ]; then
        # shellcheck disable=SC2086
        made=$(python3 scripts/rf_netlist.py $2 "$base/cells.spice" "$run/cells.spice" 2>&1) \
            || die "rf_netlist.py $2 refused $base/cells.spice: $made"
        echo "$1 $3 $4: $made"
    fi
    mos=$(grep -Ec '^X[^ ]* ([^ ]+ ){4}sg13_lv_[np]mos ' "$run/cells.spice" || true)
    rf=$(grep -Ec '^X[^ ]* ([^ ]+ ){4}sg13_lv_[np]mos .* rfmode=1( |$)' "$run/cells.spice" || true)
    [ "$mos" -gt 0 ] || die "no MOS instance in $run/cells.spice"
    case "$2" in
        *--baseband*|"") [ "$rf" -eq 0 ] || die "$run/cells.spice: rfmode=1 on $rf MOS of a baseband netlisting" ;;
        *) [ "$rf" -eq "$mos" ] || die "$run/cells.spice: rfmode=1 on $rf of $mos MOS" ;;
    esac
}

# rerun every copy, two at a time; a failed rerun stops the run once the other has ended
echo "== rerun ${#netlistings[@]} netlistings x ${#corners[@]} corners x sp, noise"
jobs_started=0
failed=0
for entry in "${netlistings[@]}"; do
    IFS='|' read -r name arguments _ <<< "$entry"
    for corner in "${corners[@]}"; do
        for bench in sp noise; do
            prepare "$name" "$arguments" "$bench" "$corner"
            temp=$(awk '$1 == ".temp" {print $2; exit}' "$out/signoff/spec/$bench/$corner/run.sp")
            if [ "$jobs_started" -ge 2 ]; then
                wait -n || failed=1
                jobs_started=$((jobs_started - 1))
            fi
            [ "$failed" -eq 0 ] || break 3
            ( rerun_folder "$out/$name/${bench}_$corner" "$bench" "$temp"
              echo "$name $bench $corner: done" ) &
            jobs_started=$((jobs_started + 1))
        done
    done
done
while [ "$jobs_started" -gt 0 ]; do
    wait -n || failed=1
    jobs_started=$((jobs_started - 1))
done
[ "$failed" -eq 0 ] || die "a rerun failed"

# check that the unchanged copy reproduces the sign-off run, so the rewrites alone differ: the same
# figures, none missing, each within 1e-4 of its value (group delay, a derivative of phase, moves in
# its sixth digit); a log with no figure fails
same_figures() { # post.log post.log
    python3 - "$1" "$2" <<'PY'
import sys
def read(path):
    return dict(line.split(" = ") for line in open(path).read().splitlines() if " = " in line)
a, b = read(sys.argv[1]), read(sys.argv[2])
sys.exit(not a or a.keys() != b.keys() or any(abs(float(a[k]) - float(b[k])) > 1e-4 * max(1.0, abs(float(a[k]))) for k in a))
PY
}
for corner in "${corners[@]}"; do
    for bench in sp noise; do
        same_figures "$out/signoff/spec/$bench/$corner/post.log" "$out/base1/${bench}_$corner/post.log" \
            || die "the unchanged $bench rerun at $corner does not reproduce the sign-off run's figures"
    done
done

# tabulate; any missing figure stops here
revision=$(git rev-parse --short HEAD)
# name the revision, and say so if a file that this run reads differs from it
git diff --quiet HEAD -- cells netlist layout signoff/jonra.toml signoff/jonra.limits.toml benches/fixture.spice \
    benches/sp.spice benches/noise.spice benches/measure.py scripts/rf_netlist.py scripts/rerun.sh "$0" \
    || revision="$revision with uncommitted changes"
elapsed=$(( $(date +%s) - start ))
python3 - "$out" "$revision" "$elapsed" "${corners[*]}" "${netlistings[@]}" <<'PY'
import math
import os
import sys

out, revision, elapsed, corners = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4].split()
netlistings = [entry.split("|")[::2] for entry in sys.argv[5:]]
COLUMNS = [  # heading, bench, figure, worst is the least
    ("S21_HG least dB", "sp", "s21_hg_min_db", True),
    ("NF_HG most dB", "noise", "nf_hg_max_db", False),
    ("S11_HG most dB", "sp", "s11_hg_max_db", False),
    ("S11_LG most dB", "sp", "s11_lg_max_db", False),
    ("K_HG least", "sp", "k_hg_min", True),
    ("K_LG least", "sp", "k_lg_min", True),
    ("S22_HG most dB", "sp", "s22_hg_max_db", False),
]


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                values[name.strip()] = float(value)
    return values


def read(name, bench, corner, figure):
    path = os.path.join(out, name, f"{bench}_{corner}", "post.log")
    value = figures(path).get(figure)
    if value is None or not math.isfinite(value):
        sys.exit(f"netlistings: no {figure} in {path}")
    return value


def cell(name, corner, bench, figure, with_corner=False):
    value = read(name, bench, corner, figure)
    text = f"{value:.3f}" if figure.startswith("k_") else f"{value:.2f}"
    if figure.startswith("k_"):
        text += f" at {read(name, bench, corner, figure + '_ghz'):g} GHz"
    return text + (f", {corner}" if with_corner else "")


# gather every corner's row, then each netlisting's worst over the corners
rows, worst_rows = [], []
for name, label in netlistings:
    for corner in corners:
        rows.append([label, corner] + [cell(name, corner, bench, figure) for _, bench, figure, _ in COLUMNS])
    worst = [label]
    for _, bench, figure, least in COLUMNS:
        pick = (min if least else max)(corners, key=lambda corner: read(name, bench, corner, figure))
        worst.append(cell(name, pick, bench, figure, with_corner=True))
    worst_rows.append(worst)


def text_table(headings, body):
    widths = [max(len(row[j]) for row in [headings] + body) for j in range(len(headings))]
    lines = ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip()
             for row in [headings] + body]
    return "\n".join([lines[0], "-" * len(lines[0])] + lines[1:])


def markdown_table(headings, body):
    return "\n".join(["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
                     + ["| " + " | ".join(row) + " |" for row in body])


headings = [heading for heading, *_ in COLUMNS]
print()
print("every corner")
print(text_table(["netlisting", "corner"] + headings, rows))
print()
print(f"worst of {', '.join(corners)}")
print(text_table(["netlisting"] + headings, worst_rows))

run = (f"`make netlistings` at revision {revision}: the sign-off's sp and noise benches "
       f"(signoff/jonra.toml) run once at each corner on the extracted core, and each run folder "
       f"rerun once a netlisting with its cells.spice rewritten by scripts/rf_netlist.py; "
       f"{elapsed} s of wall time for the runs.")
with open(os.path.join(out, "table.md"), "w") as handle:
    handle.write("# The extracted core under five netlistings of the kit's MOS cards\n\n")
    handle.write(run + " K is the least from 0.1 to 20 GHz, at the frequency named; every other "
                 "figure is over 3.1 to 4.8 GHz.\n\n")
    handle.write(f"## Worst of {', '.join(corners)}\n\n")
    handle.write(markdown_table(["netlisting"] + headings, worst_rows) + "\n\n")
    handle.write("## Every corner\n\n")
    handle.write(markdown_table(["netlisting", "corner"] + headings, rows) + "\n")
print()
print(f"wrote {os.path.join(out, 'table.md')}")
PY
echo "netlistings: $(( $(date +%s) - start )) s of wall time"
