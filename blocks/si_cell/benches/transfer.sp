* transfer: held output of si_cell against its input over -10..+10 uA in 21 steps, 1 MHz clock
* The cell under test (xdut) samples in phi1 and holds in phi2; its output feeds a second si_cell (xload)
* that samples in phi2, as the next cell of a chain does. Phases, input and bias currents are ideal bench sources.
* Sample j (j = 0..20) is the input -10 + j uA: xdut samples it in period j+1 (from j+1 us) and holds it in
* that period's phi2; the input source steps by 1 uA at j+0.7 us, while the input is switched to the dump
* node. Period 0 samples -10 uA too, so that every read follows a sampled value. (Times at 1 MHz; the bench
* writes each from clocks.inc's period and edges.)
* Each held output is the mean current out of xdut's out pin over 0.80-0.95 us of its period, as in the
* offset bench, with the cell's inversion taken out (y = -i(vmeas)). The bench prints, in nA,
*   transfer_sample J X_NA Y_NA
* and signoff's post script (python3 -m hoard_bias.measure transfer) fits the best straight line to the 21
* pairs and prints nonlinearity_pct (largest deviation from it, in % of the 10 uA full-scale input) and
* gain_err_pct (its slope less one). A read that finds nothing is preset to +1 A and -1 A in turn, so that
* one failed read is a 1 A spike and a run whose reads all fail is a +-1 A zigzag, not a flat line (which
* would meet the nonlinearity row): either fails both rows.
.param iin=0
.include common.inc
* the input's steps, from clocks.inc's per: each goes from 0.699 to 0.7 per into its period (j+0.699 to
* j+0.700 us at 1 MHz), 0.3 per before the next sampling phase, while the input is switched to the dump
* node; written (k + 0.699)*per, which ngspice evaluates at 1 us to the very k.699u written before (it
* writes the value back into the line with 16 digits: design notes, section 12)
* the stepped input, added to common.inc's iin (0 here)
istep 0 nin pwl(0 -10u {(1 + 0.699)*per} -10u {(1 + 0.7)*per} -9u
+ {(2 + 0.699)*per} -9u {(2 + 0.7)*per} -8u {(3 + 0.699)*per} -8u {(3 + 0.7)*per} -7u
+ {(4 + 0.699)*per} -7u {(4 + 0.7)*per} -6u {(5 + 0.699)*per} -6u {(5 + 0.7)*per} -5u
+ {(6 + 0.699)*per} -5u {(6 + 0.7)*per} -4u {(7 + 0.699)*per} -4u {(7 + 0.7)*per} -3u
+ {(8 + 0.699)*per} -3u {(8 + 0.7)*per} -2u {(9 + 0.699)*per} -2u {(9 + 0.7)*per} -1u
+ {(10 + 0.699)*per} -1u {(10 + 0.7)*per} 0u {(11 + 0.699)*per} 0u {(11 + 0.7)*per} 1u
+ {(12 + 0.699)*per} 1u {(12 + 0.7)*per} 2u {(13 + 0.699)*per} 2u {(13 + 0.7)*per} 3u
+ {(14 + 0.699)*per} 3u {(14 + 0.7)*per} 4u {(15 + 0.699)*per} 4u {(15 + 0.7)*per} 5u
+ {(16 + 0.699)*per} 5u {(16 + 0.7)*per} 6u {(17 + 0.699)*per} 6u {(17 + 0.7)*per} 7u
+ {(18 + 0.699)*per} 7u {(18 + 0.7)*per} 8u {(19 + 0.699)*per} 8u {(19 + 0.7)*per} 9u
+ {(20 + 0.699)*per} 9u {(20 + 0.7)*per} 10u)
.control
set num_threads=1
save i(vmeas)
* 10 ns maximum step: the clock edges are breakpoints of ngspice's step control; with the KLU solver about
* half the time of 2 ns at the same figures (docs/si_cell/cost.md)
* 22 periods (22 us at 1 MHz); each read is offset.sp's window in period j + 1, t2r + 0.30 per to t2f - 0.03 per
* into it (j+1.80 to j+1.95 us at 1 MHz), all from clocks.inc's parameters
let t_stop = 22 * per
tran 10n $&t_stop
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let j = 0
let preset = 1
while j < 21
  let t_from = (j + 1) * per + t2r + 0.30 * per
  let t_to = (j + 1) * per + t2f - 0.03 * per
  let iout = preset
  let preset = -preset
  if t_end >= t_to
    meas tran iout avg i(vmeas) from=$&t_from to=$&t_to
  end
  let x_na = (-10 + j) * 1e3
  let y_na = -iout * 1e9
  echo "transfer_sample $&j $&x_na $&y_na"
  let j = j + 1
end
.endc
.end
