#!/bin/sh
# Short schematic probes for two cases of the second review of the plan (the si_cell ones):
#  case 2: gain error with the held cell loaded by a second si_cell (as the benches do) and by a 0.5 V
#          source in its place, at -10 and +10 uA input;
#  case 4: settling of the memory current (M1's drain current) for the -10 -> +10 uA step and the
#          +10 -> -10 uA step, from the start of the sampling phase to the last time it is 10 nA away
#          from its value at 472 ns (2 ns before S1 opens on the advanced phase phi1a; 478 ns when S1
#          opened with phi1, before docs/si_cell/design-notes.md section 9).
# typ/27 C, slow/-40 C, fast/85 C. Each deck's head (corner sections, options, temperature, vdd) is the
# project's deck head, python3 -m hoard_bias.deckhead, so the decks run at its reltol=1e-5; until then they
# ran at ngspice's default reltol (1e-3). Run from the repository root: sh blocks/si_cell/probes/second_review.sh
# Decks and logs go to build/probes/. One ngspice process per deck, one thread each.
set -eu
root=$(pwd)
out=build/probes
mkdir -p $out
rm -f $out/gain_* $out/settle_*   # decks and logs of an earlier run: every gain_*.sp and settle_*.sp is run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/
export PDK=ihp-sg13g2
inc=$root/blocks/si_cell/benches/common.inc
# the includes that common.inc and its changed copies here read (dut.inc, clocks.inc, input.inc)
cp "$root"/blocks/si_cell/benches/*.inc $out/
# the load cell is dut.inc's: a copy of dut.inc with a 0.5 V source in its place, and a copy of common.inc that
# includes that one; each edit is checked, so that a line that moved stops the probe rather than go unchanged
sed 's/^xload .*/vsrcload in_load 0 0.5/' "$root/blocks/si_cell/benches/dut.inc" > $out/dut_vload.inc
sed 's/^\.include dut\.inc$/.include dut_vload.inc/' "$inc" > $out/common_vload.inc
grep -q '^vsrcload in_load 0 0.5$' $out/dut_vload.inc && ! grep -q '^xload ' $out/dut_vload.inc \
  && grep -q '^\.include dut_vload\.inc$' $out/common_vload.inc \
  || { echo "second_review: could not put the 0.5 V source in the load cell's place" >&2; exit 1; }
corners="typ:27 slow:-40 fast:85"
head_deck() { # title corner:temp [solver]
  python3 -m hoard_bias.deckhead --corner "${2%%:*}" --temp "${2#*:}" --title "$1" --solver "${3:-klu}"
  [ "${3:-klu}" = klu ] || echo "* solver sparse: with KLU ngspice finds no operating point of the cell loaded by a 0.5 V source"
  printf '.param iin=0\n.include %s\n' "$root/blocks/si_cell/si_cell.spice"
}
for cn in $corners; do
  for load in cell vsource; do
    i=$inc; [ $load = vsource ] && i=$root/$out/common_vload.inc
    f=$out/gain_${load}_${cn%%:*}.sp
    # both loads' decks on one solver, so that the two gains differ by the load alone
    { head_deck "case 2: gain, load $load" "$cn" sparse; cat <<EOT
.include $i
.control
set num_threads=1
foreach ii -10u 10u
  alterparam iin=\$ii
  reset
  tran 0.5n 3u
  meas tran io avg i(vmeas) from=2.8u to=2.95u
  echo "held \$ii \$&io"
  destroy all
end
.endc
.end
EOT
    } > $f
  done
  for dir in up down; do
    if [ $dir = up ]; then a=-10u; b=10u; else a=10u; b=-10u; fi
    # the input source is input.inc's: a stepped copy of it, a copy of dut.inc that includes that one and a copy
    # of common.inc that includes the latter
    sed "s/^iin 0 nin {iin}/iin 0 nin pwl(0 $a 1.99u $a 1.995u $b)/" "$root/blocks/si_cell/benches/input.inc" \
      > $out/input_step_$dir.inc
    sed "s/^\.include input\.inc$/.include input_step_$dir.inc/" "$root/blocks/si_cell/benches/dut.inc" \
      > $out/dut_step_$dir.inc
    sed "s/^\.include dut\.inc$/.include dut_step_$dir.inc/" "$inc" > $out/step_$dir.inc
    grep -q "^iin 0 nin pwl(0 $a " $out/input_step_$dir.inc && grep -q "^\.include input_step_$dir\.inc$" $out/dut_step_$dir.inc \
      && grep -q "^\.include dut_step_$dir\.inc$" $out/step_$dir.inc \
      || { echo "second_review: could not make the stepped input for the $dir step" >&2; exit 1; }
    f=$out/settle_${dir}_${cn%%:*}.sp
    { head_deck "case 4: settling, step $dir" "$cn"; cat <<EOT
.include $root/$out/step_$dir.inc
.control
set num_threads=1
save @n.xdut.xm1.nsg13_lv_nmos[ids]
tran 0.2n 2.5u
let im = @n.xdut.xm1.nsg13_lv_nmos[ids]
let ifin = 1
let tlast = 1
meas tran ifin find im at=2.472u
let err = abs(im - ifin)
meas tran tlast when err=10n fall=last from=2.0u to=2.472u
let ts = (tlast - 2.0u) * 1e9
echo "settle_ns = \$&ts"
.endc
.end
EOT
    } > $f
  done
done
cd $out
ls gain_*.sp settle_*.sp | xargs -P "$(nproc)" -I{} sh -c 'ngspice -b {} > {}.txt 2>&1'
for cn in $corners; do
  c=${cn%%:*}
  for load in cell vsource; do
    awk -v c="$cn" -v l=$load '/^held /{v[++n]=$3} END{ if (n != 2) { print "case 2 " c " load " l ": FAILED (no figures)"; exit 1 }
      printf "case 2 %s load %-7s y(-10uA) = %9.1f nA, y(+10uA) = %9.1f nA, gain error = %6.3f %%\n", c, l, -v[1]*1e9, -v[2]*1e9, (-(v[2]-v[1])/20e-6-1)*100 }' gain_${load}_$c.sp.txt
  done
  for dir in up down; do
    s=$(sed -n 's/^settle_ns = //p' settle_${dir}_$c.sp.txt)
    [ -n "$s" ] || { echo "case 4 $cn $dir: FAILED (no figure)"; exit 1; }
    echo "case 4 $cn step $dir settle_ns = $s"
  done
done
