#!/usr/bin/env bash
# The kit's RF MOS mode against the baseband model, on the schematic at ss_hot.
# rfmode=1 on sg13_lv_nmos adds gate resistance, a non-quasi-static channel and a substrate network.
# Magic does not pass rfmode to extracted devices, so every extracted run uses the baseband model
# (rfmode=0); this run gives that model's error on the four RF devices M1, M2, M3 and M5.
# The sp and noise benches run as `signoff sim --schematic` makes them; each run folder is then
# copied, rfmode=1 set on those four instances, rerun with ngspice and measured as the bench's post.
source "$(dirname "$0")/rerun.sh"
out=build/rfmode
corner=ss_hot
fresh "$out"

for bench in sp noise; do
    signoff sim signoff/jonra.toml "$bench" --corner "$corner" --samples 0 --schematic \
        --out "$out/$bench" > "$out/$bench.log" 2>&1 || true
    base="$out/$bench/spec/$bench/$corner"
    grep -Eq "^$bench $corner: [a-z0-9_]+=" "$out/$bench.log" \
        || { echo "rfmode: the $bench run at $corner printed no figures" >&2; tail -20 "$out/$bench.log" >&2; exit 1; }
    rf="$out/${bench}_rfmode1"
    cp -r "$base" "$rf"
    rm -f "$rf"/*.dat
    # the four RF devices of the leaf schematics, one line each
    sed -i -E '/^XM(1|2|3|5) .* sg13_lv_nmos /s/$/ rfmode=1/' "$rf/cells.spice"
    n=$(grep -Ec '^XM(1|2|3|5) .* rfmode=1$' "$rf/cells.spice")
    [ "$n" -eq 4 ] || { echo "rfmode: set on $n devices, not 4" >&2; exit 1; }
    rerun_folder "$rf" "$bench" 125
done

printf '%-16s %10s %10s %10s\n' figure rfmode=0 rfmode=1 difference
for pair in sp:s21_hg_min_db sp:s21_hg_4g_db sp:s11_hg_max_db sp:s11_lg_max_db sp:s22_hg_max_db \
            sp:step_4g_db noise:nf_hg_max_db noise:nf_hg_4g_db; do
    bench=${pair%%:*}; name=${pair#*:}
    a=$(figure "$out/$bench/spec/$bench/$corner/post.log" "$name")
    b=$(figure "$out/${bench}_rfmode1/post.log" "$name")
    [ -n "$a" ] && [ -n "$b" ] || { echo "rfmode: no $name in the $bench runs" >&2; exit 1; }
    printf '%-16s %10.2f %10.2f %+10.2f\n' "$name" "$a" "$b" "$(awk -v a="$a" -v b="$b" 'BEGIN {print b - a}')"
done
echo "schematic, $corner, sp and noise benches; rfmode=1 on M1, M2, M3, M5"

# The gate resistance that each mode gives M1's geometry (42 fingers of 10 um at 0.13 um), at ss
mkdir -p "$out/rg"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$out/rg/.spiceinit"
cat > "$out/rg/rg.sp" <<DECK
* M1's gate resistance under rfmode=0 and rfmode=1
.lib $PDK_ROOT/$PDK/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 125
xbase d g 0 0 sg13_lv_nmos w=420u l=0.13u ng=42 rfmode=0
xrf d g 0 0 sg13_lv_nmos w=420u l=0.13u ng=42 rfmode=1
vd d 0 0.6
vg g 0 0.55
.control
set num_threads=1
op
show : rg
.endc
.end
DECK
(cd "$out/rg" && ngspice -b rg.sp > rg.log 2>&1) || { echo "rfmode: the gate-resistance deck failed" >&2; exit 1; }
value() { # the rg that ngspice's show prints under device $1
    awk -v d="$1" '$1 == "device" {dev = $2} $1 == "rg" && dev == d && $2 + 0 == $2 {print $2; exit}' "$out/rg/rg.log"
}
rg0=$(value n.xbase.nsg13_lv_nmos)
rg1=$(value n.xrf.nsg13_lv_nmos)
[ -n "$rg0" ] && [ -n "$rg1" ] || { echo "rfmode: no gate resistance in $out/rg/rg.log" >&2; exit 1; }
printf "M1's gate resistance from the model at ss, 125 C: %.2f ohm at rfmode=0, %.2f ohm at rfmode=1\n" "$rg0" "$rg1"
