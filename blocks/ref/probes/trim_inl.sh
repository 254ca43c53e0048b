#!/bin/sh
# Linearity of the trim (docs/ref/design-notes.md, section 6): Iref at each of the 32 codes at three points, on the
# committed netlist with the benches' common.inc (outputs at mid-range) and signoff/ref.toml's [spice] options;
# prints for each point the step (Iref(31) - Iref(0)) / 31 and the largest deviation of Iref(code) from the
# straight line through codes 0 and 31, in steps (LSB), with the dump node's distance from s at codes 0, 16, 30.
#   PDK_ROOT=/opt/pdk sh blocks/ref/probes/trim_inl.sh
set -eu
root=$(pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$tmp/"
opts=$(python3 -c 'import tomllib;print(tomllib.load(open("signoff/ref.toml","rb"))["spice"]["options"])')
for pt in typ:27 slow:-40 fast:85; do
  c=${pt%%:*}; t=${pt##*:}
  f="$tmp/inl_${c}_$t.sp"
  python3 -m hoard_bias.deckhead --corner $c --temp $t --title "trim linearity" | sed "s/^\.option .*/.option $opts/" > "$f"
  cat >> "$f" <<EOD
.include $root/blocks/ref/ref.spice
.include $root/blocks/ref/benches/common.inc
.control
set num_threads=1
let k = 0
while k < 32
  alterparam code = \$&k
  reset
  destroy all
  op
  let x = i(vl1)
  let d = (v(xref.dmp) - v(xref.s)) * 1e3
  echo "CODE \$&k \$&x \$&d"
  let k = k + 1
end
.endc
.end
EOD
  (cd "$tmp" && PDK=ihp-sg13g2 ngspice -b "$(basename "$f")" 2>&1 | sed -n 's/^CODE //p') | awk -v p="$c $t C" '
    { i[$1] = $2; d[$1] = $3; n++ }
    END { if (n != 32) { print "trim_inl.sh: " p ": " n " codes of 32" > "/dev/stderr"; exit 1 }
          s = (i[31] - i[0]) / 31; w = 0
          for (k = 0; k < 32; k++) { e = (i[k] - i[0] - k * s) / s; if (e < 0) e = -e; if (e > w) { w = e; wk = k } }
          printf "%s: step %.4f %% of 10 uA, largest deviation from the line %.3f LSB (code %d); dmp - s %.1f / %.1f / %.1f mV at codes 0 / 16 / 30\n", p, s / 1e-5 * 100, w, wk, d[0], d[16], d[30] }'
done
