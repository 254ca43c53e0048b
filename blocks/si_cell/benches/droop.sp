* droop: change of si_cell's held output over 500 ns of the hold phase, 1 MHz clock, at -10, 0 and +10 uA input
* The cell under test (xdut) samples in phi1 and holds in phi2 (G floats from 480 ns to the next period);
* its output feeds a second si_cell (xload) that samples in phi2. Phases, input and bias currents are ideal bench sources.
* The output is read as 10 ns means at 2.80 us and at 2.97 us (just before phi2 ends), and the change is scaled
* to 500 ns: droop_na = -(i(2.97u) - i(2.80u)) * 500/170, sign of the held output. The first read waits for the
* load cell: its Miller amplifier turns off at 2.66 us, and until about 2.78 us its input moves and with it
* xdut's output; from 2.78 us on the output falls at a constant rate, which is M1's current following V(G)
* (blocks/si_cell/probes/droop_window.sh; design notes, section 10.3).
* Prints droop_na once for each input.
.param iin=0
.include common.inc
.control
set num_threads=1
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vmeas)
  tran 2n 3u
  let i_early = 1
  let i_late = -1
  let t_end = time[length(time) - 1]
  if t_end >= 2.975u
    meas tran i_early avg i(vmeas) from=2.795u to=2.805u
    meas tran i_late avg i(vmeas) from=2.965u to=2.975u
  end
  let droop_na = -(i_late - i_early) * 1e9 * 500 / 170
  echo "droop_na = $&droop_na"
  destroy all
end
.endc
.end
