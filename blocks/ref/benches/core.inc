* core of the ref benches: supply, trim code and the reference under test (xref); common.inc adds the loads.
* Everything here but xref is an ideal bench element.
* Parameters a bench may change (.param before the include, or alterparam then reset in its control script):
*   code     the trim code, 0..31 (16: the mid code); each bit sits at the supply or at ground
*   vsup     the supply (default vdd, the corner's 1.2 V)
*   tramp    the supply's ramp from 0 V in a transient (the operating point takes the final values)
*   vlo vhi  the ends of the outputs' voltage range (docs/ref/design-notes.md, section 7), vmid its middle
* Every source ramps with the supply in a transient: bits and supply (and common.inc's loads) reach their values
* at tramp.
.param code=16
.param vsup={vdd}
.param tramp=10u
.param vlo=0.316 vhi=0.671
.param vmid={(vlo+vhi)/2}
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
vsup vdd 0 dc {vsup} pwl(0 0 {tramp} {vsup})
vb0 trim0 0 dc {vsup*bit0} pwl(0 0 {tramp} {vsup*bit0})
vb1 trim1 0 dc {vsup*bit1} pwl(0 0 {tramp} {vsup*bit1})
vb2 trim2 0 dc {vsup*bit2} pwl(0 0 {tramp} {vsup*bit2})
vb3 trim3 0 dc {vsup*bit3} pwl(0 0 {tramp} {vsup*bit3})
vb4 trim4 0 dc {vsup*bit4} pwl(0 0 {tramp} {vsup*bit4})
xref iref iref2 iref4 trim0 trim1 trim2 trim3 trim4 vdd 0 ref
* The reference also rests with no current, and an operating point can find that state: without this nodeset the
* untrimmed bench's mismatch sample 38 at typ, 27 C did (-99.99 %). The mirror gate near its working voltage
* (0.70-0.86 V over the nine points) leads the solution to the working state; a transient (uic) ignores it.
.nodeset v(xref.vgp)=0.75
