* startup_mc: Iref 20 us after a supply ramp from 0 V, for each ramp (10 us, 1 ms), with mismatch and no added offset
* startup.sp with its offset at 0 only: signoff runs it for each fixed-seed mismatch sample of the row startup_mc,
* whose op-amp offset comes from the sample. The trim code nearest 10 uA is found at the operating point (a
* bench's stand-in for the trim solver, as in line.sp; a part is trimmed with its mismatch), then the supply,
* the trim bits and the loads ramp from 0 V together and the transient runs 20 us past the ramp's end.
* Prints startup_case RAMP 0 IREF_UA CODE for the two ramps; the post script (hoard_bias/measure_ref.py)
* prints the one farthest from 10 uA as iref_ua.
.include common.inc
.control
set num_threads=1
* no offset is put in: the kit's mismatch is itself a delvto of each device, which an alter would overwrite
foreach off 0
* the code search of line.sp (vectors made after an analysis belong to its
* plot, which reset leaves: values kept across a reset are held in variables, `set`; every analysis follows `destroy all`,
* so that one that fails leaves no i(vl1) and stops the run with an error instead of a stale value)
  let c = 0
  let b = 16
  while b >= 1
    let t = c + b
    alterparam code = $&t
    reset
    destroy all
    op
    if i(vl1) < 10e-6
      let c = t
    end
    let b = b / 2
  end
  alterparam code = $&c
  reset
  destroy all
  op
  let x = i(vl1)
  set i0 = "$&x"
  if c < 31
    let t = c + 1
    alterparam code = $&t
    reset
    destroy all
    op
    if abs(i(vl1) - 10e-6) < abs($i0 - 10e-6)
      let c = t
    end
  end
  set code = "$&c"
  foreach tr 10u 1m
    alterparam code = $code
    alterparam tramp = $tr
    reset
    let x = $tr + 20u
    set tstop = "$&x"
* maximum step: a 500th of the ramp, at least 200 ns
    let x = $tr / 500
    if x < 200n
      let x = 200n
    end
    set tmax = "$&x"
* preset to a value that fails (0 A): a transient that stops short keeps it
    set iref_ua = 0
    destroy all
    tran $tmax $tstop uic
    let tend = time[length(time) - 1]
    if tend >= $tstop
      meas tran iend find i(vl1) at=$tstop
      let x = iend * 1e6
      set iref_ua = "$&x"
    end
    echo "startup_case $tr $off $iref_ua $code"
  end
end
.endc
.end
