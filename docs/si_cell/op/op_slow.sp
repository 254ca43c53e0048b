* si_cell operating point at the slow corner (mos_ss, cap_wcs), -40/27/85 C, J + i_in = 10/20/30 uA.
* Run from a folder holding this deck, cell_op.inc, si_cell.spice and the kit's .spiceinit (see Makefile here):
*   PDK=ihp-sg13g2 ngspice -b op_slow.sp
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.control
set corner=slow
.endc
.include cell_op.inc
.end
