* common to the ref benches: core.inc (supply, trim code, xref) and the output loads.
* Parameters: those of core.inc, and vo1 vo2 vo4, the voltages that the Iref, Iref/2 and Iref/4 outputs source into
* (by default vmid, the middle of the outputs' range vlo..vhi).
.include core.inc
.param vo1={vmid} vo2={vmid} vo4={vmid}
* loads: the current that each output sources flows into its source (i(vl1) > 0)
vl1 iref 0 dc {vo1} pwl(0 0 {tramp} {vo1})
vl2 iref2 0 dc {vo2} pwl(0 0 {tramp} {vo2})
vl4 iref4 0 dc {vo4} pwl(0 0 {tramp} {vo4})
