#!/bin/sh
# Probe of the targets that `hoard-bias size si-cell` sizes besides the specification's (docs/si_cell/design-notes.md,
# section 13): at 2 MHz, 500 kHz and 4 MHz the tool writes the 1 MHz cell's devices and holds its settling and droop
# estimates against the scaled limits. This runs the settle bench at its slowest point (slow, 85 C) and the droop
# bench at its largest (fast, 85 C) on the committed schematic netlist with clocks.inc's period set to each clock
# (`signoff sim ... --schematic --at per=...`; every window of the benches is written from the period), and prints
# each figure; the limits to set them beside are the tool's scaled ones (settling 400 ns x 1 MHz / f, droop 10 nA).
# Not a sign-off: the schematic, two points, outside CI. The 0.05 % band is not run: the settle bench's post
# script reads a 10 nA band (0.1 % of 10 uA), and the droop bench is the 1 MHz one (its figure is the sign-off's).
# Run from the repository root: sh blocks/si_cell/probes/targets.sh (runs in build/signoff/si_cell.sim.*).
set -eu
for per in 1u 500n 2u 250n; do
  s=$(signoff sim signoff/si_cell.toml settle --schematic --corner slow --at temp=85 --at per=$per | grep -o 'settle_ns=[-0-9.e+]*')
  d=$(signoff sim signoff/si_cell.toml droop --schematic --corner fast --at temp=85 --at per=$per | grep -o 'droop_na=[-0-9.e+]*' | tr '\n' ' ')
  echo "per=$per slow 85 C: $s; fast 85 C: $d"
done
