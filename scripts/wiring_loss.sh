#!/usr/bin/env bash
# Wiring loss of the drawn core: the sp bench's extracted run at ss_hot, rerun with the wiring
# capacitors (the C lines of the extracted netlist) deleted; device junctions stay in each MOS's
# ad, as, pd and ps. The difference in least high-gain S21 is what the wiring costs. Then each of
# the RF nets alone: its wiring capacitors deleted, the rest kept, to say where the loss lies.
source "$(dirname "$0")/rerun.sh"
out=build/wiring_loss
corner=ss_hot
fresh "$out"

signoff sim signoff/jonra.toml sp --corner "$corner" --samples 0 --out "$out/drawn" > "$out/drawn.log" 2>&1 || true
base="$out/drawn/spec/sp/$corner"
grep -Eq "^sp $corner: [a-z0-9_]+=" "$out/drawn.log" \
    || { echo "wiring-loss: the extracted sp run at $corner printed no figures" >&2; tail -20 "$out/drawn.log" >&2; exit 1; }
grep -q "extracted by Magic" "$base/cells.spice" \
    || { echo "wiring-loss: $base/cells.spice is not the extracted core" >&2; exit 1; }
total=$(grep -c '^C' "$base/cells.spice" || true)
[ "$total" -gt 0 ] || { echo "wiring-loss: no wiring capacitors in $base/cells.spice" >&2; exit 1; }

# rerun: a copy of the run folder, the chosen C lines deleted
rerun() { # name awk-condition-on-a-C-line-that-deletes-it
    local run="$out/$1"
    cp -r "$base" "$run"
    rm -f "$run"/*.dat "$run"/post.log
    awk "!(/^C/ && ($2))" "$base/cells.spice" > "$run/cells.spice"
    rerun_folder "$run" sp 125
    figure "$run/post.log" s21_hg_min_db
}

drawn=$(figure "$base/post.log" s21_hg_min_db)
[ -n "$drawn" ] || { echo "wiring-loss: no s21_hg_min_db in $base/post.log" >&2; exit 1; }
bare=$(rerun bare 1)
[ -n "$bare" ] || { echo "wiring-loss: no s21_hg_min_db from the bare run" >&2; exit 1; }
farads=$(awk '/^C/ {s += $4} END {printf "%.3f", s * 1e12}' "$base/cells.spice")

echo "net               wiring pF   S21 lost dB (that net's wiring alone deleted)"
for net in vg1 ls lm_d lm_s ld in2 out2 fb xs1_fb1 xs1_sb1 xs1_sl1 xs2_sh1 xs2_sh2 xbuf_g5 xbuf_g5m xbuf_s5 rfin rfout; do
    pf=$(awk -v n="$net" '/^C/ && ($2 == n || $3 == n) {s += $4} END {printf "%.4f", s * 1e12}' "$base/cells.spice")
    s21=$(rerun "net_$net" "\$2 == \"$net\" || \$3 == \"$net\"")
    [ -n "$s21" ] || { echo "wiring-loss: no figure with $net's wiring deleted" >&2; exit 1; }
    printf '%-16s %10s %10.2f\n' "$net" "$pf" "$(awk -v a="$s21" -v b="$drawn" 'BEGIN {print a - b}')"
done
echo
echo "least high-gain S21 at $corner, sp bench, extracted core"
printf 'drawn (extracted, %s wiring capacitors, %s pF)  %8.2f dB\n' "$total" "$farads" "$drawn"
printf 'bare (the same run, wiring capacitors deleted)   %8.2f dB\n' "$bare"
printf 'wiring loss                                       %8.2f dB\n' "$(awk -v a="$bare" -v b="$drawn" 'BEGIN {print a - b}')"
