* common to the si_cell benches: supplies, bias, 1 MHz non-overlapping phases, input switch, cell under test and its load.
* The cell under test samples in phi1 (0-480 ns of each 1 us period) and holds in phi2 (500-980 ns);
* its output drives a second si_cell (xload) that samples while the first holds, as in a chain of cells.
* Everything here but the two cells is an ideal bench element. The phases are clocks.inc's and the input
* switch input.inc's, which the pattern bench's chain of cells shares.
*
* Parameters a bench may change (.param before the include, or alterparam): those of clocks.inc, and
*   vdd_step     a step of the cell under test's supply at t_step (0 here; the supply_step bench sets it)
.param vdd_step=0 t_step=2.75u
vdut vdd_dut 0 pwl(0 {vdd} {t_step} {vdd} {t_step + 1n} {vdd + vdd_step})
vload vdd_load 0 {vdd}
* bias currents into the cells' ibias inputs; the cell under test's is drawn from its own supply
ibdut vdd_dut ibias_dut 5u
ibload vdd_load ibias_load 5u
.include clocks.inc
.include input.inc
xdut in out_dut ph1 ph1b ph2 ibias_dut vdd_dut 0 ph2b pmab ph1a ph1ab si_cell
* the held output flows through vmeas into the load cell's input; while xdut samples, both switches at
* that node are open and it floats, as between two cells of a chain
vmeas out_dut in_load 0
xload in_load out_load ph2 ph2b ph1 ibias_load vdd_load 0 ph1b pmbb ph2a ph2ab si_cell
vloadout out_load 0 0.5
