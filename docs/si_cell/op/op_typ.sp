* si_cell operating point at the typ corner (mos_tt, cap_typ), -40/27/85 C, J + i_in = 10/20/30 uA.
* Run from a folder holding this deck, cell_op.inc, si_cell.spice and the kit's .spiceinit (see Makefile here):
*   PDK=ihp-sg13g2 ngspice -b op_typ.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.control
set corner=typ
.endc
.include cell_op.inc
.end
