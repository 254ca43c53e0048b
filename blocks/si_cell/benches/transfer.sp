* transfer: held output of si_cell against its input over -10..+10 uA in 21 steps, 1 MHz clock
* The cell under test (xdut) samples in phi1 and holds in phi2; its output feeds a second si_cell (xload)
* that samples in phi2, as the next cell of a chain does. Phases, input and bias currents are ideal bench sources.
* Sample j (j = 0..20) is the input -10 + j uA: xdut samples it in period j+1 (from j+1 us) and holds it in
* that period's phi2; the input source steps by 1 uA at j+0.7 us, while the input is switched to the dump
* node. Period 0 samples -10 uA too, so that every read follows a sampled value.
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
* the stepped input, added to common.inc's iin (0 here)
istep 0 nin pwl(0 -10u 1.699u -10u 1.700u -9u 2.699u -9u 2.700u -8u 3.699u -8u 3.700u -7u
+ 4.699u -7u 4.700u -6u 5.699u -6u 5.700u -5u 6.699u -5u 6.700u -4u 7.699u -4u 7.700u -3u
+ 8.699u -3u 8.700u -2u 9.699u -2u 9.700u -1u 10.699u -1u 10.700u 0u 11.699u 0u 11.700u 1u
+ 12.699u 1u 12.700u 2u 13.699u 2u 13.700u 3u 14.699u 3u 14.700u 4u 15.699u 4u 15.700u 5u
+ 16.699u 5u 16.700u 6u 17.699u 6u 17.700u 7u 18.699u 7u 18.700u 8u 19.699u 8u 19.700u 9u
+ 20.699u 9u 20.700u 10u)
.control
set num_threads=1
save i(vmeas)
* 10 ns maximum step: the clock edges are breakpoints of ngspice's step control; with the KLU solver about
* half the time of 2 ns at the same figures (docs/si_cell/cost.md)
tran 10n 22u
* a run that stopped short of the reads keeps the presets (a window past the end would read 0, not fail)
let t_end = time[length(time) - 1]
let j = 0
let preset = 1
while j < 21
  let t_from = (j + 1 + 0.80) * 1u
  let t_to = (j + 1 + 0.95) * 1u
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
