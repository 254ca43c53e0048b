# si_cell operating-point runs for docs/si_cell/design-notes.md. Targets name artefacts:
#   make -C docs/si_cell/op        -> build/si_cell_op/op_{typ,slow,fast}.log (at the repository root)
# Each corner is one ngspice process (one thread) in its own run folder holding the deck, cell_op.inc,
# the cell's netlist as it stands and the kit's .spiceinit.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
ROOT := ../../..
RUN := $(ROOT)/build/si_cell_op
CORNERS := typ slow fast

all: $(foreach c,$(CORNERS),$(RUN)/op_$(c).log)

$(RUN)/op_%.log: op_%.sp cell_op.inc $(ROOT)/blocks/si_cell/si_cell.spice
	@mkdir -p $(RUN)/$*
	cp $< cell_op.inc $(ROOT)/blocks/si_cell/si_cell.spice $(RUN)/$*/
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(RUN)/$*/
	cd $(RUN)/$* && ngspice -b $< > ../op_$*.log 2>&1

.PHONY: all
