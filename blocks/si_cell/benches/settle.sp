* settle: settling of si_cell's memory current after a full-scale input step, 1 MHz clock, in two cells:
* the cell under test (xdut), driven by the bench's ideal input, and the load cell (xload), driven by xdut's
* held output through xdut's output and xload's input transmission gates while xdut's cascode moves, as
* the next cell of a chain is driven. Phases, input and bias currents are ideal bench sources.
* xdut samples in phi1 (from k us; S1 opens at k+0.474 us, on the advanced phase phi1a) and holds in phi2;
* xload samples in phi2 (from k+0.5 us; its S1 opens at k+0.975 us). The input source changes at k-0.3 us,
* while the input is switched to the dump node, so each step reaches xdut at the start of a sampling phase
* and xload half a period later. (Times at 1 MHz: every instant of the bench, its reads, its input's steps,
* the T0 and TEND that it prints and its transient's length, is written from clocks.inc's period and edges,
* so that it follows them; blocks/si_cell/benches/README.md.) Inputs by period (xload's is xdut's held
* output, -iin):
*   period:  0    1    2    3    4    5    6    7
*   xdut:   -10  -10  +10  +10  -10  -10  -9   +9    uA (up step in 2, down step in 4)
*   xload:  +10  +10  -10  -10  +10  +10  +9   -9    uA (down step in 2, up step in 4)
* The memory current is M1's drain current, a function of its gate voltage V(G) (M1's drain is held by the
* regulated cascode). Devices of the extracted netlist are renumbered, so the bench reads V(xdut.g) and
* V(xload.g) and turns a gate-voltage error into a current error with each memory's own transconductance at
* the step's final value, measured in the same run: 1 uA over the V(G) difference between the samples of
* +10 and +9 uA (or -10 and -9 uA) of that cell's input.
* It prints, for the post script (python3 -m hoard_bias.measure settle):
*   settle_step CELL DIR T0_S TEND_S VG_START VG_FINAL VG_CAL CAL_UA
* (CELL: dut or load; DIR: up or down, of that cell's input; T0: start of its sampling phase's rising edge;
*  TEND: start of the fall of its advanced phase, when S1 opens; VG_START: V(G) settled before the step;
*  VG_FINAL: V(G) at the end of the next period's sampling, same input; VG_CAL: V(G) at the end of the
*  calibration period, CAL_UA less in magnitude)
* and writes V(xdut.g) to settle_vg.txt and V(xload.g) to settle_vg_load.txt in the run's folder. The post
* script prints settle_ns, the slowest of the four steps: from T0 to the last time the memory current is
* more than 10 nA from its final value. A step that does not happen or never settles prints the whole
* window (TEND - T0: 475 ns at 1 MHz and 1 ns edges).
.param iin=0
.include common.inc
* the input's steps, from clocks.inc's per: each goes from 0.699 to 0.7 per into its period (k+0.699 to
* k+0.700 us at 1 MHz), 0.3 per before the next sampling phase, while the input is switched to the dump
* node; written (k + 0.699)*per, which ngspice evaluates at 1 us to the very k.699u written before (it
* writes the value back into the line with 16 digits: design notes, section 12)
* the stepped input, added to common.inc's iin (0 here)
istep 0 nin pwl(0 -10u {(1 + 0.699)*per} -10u {(1 + 0.7)*per} 10u {(3 + 0.699)*per} 10u {(3 + 0.7)*per} -10u
+ {(5 + 0.699)*per} -10u {(5 + 0.7)*per} -9u {(6 + 0.699)*per} -9u {(6 + 0.7)*per} 9u)
.control
set num_threads=1
set numdgt=9
save v(xdut.g) v(xload.g)
* 8 periods (8 us at 1 MHz); every instant below is written from clocks.inc's parameters (.csparam)
let t_stop = 8 * per
tran 1n $&t_stop
* V(G) read 0.002 per (2 ns at 1 MHz) before S1 opens: t1f - adv - 0.002 per into period k for xdut (k+0.472
* us), t2f - adv - 0.002 per for xload (k+0.973 us)
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let rd_dut = t1f - adv - 0.002 * per
let rd_load = t2f - adv - 0.002 * per
let vg1 = -1
let vg3 = -1
let vg5 = -1
let vg6 = -1
let vg7 = -1
let t_rd = 1 * per + rd_dut
if t_end >= t_rd
  meas tran vg1 find v(xdut.g) at=$&t_rd
end
let t_rd = 3 * per + rd_dut
if t_end >= t_rd
  meas tran vg3 find v(xdut.g) at=$&t_rd
end
let t_rd = 5 * per + rd_dut
if t_end >= t_rd
  meas tran vg5 find v(xdut.g) at=$&t_rd
end
let t_rd = 6 * per + rd_dut
if t_end >= t_rd
  meas tran vg6 find v(xdut.g) at=$&t_rd
end
let t_rd = 7 * per + rd_dut
if t_end >= t_rd
  meas tran vg7 find v(xdut.g) at=$&t_rd
end
* T0: the start of phi1's rise (k per - tedge); TEND: the start of phi1a's fall, S1 opening (k per + t1f - adv)
let t0 = 2 * per - tedge
let tend = 2 * per + t1f - adv
echo "settle_step dut up $&t0 $&tend $&vg1 $&vg3 $&vg7 1"
let t0 = 4 * per - tedge
let tend = 4 * per + t1f - adv
echo "settle_step dut down $&t0 $&tend $&vg3 $&vg5 $&vg6 1"
let wl1 = -1
let wl3 = -1
let wl5 = -1
let wl6 = -1
let wl7 = -1
let t_rd = 1 * per + rd_load
if t_end >= t_rd
  meas tran wl1 find v(xload.g) at=$&t_rd
end
let t_rd = 3 * per + rd_load
if t_end >= t_rd
  meas tran wl3 find v(xload.g) at=$&t_rd
end
let t_rd = 5 * per + rd_load
if t_end >= t_rd
  meas tran wl5 find v(xload.g) at=$&t_rd
end
let t_rd = 6 * per + rd_load
if t_end >= t_rd
  meas tran wl6 find v(xload.g) at=$&t_rd
end
let t_rd = 7 * per + rd_load
if t_end >= t_rd
  meas tran wl7 find v(xload.g) at=$&t_rd
end
* T0: the start of phi2's rise (k per + t2r); TEND: the start of phi2a's fall, xload's S1 opening (k per + t2f - adv)
let t0 = 2 * per + t2r
let tend = 2 * per + t2f - adv
echo "settle_step load down $&t0 $&tend $&wl1 $&wl3 $&wl7 1"
let t0 = 4 * per + t2r
let tend = 4 * per + t2f - adv
echo "settle_step load up $&t0 $&tend $&wl3 $&wl5 $&wl6 1"
wrdata settle_vg.txt v(xdut.g)
wrdata settle_vg_load.txt v(xload.g)
.endc
.end
