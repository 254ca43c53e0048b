* supply_step: change of si_cell's held output over one hold phase when the cell's supply steps by +10 mV
* in the middle of that hold, 1 MHz clock, at -10, 0 and +10 uA input
* The cell under test (xdut) samples in phi1 and holds in phi2 (G floats from 475 ns to the next period);
* its output feeds a second si_cell (xload) that samples in phi2. Phases, input and bias currents are ideal
* bench sources. xdut's supply vdut steps from 1.2 V to 1.21 V at 2.750-2.751 us, halfway through the hold
* of 2.50-2.98 us; xload has its own supply, which does not move. 10 mV is the project's assumption for
* the movement of a shared 1.2 V rail (docs/si_cell/design-notes.md, section 6).
* The output is read as 10 ns means at 2.74 us (just before the step) and at 2.97 us (just before phi2 ends):
* change_na = -(i(2.97u) - i(2.74u)), sign of the held output, not scaled: the step's share and 230 ns of
* droop together. The first read waits for the load cell, whose Miller amplifier turns off at 2.66 us and
* whose input then moves xdut's output until about 2.78 us; at 2.74 us what is left of that is at most
* 0.14 nA at the probed points (blocks/si_cell/probes/droop_window.sh; design notes, section 10.3).
* Prints change_na once for each input; a read that finds nothing is preset so that the figure fails.
.param iin=0
.include common.inc
.control
set num_threads=1
* common.inc's step of xdut's supply at t_step = 2.75 us, 0 there, is set to 10 mV here
alterparam vdd_step = 10m
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vmeas)
  tran 2n 3u
  let i_early = 1
  let i_late = -1
  let t_end = time[length(time) - 1]
  if t_end >= 2.975u
    meas tran i_early avg i(vmeas) from=2.735u to=2.745u
    meas tran i_late avg i(vmeas) from=2.965u to=2.975u
  end
  let change_na = -(i_late - i_early) * 1e9
  echo "change_na = $&change_na"
  destroy all
end
.endc
.end
