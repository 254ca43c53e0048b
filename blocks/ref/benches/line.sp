* line: change of the trimmed Iref between a 1.08 V and a 1.32 V supply
* Trimmed here means the code whose Iref at the corner's supply is nearest 10 uA, found by a search of the
* operating point (a bench's stand-in for the trim solver, which is not built yet; signoff/pending). At that code
* the supply is set to 1.08 and to 1.32 V, the bits and outputs staying where they are (outputs at vmid).
* Prints iref_change_pct: (Iref at 1.32 V - Iref at 1.08 V) / Iref at the corner's supply x 100.
.include common.inc
.control
set num_threads=1
* the search: the largest code whose Iref is below 10 uA, bit by bit from the most significant, then that code
* or the next, whichever is nearer 10 uA (Iref rises with the code). Vectors made after an analysis belong to
* its plot, which reset leaves: values kept across a reset are held in variables (`set`). Every analysis follows
* `destroy all`, so that one that fails leaves no i(vl1) and stops the run with an error, not a stale value.
let c = 0
let b = 16
while b >= 1
  let t = c + b
  alterparam code = $&t
  reset
  destroy all
  op
  if i(vl1) < 10e-6
    let c = t
  end
  let b = b / 2
end
alterparam code = $&c
reset
destroy all
op
let x = i(vl1)
set i0 = "$&x"
if c < 31
  let t = c + 1
  alterparam code = $&t
  reset
  destroy all
  op
  if abs(i(vl1) - 10e-6) < abs($i0 - 10e-6)
    let c = t
  end
end
echo "# line: trim code $&c (the code nearest 10 uA at the corner's supply)"
alterparam code = $&c
reset
destroy all
op
let x = i(vl1)
set inom = "$&x"
alterparam vsup = 1.08
reset
destroy all
op
let x = i(vl1)
set ilo = "$&x"
alterparam vsup = 1.32
reset
destroy all
op
let x = i(vl1)
set ihi = "$&x"
echo "# line: Iref $inom A at the corner's supply, $ilo A at 1.08 V, $ihi A at 1.32 V"
let iref_change_pct = ($ihi - $ilo) / $inom * 100
echo "iref_change_pct = $&iref_change_pct"
.endc
.end
