* offset: held output of si_cell at zero input, 1 MHz clock
* The cell under test (xdut) samples in phi1 and holds in phi2; its output feeds a second si_cell (xload)
* that samples in phi2, as the next cell of a chain does. Phases, input and bias currents are ideal bench sources.
* Prints offset_na: the held output with the cell's inversion taken out, less the input, in nA.
.param iin=0
.include common.inc
.control
set num_threads=1
save i(vmeas)
* 10 ns maximum step and one period: the held output is read in the first hold, 0.80-0.95 us; with ngspice's KLU
* solver ([spice] options) that is about a quarter of the time of 2 ns and three periods, and the offset moves
* by less than the numerical floor (docs/si_cell/cost.md, the same nine points before and after)
* (the period, the window and the guard from clocks.inc's parameters: 1 us, 0.80-0.95 us at 1 MHz)
let t_stop = per
tran 10n $&t_stop
* the held output: mean current out of xdut's out pin late in the first phi2, 0.30 per after phi2 rises until
* 0.03 per before it falls (0.80-0.95 us at 1 MHz);
* preset to a value that fails, so a measure that finds nothing prints a failing figure
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let iout = -1
let t_end = time[length(time) - 1]
let t_from = t2r + 0.30 * per
let t_to = t2f - 0.03 * per
if t_end >= t_to
  meas tran iout avg i(vmeas) from=$&t_from to=$&t_to
end
let offset_na = (-iout - 0) * 1e9
echo "offset_na = $&offset_na"
.endc
.end
