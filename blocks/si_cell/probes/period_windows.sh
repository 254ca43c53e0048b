#!/bin/sh
# Probe of what moved the transfer and pattern figures when their input steps and lengths came to be written from
# clocks.inc's period (docs/si_cell/design-notes.md, section 12). Both benches run on the schematic netlist
# (blocks/si_cell/si_cell.spice) at typ, 27 C, in three variants:
#   old  the bench and its includes as they were at commit REF (a379bca by default: times written as 1.699u, 22u)
#   rt   old, with each time of the input's pwl written in braces ({1.699u}) and the transient's length as ngspice
#        prints it ($&: 2.2E-05): the same numbers, only their text goes the way that the new bench's does
#        (numparam writes a brace's value back into the netlist with 16 digits; $& prints 6)
#   new  the benches of the working tree, every time from clocks.inc's parameters
# and prints each variant's figures of the post script (python3 -m hoard_bias.measure transfer, pattern). If rt
# and new agree and old differs, the move is the rounding of the times' text, not a moved instant.
# Each deck's head is the project's (python3 -m hoard_bias.deckhead). Decks and logs in
# build/probes/period_windows; one ngspice process per deck, one thread each, J at once (J=3 by default).
# Run from the repository root: sh blocks/si_cell/probes/period_windows.sh [REF]
set -eu
root=$(pwd)
ref=${1:-a379bca}
out=build/probes/period_windows
J=${J:-3}
b=blocks/si_cell/benches
rm -rf $out
for v in old rt new; do
  mkdir -p $out/$v
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/$v/
  cp "$root"/blocks/si_cell/si_cell.spice $out/$v/si_cell.spice
  for f in clocks.inc common.inc dut.inc input.inc transfer.sp pattern.sp; do
    case $v in
      new) cp "$root/$b/$f" $out/$v/$f ;;
      *) git show "$ref:$b/$f" > $out/$v/$f ;;
    esac
  done
done
# rt: the pwl's times in braces, the tran lengths as $& prints them; each edit checked
python3 - $out/rt <<'EOF'
import re, sys
from pathlib import Path
for name, stop, printed in (("transfer.sp", "22u", "2.2E-05"), ("pattern.sp", "18.5u", "1.85E-05")):
    p = Path(sys.argv[1]) / name
    s = p.read_text()
    a = s.index("istep 0 nin pwl(")
    e = s.index(")", a)
    tok = re.findall(r"\S+", s[a + len("istep 0 nin pwl("):e])
    pts = [t for t in tok if t != "+"]
    n = sum(1 for k, t in enumerate(pts) if k % 2 == 0 and t != "0")
    body = re.sub(r"(?<=[\s(])(\d+\.\d+u)(?=\s)", r"{\1}", s[a:e])
    if body.count("{") != n:
        sys.exit(f"period_windows: {name}: {body.count('{')} times in braces, {n} in the pwl")
    s = s[:a] + body + s[e:]
    s, k = re.subn(rf"^tran 10n {re.escape(stop)}$", f"tran 10n {printed}", s, flags=re.M)
    if k != 1:
        sys.exit(f"period_windows: {name}: no 'tran 10n {stop}' line")
    p.write_text(s)
EOF
for v in old rt new; do
  for n in transfer pattern; do
    { python3 -m hoard_bias.deckhead --corner typ --temp 27 --title "period windows probe: $n, $v, typ, 27 C"
      echo ".include si_cell.spice"
      sed 1d $out/$v/$n.sp
    } > $out/$v/run_$n.sp
  done
done
ls $out/*/run_*.sp | xargs -P "$J" -n 1 sh -c 'cd "$(dirname "$0")" && ngspice -b "$(basename "$0")" > "$(basename "$0" .sp).log" 2>&1 || true'
for v in old rt new; do
  for n in transfer pattern; do
    l=$out/$v/run_$n.log
    r=$(python3 -m hoard_bias.measure $n $l 2>&1) || { echo "period_windows: $l: $r" >&2; exit 1; }
    printf '%s %s: %s\n' $v $n "$(printf '%s\n' "$r" | grep -E "_(pct|na) =" | tr '\n' ' ')"
  done
done
