* the cell under test and its load, for the si_cell benches: bias, 1 MHz non-overlapping phases, input
* switch, xdut and xload. xdut's rails are the nodes vdd_dut and vss_dut, which the including deck drives:
* common.inc ties them to vdd and to ground; the supply_step bench steps them. The phases (clocks.inc), the
* input (input.inc) and xload are referred to ground (node 0), the clocks' and the sources' own ground.
* The cell under test samples in phi1 (0-480 ns of each 1 us period) and holds in phi2 (500-980 ns);
* its output drives a second si_cell (xload) that samples while the first holds, as in a chain of cells.
* Everything here but the two cells is an ideal bench element.
vload vdd_load 0 {vdd}
* bias currents into the cells' ibias inputs; the cell under test's is drawn from its own supply
ibdut vdd_dut ibias_dut 5u
ibload vdd_load ibias_load 5u
.include clocks.inc
.include input.inc
xdut in out_dut ph1 ph1b ph2 ibias_dut vdd_dut vss_dut ph2b pmab ph1a ph1ab si_cell
* the held output flows through vmeas into the load cell's input; while xdut samples, both switches at
* that node are open and it floats, as between two cells of a chain
vmeas out_dut in_load 0
xload in_load out_load ph2 ph2b ph1 ibias_load vdd_load 0 ph1b pmbb ph2a ph2ab si_cell
vloadout out_load 0 0.5
