* settle: settling of si_cell's memory current after a full-scale input step, 1 MHz clock
* The cell under test (xdut) samples in phi1 (from k us to k+0.479 us of period k) and holds in phi2; its
* output feeds a second si_cell (xload) that samples in phi2. Phases, input and bias currents are ideal
* bench sources. The input source changes at k-0.3 us, while the input is switched to the dump node, so
* each step reaches the cell at the start of a sampling phase. Inputs by period:
*   0: -10 uA   1: -10 uA   2: +10 uA (up step)    3: +10 uA (final of the up step)
*   4: -10 uA (down step)   5: -10 uA (final of the down step)   6: -9 uA   7: +9 uA
* The memory current is M1's drain current, a function of its gate voltage V(G) (M1's drain is held by the
* regulated cascode). Devices of the extracted netlist are renumbered, so the bench reads V(xdut.g) and turns
* a gate-voltage error into a current error with the memory's own transconductance at the step's final
* value, measured in the same run: 1 uA over the V(G) difference between periods 3 and 7 (+10 and +9 uA)
* for the up step, and between 5 and 6 (-10 and -9 uA) for the down step.
* It prints, for the post script (python3 -m hoard_bias.measure settle):
*   settle_step DIR T0_S TEND_S VG_START VG_FINAL VG_CAL CAL_UA
* (T0: start of the sampling phase's rising edge; TEND: end of the sampling phase, before phi1 falls;
*  VG_START: V(G) settled before the step; VG_FINAL: V(G) at the end of the next period, same input;
*  VG_CAL: V(G) at the end of the calibration period, CAL_UA less in magnitude)
* and writes V(xdut.g) against time to settle_vg.txt in the run's folder. The post script prints settle_ns,
* the slower of the two steps: from T0 to the last time the memory current is more than 10 nA from its
* final value. A step that does not happen or never settles prints the whole window (480 ns).
.param iin=0
.include common.inc
* the stepped input, added to common.inc's iin (0 here)
istep 0 nin pwl(0 -10u 1.699u -10u 1.700u 10u 3.699u 10u 3.700u -10u 5.699u -10u 5.700u -9u
+ 6.699u -9u 6.700u 9u)
.control
set num_threads=1
set numdgt=9
save v(xdut.g)
tran 1n 7.5u
* V(G) read as its value at 478 ns into a sampling phase, before phi1 falls
let vg1 = -1
let vg3 = -1
let vg5 = -1
let vg6 = -1
let vg7 = -1
meas tran vg1 find v(xdut.g) at=1.478u
meas tran vg3 find v(xdut.g) at=3.478u
meas tran vg5 find v(xdut.g) at=5.478u
meas tran vg6 find v(xdut.g) at=6.478u
meas tran vg7 find v(xdut.g) at=7.478u
echo "settle_step up 1.999e-6 2.479e-6 $&vg1 $&vg3 $&vg7 1"
echo "settle_step down 3.999e-6 4.479e-6 $&vg3 $&vg5 $&vg6 1"
wrdata settle_vg.txt v(xdut.g)
.endc
.end
