* supply_step: change of si_cell's held output when the cell's supply or its ground steps by 10 mV, at five
* instants of the clock, 1 MHz clock, at -10, 0 and +10 uA input
* The cell under test (xdut) samples in phi1 and holds in phi2 (S1 opens at phi1a's fall, 474-475 ns into
* each period; G floats from then to the next period); its output feeds a second si_cell (xload) that samples
* in phi2 (dut.inc). The phases, the input and xload are referred to ground (node 0), the clocks' and the
* sources' own ground; xdut's supply vdd_dut and its own ground vss_dut (the ground of M1, the hold
* capacitance and the amplifiers) are driven here. 10 mV is the project's assumption for the movement of a
* shared 1.2 V rail ("hoard-bias: architecture", section 2.1, conditions of use).
*
* One transient holds a disturbance in each period from the third on: one rail steps by +10 or -10 mV at one
* instant and comes back at t_ret, between phi2's fall and the next sampling phase, which then samples at the
* rail's own voltage again. The instants, each taken from clocks.inc's period and edges, so that the bench
* follows the clock:
*   hold   the middle of phi2's high time, in the hold (740.5 ns)
*   s1m40  40 ns before S1 opens, S1 opening taken at the middle of phi1a's falling edge (434.5 ns)
*   s1m10  10 ns before S1 opens (464.5 ns)
*   edge   the middle of S1's falling edge (474.5 ns)
*   gap    the middle of the non-overlap gap between the end of S1's edge and the start of the input
*          switch's (phi1's) falling edge (477 ns)
* Each step has clocks.inc's 1 ns edge, centred on its instant. Periods 3-7 step vdd by +10 mV at the five
* instants in this order, 8-12 by -10 mV, 13-17 step vss by +10 mV and 18-22 by -10 mV; periods 2 and 23
* have no step: 2 is the reference, 23 tells whether the cell stayed in its periodic steady state.
*
* The held output is read as 10 ns means, as the row always read it: before the step, 5-15 ns before the
* hold instant; after it, 5-15 ns before phi2 falls (at 1 MHz: the reads are written as 0.005-0.015 per before
* those instants, the transient as 24 periods; the instants s1m40 and s1m10 stay 40 and 10 ns before S1's edge,
* distances from the edge that the loop's settling sets, design notes section 11.3, not parts of the period). For the step in the hold both reads are in its own
* period; for a step in sampling, which lands before the hold begins, the read before the step is the
* reference period's (no step, the same input, the same instant of its hold). So every figure holds the step's
* share and the droop between the two reads (225 ns), as the row did.
*   change_na = -(i_after - i_before), the sign of the held output, not scaled.
* Each case prints, with no '=' so that signoff does not judge it alone,
*   supply_step_case RAIL SIGN INSTANT IIN CHANGE_NA
* (a read that finds nothing is preset so that its figure fails), and for each input
*   supply_step_drift IIN DRIFT_NA
* the held output of period 23 less that of period 2, both read where the reference is read (a read that finds
* nothing is preset so that it fails). The post script takes a drift of more than 1 nA (a tenth of the limit)
* as a cell that did not reach its steady state, whose reference does not hold for the later periods, and
* fails both figures. signoff's post script
* (python3 -m hoard_bias.measure supply_step) prints vdd_na and vss_na, the worst case of each rail over the
* instants, both signs and the three inputs: the one of largest magnitude, with its sign.
.param iin=0
.include dut.inc
.param dv=10m
* the instants, within a period
.param ti_hold = {(t2r + tedge + t2f)/2}
.param ti_edge = {t1f - adv + tedge/2}
.param ti_s1m40 = {ti_edge - 40n}
.param ti_s1m10 = {ti_edge - 10n}
.param ti_gap = {(t1f - adv + tedge + t1f)/2}
.param t_ret = {(t2f + tedge + per)/2}
* per, t2f and the other parameters of the clock reach the control script from clocks.inc (.csparam)
.csparam ti_hold = {ti_hold}
* xdut's supply: vdd plus one pulse for each of its events
vvdd0 vdd_dut vdd_e1 {vdd}
vvdd1 vdd_e1 vdd_e2 pulse(0 {dv} {3*per + ti_hold - tedge/2} {tedge} {tedge} {t_ret - ti_hold - tedge} {100*per})
vvdd2 vdd_e2 vdd_e3 pulse(0 {dv} {4*per + ti_s1m40 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m40 - tedge} {100*per})
vvdd3 vdd_e3 vdd_e4 pulse(0 {dv} {5*per + ti_s1m10 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m10 - tedge} {100*per})
vvdd4 vdd_e4 vdd_e5 pulse(0 {dv} {6*per + ti_edge - tedge/2} {tedge} {tedge} {t_ret - ti_edge - tedge} {100*per})
vvdd5 vdd_e5 vdd_e6 pulse(0 {dv} {7*per + ti_gap - tedge/2} {tedge} {tedge} {t_ret - ti_gap - tedge} {100*per})
vvdd6 vdd_e6 vdd_e7 pulse(0 {-dv} {8*per + ti_hold - tedge/2} {tedge} {tedge} {t_ret - ti_hold - tedge} {100*per})
vvdd7 vdd_e7 vdd_e8 pulse(0 {-dv} {9*per + ti_s1m40 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m40 - tedge} {100*per})
vvdd8 vdd_e8 vdd_e9 pulse(0 {-dv} {10*per + ti_s1m10 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m10 - tedge} {100*per})
vvdd9 vdd_e9 vdd_e10 pulse(0 {-dv} {11*per + ti_edge - tedge/2} {tedge} {tedge} {t_ret - ti_edge - tedge} {100*per})
vvdd10 vdd_e10 0 pulse(0 {-dv} {12*per + ti_gap - tedge/2} {tedge} {tedge} {t_ret - ti_gap - tedge} {100*per})
* xdut's own ground: 0 plus one pulse for each of its events
vvss0 vss_dut vss_e1 0
vvss1 vss_e1 vss_e2 pulse(0 {dv} {13*per + ti_hold - tedge/2} {tedge} {tedge} {t_ret - ti_hold - tedge} {100*per})
vvss2 vss_e2 vss_e3 pulse(0 {dv} {14*per + ti_s1m40 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m40 - tedge} {100*per})
vvss3 vss_e3 vss_e4 pulse(0 {dv} {15*per + ti_s1m10 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m10 - tedge} {100*per})
vvss4 vss_e4 vss_e5 pulse(0 {dv} {16*per + ti_edge - tedge/2} {tedge} {tedge} {t_ret - ti_edge - tedge} {100*per})
vvss5 vss_e5 vss_e6 pulse(0 {dv} {17*per + ti_gap - tedge/2} {tedge} {tedge} {t_ret - ti_gap - tedge} {100*per})
vvss6 vss_e6 vss_e7 pulse(0 {-dv} {18*per + ti_hold - tedge/2} {tedge} {tedge} {t_ret - ti_hold - tedge} {100*per})
vvss7 vss_e7 vss_e8 pulse(0 {-dv} {19*per + ti_s1m40 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m40 - tedge} {100*per})
vvss8 vss_e8 vss_e9 pulse(0 {-dv} {20*per + ti_s1m10 - tedge/2} {tedge} {tedge} {t_ret - ti_s1m10 - tedge} {100*per})
vvss9 vss_e9 vss_e10 pulse(0 {-dv} {21*per + ti_edge - tedge/2} {tedge} {tedge} {t_ret - ti_edge - tedge} {100*per})
vvss10 vss_e10 0 pulse(0 {-dv} {22*per + ti_gap - tedge/2} {tedge} {tedge} {t_ret - ti_gap - tedge} {100*per})
.control
set num_threads=1
foreach iin_a -10u 0 10u
  alterparam iin = $iin_a
  reset
  save i(vmeas)
  let t_stop = 24 * per
  tran 2n $&t_stop
  let t_end = time[length(time) - 1]
  let ref_from = 2 * per + ti_hold - 0.015 * per
  let ref_to = 2 * per + ti_hold - 0.005 * per
  let i_ref = 1
  if t_end >= ref_to
    meas tran i_ref avg i(vmeas) from=$&ref_from to=$&ref_to
  end
  let p = 3
  foreach rail vdd vss
    foreach sgn + -
      let j = 0
      foreach inst hold s1m40 s1m10 edge gap
        let i_before = i_ref
        if j = 0
          let b_from = p * per + ti_hold - 0.015 * per
          let b_to = p * per + ti_hold - 0.005 * per
          let i_before = 1
          if t_end >= b_to
            meas tran i_before avg i(vmeas) from=$&b_from to=$&b_to
          end
        end
        let a_from = p * per + t2f - 0.015 * per
        let a_to = p * per + t2f - 0.005 * per
        let i_after = -1
        if t_end >= a_to
          meas tran i_after avg i(vmeas) from=$&a_from to=$&a_to
        end
        let change_na = -(i_after - i_before) * 1e9
        echo "supply_step_case $rail $sgn $inst $iin_a $&change_na"
        let p = p + 1
        let j = j + 1
      end
    end
  end
  let ref_from = 23 * per + ti_hold - 0.015 * per
  let ref_to = 23 * per + ti_hold - 0.005 * per
  let i_end = -1
  if t_end >= ref_to
    meas tran i_end avg i(vmeas) from=$&ref_from to=$&ref_to
  end
  let drift_na = -(i_end - i_ref) * 1e9
  echo "supply_step_drift $iin_a $&drift_na"
  destroy all
end
.endc
.end
