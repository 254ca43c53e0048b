* settle: settling of si_cell's memory current after a full-scale input step, 1 MHz clock, in two cells:
* the cell under test (xdut), driven by the bench's ideal input, and the load cell (xload), driven by xdut's
* held output through xdut's output and xload's input transmission gates while xdut's cascode moves, as
* the next cell of a chain is driven. Phases, input and bias currents are ideal bench sources.
* xdut samples in phi1 (from k us; S1 opens at k+0.474 us, on the advanced phase phi1a) and holds in phi2;
* xload samples in phi2 (from k+0.5 us; its S1 opens at k+0.975 us). The input source changes at k-0.3 us,
* while the input is switched to the dump node, so each step reaches xdut at the start of a sampling phase
* and xload half a period later. Inputs by period (xload's is xdut's held output, -iin):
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
* window (475 ns).
.param iin=0
.include common.inc
* the stepped input, added to common.inc's iin (0 here)
istep 0 nin pwl(0 -10u 1.699u -10u 1.700u 10u 3.699u 10u 3.700u -10u 5.699u -10u 5.700u -9u
+ 6.699u -9u 6.700u 9u)
.control
set num_threads=1
set numdgt=9
save v(xdut.g) v(xload.g)
tran 1n 8u
* V(G) read 2 ns before S1 opens: at k+0.472 us (xdut) and k+0.973 us (xload)
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let vg1 = -1
let vg3 = -1
let vg5 = -1
let vg6 = -1
let vg7 = -1
if t_end >= 1.472u
  meas tran vg1 find v(xdut.g) at=1.472u
end
if t_end >= 3.472u
  meas tran vg3 find v(xdut.g) at=3.472u
end
if t_end >= 5.472u
  meas tran vg5 find v(xdut.g) at=5.472u
end
if t_end >= 6.472u
  meas tran vg6 find v(xdut.g) at=6.472u
end
if t_end >= 7.472u
  meas tran vg7 find v(xdut.g) at=7.472u
end
echo "settle_step dut up 1.999e-6 2.474e-6 $&vg1 $&vg3 $&vg7 1"
echo "settle_step dut down 3.999e-6 4.474e-6 $&vg3 $&vg5 $&vg6 1"
let wl1 = -1
let wl3 = -1
let wl5 = -1
let wl6 = -1
let wl7 = -1
if t_end >= 1.973u
  meas tran wl1 find v(xload.g) at=1.973u
end
if t_end >= 3.973u
  meas tran wl3 find v(xload.g) at=3.973u
end
if t_end >= 5.973u
  meas tran wl5 find v(xload.g) at=5.973u
end
if t_end >= 6.973u
  meas tran wl6 find v(xload.g) at=6.973u
end
if t_end >= 7.973u
  meas tran wl7 find v(xload.g) at=7.973u
end
echo "settle_step load down 2.5e-6 2.975e-6 $&wl1 $&wl3 $&wl7 1"
echo "settle_step load up 4.5e-6 4.975e-6 $&wl3 $&wl5 $&wl6 1"
wrdata settle_vg.txt v(xdut.g)
wrdata settle_vg_load.txt v(xload.g)
.endc
.end
