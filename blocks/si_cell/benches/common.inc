* common to the si_cell benches: supplies, bias, 1 MHz non-overlapping phases, input switch, cell under test and its load.
* The cell under test samples in phi1 (0-480 ns of each 1 us period) and holds in phi2 (500-980 ns);
* its output drives a second si_cell (xload) that samples while the first holds, as in a chain of cells.
* Everything here but the two cells is an ideal bench element. The cells, phases and input switch are
* dut.inc's (which reads clocks.inc and input.inc; the pattern bench's chain shares the last two); here the
* cell under test's rails are tied to the supply and to ground. The supply_step bench reads dut.inc alone
* and steps them.
*
* Parameters a bench may change (.param before the include, or alterparam): those of clocks.inc.
vdut vdd_dut 0 {vdd}
vsdut vss_dut 0 0
.include dut.inc
