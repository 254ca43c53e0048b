#!/bin/sh
# Picture of the sized si_cell schematic for the README: blocks/si_cell/si_cell.sch -> docs/si_cell/schematic.svg
#
# Run from the repository root (the Makefile does, `make docs/si_cell/schematic.svg`):
#     sh blocks/si_cell/schematic_svg.sh [SCH [SVG]]
# xschem draws the schematic without a display, as hoard_bias/xschem.py runs it (private HOME, the kit's
# xschemrc), in its light colour scheme (white page) with lines of a fixed width. Without a display xschem
# leaves the texts out of the drawing's bounding box, so the Tcl below draws a wide area first, measures what
# was drawn (paths, dots, texts), and draws again exactly that area, WIDTH px wide. The file holds no path
# and no date: a comment names the make rule, and a caption under the drawing names the schematic, its git
# blob id (`git log --find-object=ID` finds its commit) and the xschem version, so the same schematic gives
# the same bytes in any folder. A log line with error, warning or 'not found' is an error.
set -eu
SCH=${1:-blocks/si_cell/si_cell.sch}
SVG=${2:-docs/si_cell/schematic.svg}
WIDTH=1600      # px, the drawing's width in the SVG
LINE=1.0        # xschem line width; the SVG's strokes are 1.2 x this, in px of the WIDTH-wide drawing
: "${PDK_ROOT:?PDK_ROOT is not set (the Makefile sets it)}"
PDK=${PDK:-ihp-sg13g2}
RC=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$SCH" ] || { echo "schematic_svg.sh: no $SCH" >&2; exit 1; }
[ -f "$RC" ] || { echo "schematic_svg.sh: the kit has no xschemrc at $RC" >&2; exit 1; }
command -v xschem >/dev/null || { echo "schematic_svg.sh: xschem not found on PATH" >&2; exit 1; }
if id=$(git hash-object "$SCH" 2>/dev/null); then id="git blob $(echo "$id" | cut -c1-12)"
else id="sha256 $(sha256sum "$SCH" | cut -c1-12)"; fi

