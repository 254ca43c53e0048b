#!/bin/sh
# Probe of the droop bench's reading window (docs/si_cell/design-notes.md, section 10.3). It runs the droop
# bench's cells and phases (blocks/si_cell/benches/common.inc) on the schematic netlist at the points below and
# prints, from the held output i(vmeas), each as -(i(2.97u) - i(t0)) scaled to 500 ns:
#   r60        from t0 = 2.60 us, the droop bench's first read until this probe (scaled 500/370)
#   r74        from t0 = 2.74 us, the supply_step bench's first read until 974ebe3 (scaled 500/230)
#   r80        from t0 = 2.80 us, the droop bench's first read now (scaled 500/170)
# and, over 2.80-2.97 us, scaled alike:
#   m1_na      the change of xdut's memory current (M1's drain current)
#   vg_uv      the change of its held gate V(G), in uV
# and, at 2.90 us, the gate currents of the devices on G in pA (PSP's igs + igd; positive: out of G):
#   ig_m1, ig_mm1 (A2's input, its drain m clamped to vss in the hold), ig_s1d (the dummy switch, gate high
#   in the hold, so it returns current to G: negative)
# and, at 2.90 us, xdut's V(G) and V(D) (vg_v, vd_v) and M1's gm (gm_us, PSP's gm of XM1)
# Each deck's head (corner sections, options, temperature, vdd) is the project's deck head,
# python3 -m hoard_bias.deckhead; a point names its corner (typ, slow or fast) and temperature.
# Run from the repository root: sh blocks/si_cell/probes/droop_window.sh (decks and logs in build/probes/droop).
set -eu
root=$(pwd)
out=build/probes/droop
mkdir -p $out
rm -f $out/droop_*   # decks and logs of an earlier run: the loops below take every droop_*.sp
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/
# common.inc and the includes it reads (clocks.inc, input.inc)
cp "$root"/blocks/si_cell/benches/*.inc "$root/blocks/si_cell/si_cell.spice" $out/
export PDK=ihp-sg13g2
for p in slow:85:-10u slow:-40:-10u slow:85:10u fast:-40:10u fast:27:10u fast:85:10u; do
  c=${p%%:*}; r=${p#*:}; t=${r%%:*}; i=${r#*:}
  f=$out/droop_${c}_${t}_${i}.sp
  python3 -m hoard_bias.deckhead --corner $c --temp $t --title "droop window probe: $c $t C, i_in = $i" > $f
  cat >> $f <<EOT
.include si_cell.spice
.param iin=$i
.include common.inc
.control
set num_threads=1
save i(vmeas) v(xdut.g) v(xdut.d) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm]
+ @n.xdut.xm1.nsg13_lv_nmos[igs] @n.xdut.xm1.nsg13_lv_nmos[igd] @n.xdut.xmm1.nsg13_lv_nmos[igs]
+ @n.xdut.xmm1.nsg13_lv_nmos[igd] @n.xdut.xs1d.nsg13_lv_nmos[igs] @n.xdut.xs1d.nsg13_lv_nmos[igd]
tran 2n 3u
meas tran a60 avg i(vmeas) from=2.595u to=2.605u
meas tran a74 avg i(vmeas) from=2.735u to=2.745u
meas tran a80 avg i(vmeas) from=2.795u to=2.805u
meas tran a97 avg i(vmeas) from=2.965u to=2.975u
meas tran b80 avg @n.xdut.xm1.nsg13_lv_nmos[ids] from=2.795u to=2.805u
meas tran b97 avg @n.xdut.xm1.nsg13_lv_nmos[ids] from=2.965u to=2.975u
meas tran e80 avg v(xdut.g) from=2.795u to=2.805u
meas tran e97 avg v(xdut.g) from=2.965u to=2.975u
meas tran g1 find @n.xdut.xm1.nsg13_lv_nmos[igs] at=2.9u
meas tran g2 find @n.xdut.xm1.nsg13_lv_nmos[igd] at=2.9u
meas tran g3 find @n.xdut.xmm1.nsg13_lv_nmos[igs] at=2.9u
meas tran g4 find @n.xdut.xmm1.nsg13_lv_nmos[igd] at=2.9u
meas tran g5 find @n.xdut.xs1d.nsg13_lv_nmos[igs] at=2.9u
meas tran g6 find @n.xdut.xs1d.nsg13_lv_nmos[igd] at=2.9u
meas tran vg_v find v(xdut.g) at=2.9u
meas tran vd_v find v(xdut.d) at=2.9u
meas tran g7 find @n.xdut.xm1.nsg13_lv_nmos[gm] at=2.9u
let gm_us = g7 * 1e6
let r60 = -(a97 - a60) * 1e9 * 500 / 370
let r74 = -(a97 - a74) * 1e9 * 500 / 230
let r80 = -(a97 - a80) * 1e9 * 500 / 170
let m1_na = (b97 - b80) * 1e9 * 500 / 170
let vg_uv = (e97 - e80) * 1e6 * 500 / 170
let ig_m1 = (g1 + g2) * 1e12
let ig_mm1 = (g3 + g4) * 1e12
let ig_s1d = -(g5 + g6) * 1e12
echo "$c $t C, i_in = $i: r60=\$&r60 r74=\$&r74 r80=\$&r80 m1_na=\$&m1_na vg_uv=\$&vg_uv ig_m1=\$&ig_m1 ig_mm1=\$&ig_mm1 ig_s1d=\$&ig_s1d vg_v=\$&vg_v vd_v=\$&vd_v gm_us=\$&gm_us"
.endc
.end
EOT
done
# the six decks side by side, one thread each
for f in $out/droop_*.sp; do
  (cd $out && ngspice -b $(basename $f) > $(basename $f .sp).log 2>&1) &
done
wait
for f in $out/droop_*.sp; do
  l=$out/$(basename $f .sp).log
  grep -q ' r60=' $l || { echo "droop_window: no figures in $l" >&2; exit 1; }
  grep ' r60=' $l
done
