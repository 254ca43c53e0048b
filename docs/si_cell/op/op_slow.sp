* si_cell operating point at the slow corner, -40/27/85 C, J + i_in = 10/20/30 uA.
* The corner's own lines: the Makefile here writes the run's deck as the deck head (python3 -m hoard_bias.deckhead
* --corner slow, no .temp) followed by this file, in a run folder with cell_op.inc, si_cell.spice and the kit's
* .spiceinit: make -C docs/si_cell/op
.control
set corner=slow
.endc
.include cell_op.inc
.end
