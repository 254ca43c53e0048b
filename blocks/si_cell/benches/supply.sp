* supply: mean supply current of si_cell over one whole 1 MHz clock period, bias included, at -10, 0 and +10 uA input
* The cell under test (xdut) has its own supply source vdut; its 5 uA bias current is drawn from that supply too.
* Its output feeds a second si_cell (xload) on a separate supply. Phases, input and bias currents are ideal bench sources.
* Prints idd_ua once for each input. The read is preset to -1 A (a current of 1 A out of the supply, 1e6 uA),
* so a measure that finds nothing prints a figure that fails the row's 60 uA.
.param iin=0
.include common.inc
.control
set num_threads=1
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vdut)
  * 10 ns maximum step: the clock edges are breakpoints of ngspice's step control (docs/si_cell/cost.md)
  * 3.01 periods (3.01 us at 1 MHz): 0.01 per past the read, so that the last point is not short of the read's
  * end by a rounding of the clock's written edges (at 3 us flat the last point fell short and the read kept its
  * failing preset, CI at 974ebe3); the read is the third period, 2-3 us at 1 MHz, from clocks.inc's per
  let t_stop = 3.01 * per
  tran 10n $&t_stop
  let idd = -1
  let t_end = time[length(time) - 1]
  let t_from = 2 * per
  let t_to = 3 * per
  if t_end >= t_to
    meas tran idd avg i(vdut) from=$&t_from to=$&t_to
  end
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
  destroy all
end
.endc
.end
