* droop: change of si_cell's held output over 500 ns of the hold phase, 1 MHz clock, at -10, 0 and +10 uA input
* The cell under test (xdut) samples in phi1 and holds in phi2 (G floats from 480 ns to the next period);
* its output feeds a second si_cell (xload) that samples in phi2. Phases, input and bias currents are ideal bench sources.
* The output is read as 10 ns means at 2.80 us and at 2.97 us (just before phi2 ends), and the change is scaled
* to 500 ns: droop_na = -(i(2.97u) - i(2.80u)) * 500/170, sign of the held output. The first read waits for the
* load cell: its Miller amplifier turns off at 2.66 us, and until about 2.78 us its input moves and with it
* xdut's output; from 2.78 us on the output falls at a constant rate, which is M1's current following V(G)
* (blocks/si_cell/probes/droop_window.sh; design notes, section 10.3).
* The times are those at 1 MHz; the bench writes them from clocks.inc's parameters: the reads 0.795-0.805 per
* into period 2 and t2f - 0.015 per to t2f - 0.005 per into it (0.965-0.975 per), the scale half a period
* (per/2, 500 ns at 1 MHz, the hold that the sizing tool's Timing gives the droop row) over the distance of the
* two reads (0.17 per), and the transient three periods.
* Prints droop_na once for each input.
.param iin=0
.include common.inc
.control
set num_threads=1
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vmeas)
  let t_stop = 3 * per
  tran 2n $&t_stop
  let i_early = 1
  let i_late = -1
  let t_end = time[length(time) - 1]
  let e_from = 2 * per + 0.795 * per
  let e_to = 2 * per + 0.805 * per
  let l_from = 2 * per + t2f - 0.015 * per
  let l_to = 2 * per + t2f - 0.005 * per
  if t_end >= l_to
    meas tran i_early avg i(vmeas) from=$&e_from to=$&e_to
    meas tran i_late avg i(vmeas) from=$&l_from to=$&l_to
  end
  let droop_na = -(i_late - i_early) * 1e9 * (per / 2) / (l_from - e_from)
  echo "droop_na = $&droop_na"
  destroy all
end
.endc
.end
