* offset_skew: offset of si_cell (held output at zero input) with the complement of one clock pair skewed
* The offset bench (offset.sp), run six times: the complement of each complementary pair of the cell under
* test delayed by -0.5 ns and by +0.5 ns, one pair at a time (common.inc's sk_a: phi1ab against phi1a, the
* advanced pair of S1 and S1d; sk_1: phi1b against phi1, the input switch; sk_2: phi2b against phi2, the
* output switch and the load cell's input switch). 0.5 ns is the project's assumption for the skew between
* a clock and its complement (docs/si_cell/design-notes.md, section 5). Phases, input and bias currents
* are ideal bench sources.
* Each case prints, with no '=' so that signoff does not judge it alone,
*   offset_skew_case PAIR SKEW OFFSET_NA
* (the held output with the cell's inversion taken out, less the input, in nA; the read is preset to a
* value that fails, and a run that stopped short of the read keeps it), and signoff's post script (python3 -m hoard_bias.measure offset_skew) prints
* offset_na, the worst of the six: the one of largest magnitude, with its sign.
* Each case runs as the offset bench does: one period at a 10 ns maximum step (the skewed edges are breakpoints
* of ngspice's step control), the held output read in the first hold, 0.80-0.95 us at 1 MHz, the window and the
* transient written from clocks.inc's parameters as in offset.sp (docs/si_cell/cost.md).
.param iin=0
.include common.inc
.control
set num_threads=1
foreach sk -0.5n 0.5n
  alterparam sk_a = $sk
  reset
  save i(vmeas)
  let t_stop = per
  tran 10n $&t_stop
  let iout = -1
  let t_end = time[length(time) - 1]
  let t_from = t2r + 0.30 * per
  let t_to = t2f - 0.03 * per
  if t_end >= t_to
    meas tran iout avg i(vmeas) from=$&t_from to=$&t_to
  end
  let offset_na = (-iout - 0) * 1e9
  echo "offset_skew_case phi1a $sk $&offset_na"
  destroy all
end
alterparam sk_a = 0
foreach sk -0.5n 0.5n
  alterparam sk_1 = $sk
  reset
  save i(vmeas)
  let t_stop = per
  tran 10n $&t_stop
  let iout = -1
  let t_end = time[length(time) - 1]
  let t_from = t2r + 0.30 * per
  let t_to = t2f - 0.03 * per
  if t_end >= t_to
    meas tran iout avg i(vmeas) from=$&t_from to=$&t_to
  end
  let offset_na = (-iout - 0) * 1e9
  echo "offset_skew_case phi1 $sk $&offset_na"
  destroy all
end
alterparam sk_1 = 0
foreach sk -0.5n 0.5n
  alterparam sk_2 = $sk
  reset
  save i(vmeas)
  let t_stop = per
  tran 10n $&t_stop
  let iout = -1
  let t_end = time[length(time) - 1]
  let t_from = t2r + 0.30 * per
  let t_to = t2f - 0.03 * per
  if t_end >= t_to
    meas tran iout avg i(vmeas) from=$&t_from to=$&t_to
  end
  let offset_na = (-iout - 0) * 1e9
  echo "offset_skew_case phi2 $sk $&offset_na"
  destroy all
end
alterparam sk_2 = 0
.endc
.end
