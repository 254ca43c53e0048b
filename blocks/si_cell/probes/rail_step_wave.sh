#!/bin/sh
# Probe of one rail step, for the hand calculations of docs/si_cell/design-notes.md, section 11. Each case runs
# the cells of the supply_step bench (blocks/si_cell/benches/dut.inc) on the schematic netlist twice, without
# and with one +10 mV step of one rail of the cell under test (vdd, or its own vss against the ground of the
# clocks, the sources and the load cell) at one instant of period 2, and prints the difference of the two runs
# at 1, 2, 5, 10 and 20 ns after the step and at the end of the hold (2.97 us): the held output i(vmeas) in nA
# (the bench's sign: -i, so that it reads as the bench's figure), and in uV V(G) - V(vss), V(D) - V(vss) and
# V(vbp) - V(vdd) of the cell under test. It also prints, from the run without the step, at 2.90 us (in the
# hold), V(X), V(D) and M1's and M2's V_DS, PSP's vdss and gds, and M1's gm. Cases (netlist variant as in rail_steps.sh,
# corner, temperature, input, rail, instant):
#   design typ 27 0 vss hold     the issue's hand calculation: the charge into G through its capacitance to the
#                                clock lines, over C_G, times M1's gm
#   design typ 27 0 vss s1m10    the instant that binds, and its loop
#   design typ 27 0 vdd s1m10
#   a3 typ 27 0 vss s1m10        with the bias lines tied ideally (attempt a3)
#   design fast 85 10u vss hold  the output conductance where M1 and M2 leave saturation
# Instants as the bench takes them from clocks.inc: hold 740.5 ns, s1m10 464.5 ns into the period.
# Each deck's head is the project's (python3 -m hoard_bias.deckhead); decks, logs and waveforms in
# build/probes/rail_step_wave, one ngspice process per deck, one thread each.
# Run from the repository root: sh blocks/si_cell/probes/rail_step_wave.sh
set -eu
root=$(pwd)
out=build/probes/rail_step_wave
mkdir -p $out
rm -f $out/w_*
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/
cp "$root"/blocks/si_cell/benches/*.inc $out/
export PDK=ihp-sg13g2
cp "$root/blocks/si_cell/si_cell.spice" $out/cell_design.spice
sed -e 's/^XMP2 x vbpc nj vdd sg13_lv_pmos w=8u l=1u ng=1 m=4$/XMP2 x vbpc nj vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4/' \
    -e 's/^\.ends$/CTBP vbp vdd 10p\nCTBC vbpc vdd 10p\n.ends/' "$root/blocks/si_cell/si_cell.spice" > $out/cell_a3.spice
grep -q '^CTBC ' $out/cell_a3.spice && grep -q '^XMP2 .* w=4u l=0.5u' $out/cell_a3.spice \
  || { echo "rail_step_wave: could not make the a3 netlist" >&2; exit 1; }
cases="design:typ:27:0:vss:hold design:typ:27:0:vss:s1m10 design:typ:27:0:vdd:s1m10 a3:typ:27:0:vss:s1m10 design:fast:85:10u:vss:hold"
for cs in $cases; do
  IFS=: read v c t i rail inst <<EOT
$cs
EOT
  for step in 0 10m; do
    f=$out/w_${v}_${c}_${t}_${i}_${rail}_${inst}_$step.sp
    { python3 -m hoard_bias.deckhead --corner $c --temp $t --title "rail step wave: $cs, step $step"
      cat <<EOD
.include cell_$v.spice
.param iin=$i
.include dut.inc
.param ti_hold = {(t2r + tedge + t2f)/2}
.param ti_s1m10 = {t1f - adv + tedge/2 - 10n}
.param ts = {2*per + ti_$inst}
vstep ${rail}_s 0 pulse(0 $step {ts - tedge/2} {tedge} {tedge} 1u 100u)
EOD
      if [ $rail = vdd ]; then echo 'vdut vdd_dut vdd_s {vdd}'; echo 'vsdut vss_dut 0 0'
      else echo 'vdut vdd_dut 0 {vdd}'; echo 'vsdut vss_dut vss_s 0'; fi
      cat <<EOD
.csparam ts = {ts}
.control
set num_threads=1
save i(vmeas) v(vdd_dut) v(vss_dut) v(xdut.g) v(xdut.d) v(xdut.x) v(xdut.vbp)
+ @n.xdut.xm1.nsg13_lv_nmos[vds] @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm1.nsg13_lv_nmos[gds] @n.xdut.xm1.nsg13_lv_nmos[gm]
+ @n.xdut.xm2.nsg13_lv_nmos[vds] @n.xdut.xm2.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[gds]
tran 0.1n 3u 1.9u
let io = -i(vmeas) * 1e9
let gs = (v(xdut.g) - v(vss_dut)) * 1e6
let ds = (v(xdut.d) - v(vss_dut)) * 1e6
let bp = (v(xdut.vbp) - v(vdd_dut)) * 1e6
foreach dt 1n 2n 5n 10n 20n
  let tt = ts + \$dt
  meas tran a1 find io at=\$&tt
  meas tran a2 find gs at=\$&tt
  meas tran a3 find ds at=\$&tt
  meas tran a4 find bp at=\$&tt
  echo "wave \$dt \$&a1 \$&a2 \$&a3 \$&a4"
end
meas tran e1 find io at=2.97u
meas tran e2 find gs at=2.97u
meas tran e3 find ds at=2.97u
meas tran e4 find bp at=2.97u
echo "wave end \$&e1 \$&e2 \$&e3 \$&e4"
foreach q v(xdut.x) v(xdut.d) @n.xdut.xm1.nsg13_lv_nmos[vds] @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm1.nsg13_lv_nmos[gds] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm2.nsg13_lv_nmos[vds] @n.xdut.xm2.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[gds]
  meas tran h find \$q at=2.9u
  echo "hold \$q \$&h"
end
.endc
.end
EOD
    } > $f
  done
done
ls $out/w_*.sp | xargs -P "${J:-4}" -n 1 sh -c 'cd "$(dirname "$0")" && ngspice -b "$(basename "$0")" > "$(basename "$0" .sp).log" 2>&1 || true'
for cs in $cases; do
  IFS=: read v c t i rail inst <<EOT
$cs
EOT
  b=$out/w_${v}_${c}_${t}_${i}_${rail}_${inst}
  python3 - "$b" "$cs" <<'PY'
import sys
base, case = sys.argv[1], sys.argv[2]
def read(path):
    w, h = {}, {}
    for ln in open(path):
        p = ln.split()
        if p[:1] == ["wave"] and len(p) == 6:
            w[p[1]] = [float(x) for x in p[2:]]
        elif p[:1] == ["hold"] and len(p) == 3:
            h[p[1]] = float(p[2])
    if len(w) != 6:
        sys.exit(f"rail_step_wave: {path}: the wave lines are missing")
    return w, h
w0, h0 = read(base + "_0.log")
w1, _ = read(base + "_10m.log")
print(f"{case} (+10 mV), with less without the step:")
for k in w0:
    d = [b - a for a, b in zip(w0[k], w1[k])]
    print(f"  {k:>4}: output {d[0]:+8.2f} nA, V(G)-V(vss) {d[1]:+8.1f} uV, V(D)-V(vss) {d[2]:+8.1f} uV, V(vbp)-V(vdd) {d[3]:+8.1f} uV")
print("  without the step, at 2.90 us: " + ", ".join(f"{q.replace('@n.xdut.', '').replace('.nsg13_lv_nmos', '')} {v:.4g}" for q, v in h0.items()))
PY
done
