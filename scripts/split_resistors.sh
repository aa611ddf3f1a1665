#!/usr/bin/env bash
# Split resistors: high-gain S21 and S11 with each RF-node resistor lumped and in ten segments
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
# the sign-off configuration (leaf schematics or the extracted core), and the runs' folder
config=${1:-signoff/jonra.toml}
out=${2:-build/split_resistors}
# resistors on RF nodes, by their two nets: stage 1 and stage 2 feedback, low-gain shunt, gate feeds
resistors="fb1:ld out2:fb out2:sh1 g5:vg3 nr1:vg1"
for corner in ss_hot tt; do
  echo "== split resistors at $corner"
  # keep the run when a row misses: only its data files are read here
  signoff sim "$config" sp --corner "$corner" --samples 0 --out "$out/$corner" > /dev/null || true
  run="$out/$corner/spec/sp/$corner"
  test -s "$run/sp_hg.dat" || { echo "no sp run in $run"; exit 1; }
  for kind in split matched; do
    copy="$out/${corner}_$kind"
    rm -rf "$copy" && mkdir -p "$copy"
    cp "$run/run.sp" "$run/cells.spice" "$copy/"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$copy/"

    # replace each resistor by ten in series, same w, model and body: l/10 each (split), or
    # shortened by the nine extra end resistances that the ten segments add (matched)
    python3 - "$copy/cells.spice" "$kind" $resistors <<'EOF'
import re, sys
path, kind, names = sys.argv[1], sys.argv[2], sys.argv[3:]
# end resistance times width (ohm m) and sheet resistance (ohm), typical, from the kit's resistor models
ends = {'rppd': (35e-6, 260.0), 'rsil': (4.5e-6, 7.0)}
# net names as in the leaf (fb1) or flattened from the core (xs1_fb1)
def local(net):
    return re.sub(r'^x(s1|s2|buf|bias)_', '', net)
pairs = {frozenset(n.split(':')): n for n in names}
lines = open(path).read().split('\n')
found = set()
out = []
for line in lines:
    t = line.split()
    key = frozenset((local(t[1]), local(t[2]))) if len(t) > 4 and t[4] in ends else None
    if key in pairs:
        name, a, b, body, model = t[:5]
        found.add(pairs[key])
        rest = [x for x in t[5:] if not x.startswith('l=')]
        length = next(x for x in t[5:] if x.startswith('l='))[2:]
        value, unit = re.match(r'([\d.]+)(\D*)', length).groups()
        scale = {'u': 1e-6, 'n': 1e-9, '': 1.0}[unit]
        piece = float(value) * scale / 10
        if kind == 'matched':
            piece -= 18 * ends[model][0] / (10 * ends[model][1])
        # keep lumped a resistor whose ends are most of it: it is too short to be a line
        if piece <= 0:
            print('%s kept lumped: shorter than its nine extra ends' % name)
            out.append(line)
            continue
        piece = '%.4gu' % (piece * 1e6)
        nets = [a] + ['%s_n%d' % (name, k) for k in range(1, 10)] + [b]
        for k in range(10):
            out.append(' '.join(['%s_s%d' % (name, k + 1), nets[k], nets[k + 1], body, model, 'l=' + piece] + rest))
    else:
        out.append(line)
missing = set(names) - found
if missing:
    sys.exit('not in %s: %s' % (path, ' '.join(sorted(missing))))
open(path, 'w').write('\n'.join(out))
EOF
    (cd "$copy" && ngspice -b run.sp > run.log 2>&1)
  done

  lumped=$(python3 benches/measure.py sp --dir "$run" | grep -E '^(s21_hg_min|s11_hg_max)')
  split=$(python3 benches/measure.py sp --dir "$out/${corner}_split" | grep -E '^(s21_hg_min|s11_hg_max)')
  matched=$(python3 benches/measure.py sp --dir "$out/${corner}_matched" | grep -E '^(s21_hg_min|s11_hg_max)')
  echo "lumped:               $(echo $lumped)"
  echo "split, l/10:          $(echo $split)"
  echo "split, ends matched:  $(echo $matched)"
done
