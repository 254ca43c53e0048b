* supply: mean supply current of si_cell over one whole 1 MHz clock period, bias included, at -10, 0 and +10 uA input
* The cell under test (xdut) has its own supply source vdut; its 5 uA bias current is drawn from that supply too.
* Its output feeds a second si_cell (xload) on a separate supply. Phases, input and bias currents are ideal bench sources.
* Prints idd_ua once for each input.
.param iin=0
.include common.inc
.control
set num_threads=1
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vdut)
  tran 2n 3u
  let idd = 1
  meas tran idd avg i(vdut) from=2u to=3u
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
  destroy all
end
.endc
.end
