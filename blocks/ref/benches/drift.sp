* drift: Iref at this temperature with the code that the trim solver finds at 27 C at the same corner
* The code is the parameter `code` (signoff sim ... --at code=N); until the solver exists it stays at the
* mid code, 16, and the row stands in signoff/pending. Prints iref_err_pct against 10 uA, in %.
.param code=16
.include common.inc
.control
set num_threads=1
op
let iref_err_pct = (i(vl1) / 10e-6 - 1) * 100
echo "iref_err_pct = $&iref_err_pct"
.endc
.end
