#!/bin/sh
# Probe of the supply_step bench (supply_step and ground_step rows) on the schematic netlist, as signed and with
# the three attempts to mend it that docs/si_cell/design-notes.md, section 11, records. Each variant is the
# schematic netlist (blocks/si_cell/si_cell.spice) with these edits, each checked after it is made:
#   design  none
#   a1      the bias lines tied to vdd, their rail: a PMOS capacitor (gate on the line; source, drain and
#           n-well on vdd; 8 um x 4 um, two of them, 64 um2, about 1 pF) on vbp and one on vbpc
#   a2      a1, and J's cascode XMP2 at half its width at the same W/L (four 4 um x 0.5 um units for four
#           8 um x 1 um): half its capacitance to X, the same V_dsat
#   a3      a2 with ideal 10 pF capacitors from vbp and vbpc to vdd in place of a1's PMOS capacitors: the most
#           that tying the bias lines can give (not a design: 10 pF is some 670 um2 of gate, half the cell)
# at the nine points (three corners x -40, 27, 85 C) and -10, 0, +10 uA input, and prints for each variant and
# point the two figures of the post script (python3 -m hoard_bias.measure supply_step): vdd_na, vss_na, and the
# instant of each. Each deck's head is the project's (python3 -m hoard_bias.deckhead). Decks and logs in
# build/probes/rail_steps; one ngspice process per deck, one thread each, J at once (J=4 by default).
# Run from the repository root: sh blocks/si_cell/probes/rail_steps.sh [VARIANT ...]
set -eu
root=$(pwd)
out=build/probes/rail_steps
J=${J:-4}
variants=${*:-design a1 a2 a3}
mkdir -p $out
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/
cp "$root"/blocks/si_cell/benches/*.inc $out/
export PDK=ihp-sg13g2
net=$root/blocks/si_cell/si_cell.spice
ties='XCBP vdd vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1\nXCBP2 vdd vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1\nXCBC vdd vbpc vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1\nXCBC2 vdd vbpc vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1'
ideal='CTBP vbp vdd 10p\nCTBC vbpc vdd 10p'
p2='s/^XMP2 x vbpc nj vdd sg13_lv_pmos w=8u l=1u ng=1 m=4$/XMP2 x vbpc nj vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4/'
for v in $variants; do
  f=$out/cell_$v.spice
  case $v in
    design) cp "$net" $f ;;
    a1) sed "s/^\.ends$/$ties\n.ends/" "$net" > $f ;;
    a2) sed -e "$p2" -e "s/^\.ends$/$ties\n.ends/" "$net" > $f ;;
    a3) sed -e "$p2" -e "s/^\.ends$/$ideal\n.ends/" "$net" > $f ;;
    *) echo "rail_steps: unknown variant $v" >&2; exit 1 ;;
  esac
  case $v in a1|a2) grep -q '^XCBC2 ' $f || { echo "rail_steps: $v: no capacitors added" >&2; exit 1; } ;; esac
  case $v in a2|a3) grep -q '^XMP2 .* w=4u l=0.5u ng=1 m=4$' $f || { echo "rail_steps: $v: XMP2 unchanged" >&2; exit 1; } ;; esac
  case $v in a3) grep -q '^CTBC ' $f || { echo "rail_steps: $v: no capacitors added" >&2; exit 1; } ;; esac
  for c in typ slow fast; do
    for t in -40 27 85; do
      d=$out/${v}_${c}_${t}.sp
      { python3 -m hoard_bias.deckhead --corner $c --temp $t --title "rail steps probe: $v, $c, $t C"
        echo ".include cell_$v.spice"
        sed 1d "$root/blocks/si_cell/benches/supply_step.sp"
      } > $d
    done
  done
done
rm -f $out/*.log
ls $out/*.sp | xargs -P "$J" -n 1 sh -c 'cd "$(dirname "$0")" && ngspice -b "$(basename "$0")" > "$(basename "$0" .sp).log" 2>&1 || true'
for v in $variants; do
  for c in typ slow fast; do
    for t in -40 27 85; do
      l=$out/${v}_${c}_${t}.log
      r=$(python3 -m hoard_bias.measure supply_step $l 2>&1) || { echo "rail_steps: $l: $r" >&2; exit 1; }
      printf '%s %s %s C: %s\n' $v $c $t "$(printf '%s\n' "$r" | grep -E "worst|_na =" | sed 's/^# supply_step, //' | tr '\n' ' ')"
    done
  done
done