t=$(mktemp -d)
trap 'rm -rf "$t"' EXIT
mkdir -p "$t/home/.xschem"
cat > "$t/svg.tcl" <<'EOF'
# what an xschem SVG draws, in its px: {x1 y1 x2 y2}. Paths (their M and L points), arcs (end point grown by
# the radius), dots, and texts (a line of n characters at font size fs taken as 0.6 n fs wide, fs high above
# its baseline; rotate(270) runs it upwards); the background rectangle is left out.
proc extents {file} {
  set f [open $file]; set s [read $f]; close $f
  set n {(-?[0-9.]+(?:e[-+]?[0-9]+)?)}
  set boxes {}
  foreach {- d} [regexp -all -inline {<path [^>]*d="([^"]*)"} $s] {
    foreach {- x y} [regexp -all -inline "\[ML\] *$n\[ ,\]*$n" $d] { lappend boxes $x $y $x $y }
  }
  foreach {- r - - x y} [regexp -all -inline "A *$n\[ ,\]+$n\[ ,\]+$n\[ ,\]+\[01\]\[ ,\]+\[01\]\[ ,\]+$n\[ ,\]*$n" $s] {
    lappend boxes [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
  }
  foreach {- x y r} [regexp -all -inline "<circle \[^>\]*cx=\"$n\" cy=\"$n\" r=\"$n\"" $s] {
    lappend boxes [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
  }
  foreach {- fs x y rot txt} [regexp -all -inline \
      "<text \[^>\]*font-size=\"$n\" \[^>\]*translate\\($n, $n\\)( rotate\\(\[0-9\]+\\))?\[^>\]*>(\[^<\]*)</text>" $s] {
    set w [expr {0.6 * $fs * [string length [string map {&lt; < &gt; > &amp; &} $txt]]}]
    if {$rot ne ""} {
      lappend boxes [expr {$x - $fs}] [expr {$y - $w}] [expr {$x + 0.3 * $fs}] $y
    } else {
      lappend boxes $x [expr {$y - $fs}] [expr {$x + $w}] [expr {$y + 0.3 * $fs}]
    }
  }
  if {![llength $boxes]} { error "nothing drawn in $file" }
  lassign [lrange $boxes 0 3] x1 y1 x2 y2
  foreach {a b c d} $boxes {
    if {$a < $x1} {set x1 $a}; if {$b < $y1} {set y1 $b}
    if {$c > $x2} {set x2 $c}; if {$d > $y2} {set y2 $d}
  }
  return [list $x1 $y1 $x2 $y2]
}
# first drawing: the bounding box (no texts) grown by half its larger side on every side, 4000 px wide
lassign [xschem get bbox] x1 y1 x2 y2
set m [expr {0.5 * max($x2 - $x1, $y2 - $y1)}]
set x1 [expr {$x1 - $m}]; set y1 [expr {$y1 - $m}]; set x2 [expr {$x2 + $m}]; set y2 [expr {$y2 + $m}]
set w0 4000
set h0 [expr {round($w0 * ($y2 - $y1) / ($x2 - $x1))}]
set z [expr {max(($x2 - $x1) / $w0, ($y2 - $y1) / double($h0))}]
xschem line_width $::env(SVG_LINE)
xschem print svg $::env(SVG_TMP)/wide.svg $w0 $h0 $x1 $y1 $x2 $y2
lassign [extents $::env(SVG_TMP)/wide.svg] px1 py1 px2 py2
# what was drawn, in schematic units, with a margin of 1% of the width
set pad [expr {0.01 * ($px2 - $px1) * $z}]
set sx1 [expr {$x1 + $px1 * $z - $pad}]; set sy1 [expr {$y1 + $py1 * $z - $pad}]
set sx2 [expr {$x1 + $px2 * $z + $pad}]; set sy2 [expr {$y1 + $py2 * $z + $pad}]
set w $::env(SVG_WIDTH)
set h [expr {round($w * ($sy2 - $sy1) / ($sx2 - $sx1))}]
xschem line_width $::env(SVG_LINE)
xschem print svg $::env(SVG_TMP)/out.svg $w $h $sx1 $sy1 $sx2 $sy2
set f [open $::env(SVG_TMP)/size w]; puts $f "$w $h [xschem get version]"; close $f
xschem exit closewindow force
EOF

HOME=$t/home PDK_ROOT=$PDK_ROOT PDK=$PDK SVG_TMP=$t SVG_WIDTH=$WIDTH SVG_LINE=$LINE \
  xschem -q -x --rcfile "$RC" --tcl 'set dark_colorscheme 0; set change_lw 0' -l "$t/xschem.log" \
    --script "$t/svg.tcl" "$SCH" > "$t/xschem.out" 2>&1 < /dev/null
if grep -i -E 'error|warning|not found' "$t/xschem.log" "$t/xschem.out"; then
  echo "schematic_svg.sh: xschem reported problems drawing $SCH" >&2; exit 1
fi
[ -s "$t/out.svg" ] && [ -s "$t/size" ] || { echo "schematic_svg.sh: xschem wrote no SVG for $SCH" >&2; exit 1; }
if grep -q -F -e "$t" -e "$PWD/" "$t/out.svg"; then
  echo "schematic_svg.sh: the SVG names a folder" >&2; exit 1
fi
read -r w h xver < "$t/size"
cap=24          # px under the drawing for the caption
caption="$SCH ($id), drawn by xschem $xver: make $SVG"
# the header grows by the caption's band; a white band and the caption go in before </svg>
awk -v w="$w" -v h="$h" -v cap="$cap" -v caption="$caption" -v rule="make $SVG" -v src="$SCH" '
  NR == 1 {
    sub(/height="[0-9.]+"/, "height=\"" h + cap "\"")
    print
    print "<!-- generated by `" rule "` (blocks/si_cell/schematic_svg.sh) from " src ": do not edit -->"
    next
  }
  /^<\/svg>/ {
    printf "<rect x=\"0\" y=\"%d\" width=\"%d\" height=\"%d\" fill=\"#ffffff\"/>\n", h, w, cap
    gsub(/&/, "\\&amp;", caption); gsub(/</, "\\&lt;", caption); gsub(/>/, "\\&gt;", caption)
    printf "<text fill=\"#222222\" font-size=\"11\" x=\"8\" y=\"%d\">%s</text>\n", h + cap - 10, caption
  }
  { print }
' "$t/out.svg" > "$t/final.svg"
mkdir -p "$(dirname "$SVG")"
mv "$t/final.svg" "$SVG.tmp" && mv "$SVG.tmp" "$SVG"
echo "$SVG: $w x $((h + cap)) px, $(wc -c < "$SVG") bytes, from $SCH ($id)"
