#!/bin/sh
# The reference's two unwanted rest states and the start-up (docs/ref/design-notes.md, section 4), once, outside CI:
# transients on copies of the committed netlist, with and without the start-up device XPSU, at typ, 27 C and
# slow, -40 C, with the op-amp offset of each sign (+-5 mV on the b input, as blocks/ref/benches/startup.sp).
#   ramp:   the supply ramps from 0 V in 10 us (the zero-current state is where every node starts)
#   dioff:  the supply is at 1.2 V from t = 0 and the core starts with both diode nodes at 0.40 V and the mirror
#           gate at 0.90 V (current in R2a and R2b alone, diodes off: the second rest state)
# Prints one line each: case, corner, offset, with or without start-up, Iref 20 us in (uA), V(a) (V).
#   PDK_ROOT=/opt/pdk sh blocks/ref/probes/rest_states.sh
set -eu
root=$(pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$tmp/"
cp blocks/ref/ref.spice "$tmp/with.spice"
grep -v '^XPSU ' blocks/ref/ref.spice > "$tmp/without.spice"
opts=$(python3 -c 'import tomllib;print(tomllib.load(open("signoff/ref.toml","rb"))["spice"]["options"])')
for pt in typ:27 slow:-40; do
  c=${pt%%:*}; t=${pt##*:}
  for case in ramp dioff; do for su in with without; do for off in -5m 5m; do
    f="$tmp/${case}_${c}_${su}_$off.sp"
    python3 -m hoard_bias.deckhead --corner $c --temp $t --title "rest states" | sed "s/^\.option .*/.option $opts/" > "$f"
    if [ $case = ramp ]; then tr=10u; ic=""; else tr=1p; ic=".ic v(xref.a)=0.40 v(xref.b)=0.40 v(xref.vgp)=0.90 v(xref.c)=0.40"; fi
    cat >> "$f" <<EOD
.include $su.spice
.param tramp=$tr
.include $root/blocks/ref/benches/common.inc
$ic
.control
set num_threads=1
alter @n.xref.xni1.nsg13_lv_nmos[delvto] = $(python3 -c "print(-float('${off%m}')/1000)")
tran 100n 30u uic
meas tran ir find i(vl1) at=30u
meas tran va find v(xref.a) at=30u
let ir_ua = ir * 1e6
echo "RESULT $case $c $t offset=$off $su start-up: Iref = \$&ir_ua uA, V(a) = \$&va V"
.endc
.end
EOD
    (cd "$tmp" && PDK=ihp-sg13g2 ngspice -b "$(basename "$f")" 2>&1 | sed -n 's/^RESULT //p')
  done; done; done
done
