#!/usr/bin/env bash
# Switch loss: high-gain S21 with and without the low-gain switch's off capacitance
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
# the sign-off configuration (leaf schematics or the extracted core), and the runs' folder
config=${1:-signoff/jonra.toml}
out=${2:-build/switch_loss}
for corner in ss_hot ff_cold; do
  echo "== switch loss at $corner"
  # keep the run when a row misses: only its data files are read here
  signoff sim "$config" sp --corner "$corner" --samples 0 --out "$out/$corner" > /dev/null || true
  run="$out/$corner/spec/sp/$corner"
  test -s "$run/sp_hg.dat" || { echo "no sp run in $run"; exit 1; }
  copy="$out/${corner}_without"
  rm -rf "$copy" && mkdir -p "$copy"
  cp "$run/run.sp" "$run/cells.spice" "$copy/"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$copy/"

  # take the switch out (every finger gated by rangeb on sh2), leaving sh2 tied by 1 Gohm
  python3 - "$copy/cells.spice" <<'PY'
import re, sys
path = sys.argv[1]
# net names as in the leaf (sh2) or flattened from the core (xs2_sh2)
def local(net):
    return re.sub(r'^x(s1|s2|buf|bias)_', '', net)
out, fingers, sh2 = [], 0, None
for line in open(path).read().split('\n'):
    t = line.split()
    if len(t) > 5 and t[0][0] in 'Xx' and 'nmos' in t[5] and local(t[2]) == 'rangeb' \
            and 'sh2' in (local(t[1]), local(t[3])):
        fingers += 1
        sh2 = t[1] if local(t[1]) == 'sh2' else t[3]
        vss = t[3] if sh2 == t[1] else t[1]
        if fingers == 1:
            out.append('Rsw_open %s %s 1g' % (sh2, vss))
        continue
    out.append(line)
if not fingers:
    sys.exit('no switch in %s' % path)
open(path, 'w').write('\n'.join(out))
print('switch removed: %d finger line(s)' % fingers)
PY
  (cd "$copy" && ngspice -b run.sp > run.log 2>&1)

  with=$(python3 benches/measure.py sp --dir "$run" | grep -E '^s21_hg_(min|4g)')
  without=$(python3 benches/measure.py sp --dir "$copy" | grep -E '^s21_hg_(min|4g)')
  echo "with the switch:    $(echo $with)"
  echo "without the switch: $(echo $without)"
done
