* pattern: write-and-read pattern test of a chain of four si_cells clocked as in a converter, 1 MHz clock
* The chain x1..x4 is a trimmed array of the current memory ("hoard-bias: architecture", section 2.1,
* write-and-read pattern test): x1 samples in phi1 and holds in phi2, x2 samples in phi2 and holds in the next
* phi1, x3 as x1, x4 as x2; x5 is the load of the last cell, as the load cell of the other benches. Each held
* output flows through a 0 V source into the next cell's input; four inversions leave the chain's output
* with the input's sign. Phases and the input switch are clocks.inc's and input.inc's; supplies and bias
* currents are ideal bench sources (5 uA into each cell's ibias).
* The written sequence, 16 currents in uA, each value written twice; the two predecessors of a value's two
* writes are at least 10 uA apart (half of the 20 uA span; the full scale is 10 uA), so each value is written
* once from above and once from below, and +10, -10, +10 is a full-scale reversal and back:
*   write k:      0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15
*   current:    -10   3  -5  -2  -8  -5   0   3   6   0  10 -10  10  -8   6  -2    (0 before write 0)
* Write k is sampled by x1 in period k+1 (the input source steps at k+0.7 us, while the input is switched to the
* dump node) and held by x4 in period k+3, two periods later; it is read as the mean current out of x4's out pin
* over 0.30-0.45 us of that period, as the offset bench reads its cell's held output, while x5 samples it.
* The bench prints, in nA,
*   pattern_read K WRITTEN_NA READ_NA
* and signoff's post script (python3 -m hoard_bias.measure pattern) prints history_na (the largest difference
* between the two reads of one value), gain_err_pct (the slope of the best straight line of the reads against
* the written values, less one) and error_na (the largest |read - written|). A read that finds nothing is
* preset to +1 A and -1 A in turn, so that it fails every figure.
.param iin=0
.include clocks.inc
.include input.inc
vddc vdd_c 0 {vdd}
ib1 vdd_c ibias1 5u
ib2 vdd_c ibias2 5u
ib3 vdd_c ibias3 5u
ib4 vdd_c ibias4 5u
ib5 vdd_c ibias5 5u
* the written sequence, added to input.inc's iin (0 here)
istep 0 nin pwl(0 0 0.699u 0 0.700u -10u 1.699u -10u 1.700u 3u 2.699u 3u 2.700u -5u
+ 3.699u -5u 3.700u -2u 4.699u -2u 4.700u -8u 5.699u -8u 5.700u -5u 6.699u -5u 6.700u 0
+ 7.699u 0 7.700u 3u 8.699u 3u 8.700u 6u 9.699u 6u 9.700u 0 10.699u 0 10.700u 10u
+ 11.699u 10u 11.700u -10u 12.699u -10u 12.700u 10u 13.699u 10u 13.700u -8u 14.699u -8u 14.700u 6u
+ 15.699u 6u 15.700u -2u)
x1 in out1 ph1 ph1b ph2 ibias1 vdd_c 0 ph2b pmab ph1a ph1ab si_cell
vm1 out1 in2 0
x2 in2 out2 ph2 ph2b ph1 ibias2 vdd_c 0 ph1b pmbb ph2a ph2ab si_cell
vm2 out2 in3 0
* x3's output switch closes on ph2, x4's input switch on ph2 too
x3 in3 out3 ph1 ph1b ph2 ibias3 vdd_c 0 ph2b pmab ph1a ph1ab si_cell
vm3 out3 in4 0
x4 in4 out4 ph2 ph2b ph1 ibias4 vdd_c 0 ph1b pmbb ph2a ph2ab si_cell
vm4 out4 in5 0
x5 in5 out5 ph1 ph1b ph2 ibias5 vdd_c 0 ph2b pmab ph1a ph1ab si_cell
vout5 out5 0 0.5
.control
set num_threads=1
save i(vm4)
* 10 ns maximum step: the clock edges are breakpoints of ngspice's step control; with the KLU solver about 0.4
* of the time of 2 ns, the figures within 0.3 nA and 0.003 % (docs/si_cell/cost.md)
tran 10n 18.5u
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let k = 0
let preset = 1
foreach w_ua -10 3 -5 -2 -8 -5 0 3 6 0 10 -10 10 -8 6 -2
  let t_from = (k + 3 + 0.30) * 1u
  let t_to = (k + 3 + 0.45) * 1u
  let rd = preset
  let preset = -preset
  if t_end >= t_to
    meas tran rd avg i(vm4) from=$&t_from to=$&t_to
  end
  let w_na = $w_ua * 1e3
  let r_na = rd * 1e9
  echo "pattern_read $&k $&w_na $&r_na"
  let k = k + 1
end
.endc
.end
