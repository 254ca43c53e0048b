* untrimmed: Iref at the mid code (16), before trim, with the three outputs in the middle of their range
* Prints iref_err_pct: the error of the Iref output against 10 uA, in %.
.param code=16
.include common.inc
.control
set num_threads=1
op
let iref_err_pct = (i(vl1) / 10e-6 - 1) * 100
echo "iref_err_pct = $&iref_err_pct"
.endc
.end
