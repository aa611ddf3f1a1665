#!/usr/bin/env bash
# Split resistors: high-gain S21 and S11 with each RF-node resistor lumped and in ten segments
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
# resistors on RF nodes: de-Q across Ld, stage 1 and stage 2 feedback, low-gain shunt, gate feeds
resistors="XRq XRfb XRf XRsh XRg5 XR1"
for corner in ss_hot tt; do
  echo "== split resistors at $corner"
  # keep the run when a row misses: only its data files are read here
  signoff sim signoff/jonra.toml sp --corner "$corner" --samples 0 --out "build/split_resistors/$corner" > /dev/null || true
  run="build/split_resistors/$corner/spec/sp/$corner"
  test -s "$run/sp_hg.dat" || { echo "no sp run in $run"; exit 1; }
  for kind in split matched; do
    copy="build/split_resistors/${corner}_$kind"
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
lines = open(path).read().split('\n')
found = set()
out = []
for line in lines:
    t = line.split()
    if t and t[0] in names:
        name, a, b, body, model = t[:5]
        rest = [x for x in t[5:] if not x.startswith('l=')]
        length = next(x for x in t[5:] if x.startswith('l='))[2:]
        value, unit = re.match(r'([\d.]+)(\D*)', length).groups()
        scale = {'u': 1e-6, 'n': 1e-9, '': 1.0}[unit]
        piece = float(value) * scale / 10
        if kind == 'matched':
            piece -= 18 * ends[model][0] / (10 * ends[model][1])
        found.add(name)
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
  split=$(python3 benches/measure.py sp --dir "build/split_resistors/${corner}_split" | grep -E '^(s21_hg_min|s11_hg_max)')
  matched=$(python3 benches/measure.py sp --dir "build/split_resistors/${corner}_matched" | grep -E '^(s21_hg_min|s11_hg_max)')
  echo "lumped:               $(echo $lumped)"
  echo "split, l/10:          $(echo $split)"
  echo "split, ends matched:  $(echo $matched)"
done
