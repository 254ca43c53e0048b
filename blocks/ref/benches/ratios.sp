* ratios: Iref/2 and Iref/4 against half and a quarter of Iref, each output at both ends of its voltage range
* At the mid code. Seven cases in one dc sweep of the case number vcase (each case's operating point starts from
* the one before): 0 all three outputs in the middle of their range (vmid); 1, 2 Iref at vlo, vhi; 3, 4 Iref/2
* at vlo, vhi; 5, 6 Iref/4 at vlo, vhi; in cases 1-6 the other two outputs sit at vmid.
* Prints ratios_case CASE OUT ERR_PCT for OUT iref2 and iref4 in each case: (I_OUT / (I_iref / k) - 1) x 100,
* k = 2 or 4; the post script (hoard_bias/measure_ref.py) prints the largest in magnitude as ratio_err_pct.
.param code=16
.include core.inc
vcase ncase 0 dc 0
* loads: each output's voltage follows the case; vl1, vl2, vl4 carry the currents (i(vl1) > 0)
vl1 iref nl1 0
vl2 iref2 nl2 0
vl4 iref4 nl4 0
bl1 nl1 0 v = pwl(v(ncase), 0, {vmid}, 1, {vlo}, 2, {vhi}, 3, {vmid}, 4, {vmid}, 5, {vmid}, 6, {vmid})
bl2 nl2 0 v = pwl(v(ncase), 0, {vmid}, 1, {vmid}, 2, {vmid}, 3, {vlo}, 4, {vhi}, 5, {vmid}, 6, {vmid})
bl4 nl4 0 v = pwl(v(ncase), 0, {vmid}, 1, {vmid}, 2, {vmid}, 3, {vmid}, 4, {vmid}, 5, {vlo}, 6, {vhi})
.control
set num_threads=1
dc vcase 0 6 1
let e2 = (i(vl2) / (i(vl1) / 2) - 1) * 100
let e4 = (i(vl4) / (i(vl1) / 4) - 1) * 100
let k = 0
while k < 7
  let x2 = e2[k]
  let x4 = e4[k]
  echo "ratios_case $&k iref2 $&x2"
  echo "ratios_case $&k iref4 $&x4"
  let k = k + 1
end
.endc
.end
