* supply: the reference's supply current at the mid code, with all three outputs sourcing into their loads
* Prints idd_ua: the current drawn from the supply (the outputs' currents included), in uA.
.param code=16
.include common.inc
.control
set num_threads=1
op
let idd_ua = -i(vsup) * 1e6
* a reference at rest draws almost nothing and would pass the row: below half its 10 uA the figure is set to fail
let iref = i(vl1)
if iref < 5e-6
  echo "# supply: Iref $&iref A, the reference is not working: idd_ua set to a failing value"
  let idd_ua = 1e3
end
echo "idd_ua = $&idd_ua"
.endc
.end
