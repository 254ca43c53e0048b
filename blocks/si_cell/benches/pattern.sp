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
* (Times at 1 MHz: the bench writes every step, read and its transient's length from clocks.inc's period and
* edges.)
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
* the input's steps, from clocks.inc's per: each goes from 0.699 to 0.7 per into its period (k+0.699 to
* k+0.700 us at 1 MHz), 0.3 per before the next sampling phase, while the input is switched to the dump
* node; written (k + 0.699)*per, which ngspice evaluates at 1 us to the very k.699u written before (it
* writes the value back into the line with 16 digits: design notes, section 12)
* the written sequence, added to input.inc's iin (0 here)
istep 0 nin pwl(0 0 {(0 + 0.699)*per} 0 {(0 + 0.7)*per} -10u {(1 + 0.699)*per} -10u {(1 + 0.7)*per} 3u
+ {(2 + 0.699)*per} 3u {(2 + 0.7)*per} -5u {(3 + 0.699)*per} -5u {(3 + 0.7)*per} -2u
+ {(4 + 0.699)*per} -2u {(4 + 0.7)*per} -8u {(5 + 0.699)*per} -8u {(5 + 0.7)*per} -5u
+ {(6 + 0.699)*per} -5u {(6 + 0.7)*per} 0 {(7 + 0.699)*per} 0 {(7 + 0.7)*per} 3u
+ {(8 + 0.699)*per} 3u {(8 + 0.7)*per} 6u {(9 + 0.699)*per} 6u {(9 + 0.7)*per} 0
+ {(10 + 0.699)*per} 0 {(10 + 0.7)*per} 10u {(11 + 0.699)*per} 10u {(11 + 0.7)*per} -10u
+ {(12 + 0.699)*per} -10u {(12 + 0.7)*per} 10u {(13 + 0.699)*per} 10u {(13 + 0.7)*per} -8u
+ {(14 + 0.699)*per} -8u {(14 + 0.7)*per} 6u {(15 + 0.699)*per} 6u {(15 + 0.7)*per} -2u)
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
* 18.5 periods (18.5 us at 1 MHz); read k is 0.30-0.45 per into period k + 3, all from clocks.inc's parameters
let t_stop = 18.5 * per
tran 10n $&t_stop
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let k = 0
let preset = 1
foreach w_ua -10 3 -5 -2 -8 -5 0 3 6 0 10 -10 10 -8 6 -2
  let t_from = (k + 3) * per + 0.30 * per
  let t_to = (k + 3) * per + 0.45 * per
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
