#!/usr/bin/env bash
# Switch loss: high-gain S21 with and without the low-gain switch's off capacitance
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
for corner in ss_hot ff_cold; do
  echo "== switch loss at $corner"
  # keep the run when a row misses: only its data files are read here
  signoff sim signoff/jonra.toml sp --corner "$corner" --samples 0 --out "build/switch_loss/$corner" > /dev/null || true
  run="build/switch_loss/$corner/spec/sp/$corner"
  test -s "$run/sp_hg.dat" || { echo "no sp run in $run"; exit 1; }
  copy="build/switch_loss/${corner}_without"
  rm -rf "$copy" && mkdir -p "$copy"
  cp "$run/run.sp" "$run/cells.spice" "$copy/"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$copy/"

  # take the switch out, leaving its node tied by 1 Gohm
  grep -q '^XMsw ' "$copy/cells.spice" || { echo "no switch in $copy/cells.spice"; exit 1; }
  sed -i 's/^XMsw .*/Rsw_open sh2 vss 1g/' "$copy/cells.spice"
  (cd "$copy" && ngspice -b run.sp > run.log 2>&1)

  with=$(python3 benches/measure.py sp --dir "$run" | grep -E '^s21_hg_(min|4g)')
  without=$(python3 benches/measure.py sp --dir "$copy" | grep -E '^s21_hg_(min|4g)')
  echo "with the switch:    $(echo $with)"
  echo "without the switch: $(echo $without)"
done
