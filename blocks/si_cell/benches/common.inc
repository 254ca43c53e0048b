* common to the si_cell benches: supplies, bias, 1 MHz non-overlapping phases, input switch, cell under test and its load.
* The cell under test samples in phi1 (0-480 ns of each 1 us period) and holds in phi2 (500-980 ns);
* its output drives a second si_cell (xload) that samples while the first holds, as in a chain of cells.
* Everything here but the two cells is an ideal bench element.
vdut vdd_dut 0 {vdd}
vload vdd_load 0 {vdd}
* bias currents into the cells' ibias inputs; the cell under test's is drawn from its own supply
ibdut vdd_dut ibias_dut 5u
ibload vdd_load ibias_load 5u
* phases: a = sampling of xdut, b = sampling of xload; each high 480 ns, 20 ns gaps, 1 ns edges.
* ph2 (and ph2b) also starts high for the first 5 ns: at the operating point both cells sample, so no
* memory gate floats. With xload's G floating (S1 off) the operating point at reltol = 1e-5 failed in
* every DC method and fell back to ngspice's transient op, which failed outright in one mismatch sample.
* From 6 ns on, ph2 repeats with the 1 us period (r=6n): low until 500 ns, high 501-980 ns.
vph1 ph1 0 pulse({vdd} 0 479n 1n 1n 519n 1u)
vph1b ph1b 0 pulse(0 {vdd} 479n 1n 1n 519n 1u)
vph2 ph2 0 pwl(0 {vdd} 5n {vdd} 6n 0 500n 0 501n {vdd} 980n {vdd} 981n 0 1006n 0) r=6n
vph2b ph2b 0 pwl(0 0 5n 0 6n {vdd} 500n {vdd} 501n 0 980n 0 981n {vdd} 1006n {vdd}) r=6n
* Miller amplifier phases: on 10-160 ns into each cell's sampling phase, off well before it ends
vpma pma 0 pulse(0 {vdd} 10n 1n 1n 150n 1u)
vpmb pmb 0 pulse(0 {vdd} 510n 1n 1n 150n 1u)
* input current iin into xdut's in pin while it samples; between samples it goes to a dump node
iin 0 nin {iin}
sin nin in ph1 0 swin
sdump nin vdump ph1b 0 swin
vdump vdump 0 0.5
.model swin sw vt=0.3 vh=0 ron=1 roff=1e12
xdut in out_dut ph1 ph1b ph2 ibias_dut vdd_dut 0 ph2b pma si_cell
* the held output flows through vmeas into the load cell's input
vmeas out_dut in_load 0
* while xdut samples, both switches at in_load are open: the node is parked at 0.45 V until phi2 (ideal switch)
vpark vpark 0 0.45
spark in_load vpark ph1 0 swin
xload in_load out_load ph2 ph2b ph1 ibias_load vdd_load 0 ph1b pmb si_cell
vloadout out_load 0 0.5
