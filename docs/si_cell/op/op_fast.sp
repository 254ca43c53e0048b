* si_cell operating point at the fast corner (mos_ff, cap_bcs), -40/27/85 C, J + i_in = 10/20/30 uA.
* Run from a folder holding this deck, cell_op.inc, si_cell.spice and the kit's .spiceinit (see Makefile here):
*   PDK=ihp-sg13g2 ngspice -b op_fast.sp
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.control
set corner=fast
.endc
.include cell_op.inc
.end
