# si_cell runs behind docs/si_cell/design-notes.md. Targets name artefacts (run folders under build/, not committed):
#   make -C docs/si_cell/op            -> build/si_cell_op/op_{typ,slow,fast}.log   operating points (cell_op.inc)
#   make -C docs/si_cell/op offsets    -> build/si_cell_op/offset.txt               offset bench with and without the dummy
# Each ngspice run is one process with one thread, in a run folder holding its deck, the cell's netlist as it
# stands and the kit's .spiceinit.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
ROOT := ../../..
RUN := $(ROOT)/build/si_cell_op
NET := $(ROOT)/blocks/si_cell/si_cell.spice
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
CORNERS := typ slow fast

all: $(foreach c,$(CORNERS),$(RUN)/op_$(c).log)
offsets: $(RUN)/offset.txt

$(RUN)/op_%.log: op_%.sp cell_op.inc $(NET)
	@mkdir -p $(RUN)/$*
	cp $< cell_op.inc $(NET) $(SPICEINIT) $(RUN)/$*/
	cd $(RUN)/$* && ngspice -b $< > ../op_$*.log 2>&1

# blocks/si_cell/benches/offset.sp at the nine points (mos and cap corner as in signoff/si_cell.limits.toml),
# on the netlist as it stands ("dummy") and with the dummy S1d's gate on vss ("gatevss": the fault dummy_open,
# tests/faults/dummy_open.patch, made on the netlist instead of the layout). Prints "variant mos temp offset_na".
$(RUN)/offset.txt: $(NET) $(ROOT)/blocks/si_cell/benches/offset.sp $(ROOT)/blocks/si_cell/benches/common.inc
	@mkdir -p $(RUN)/offset
	cp $(ROOT)/blocks/si_cell/benches/common.inc $(SPICEINIT) $(RUN)/offset/
	cp $(NET) $(RUN)/offset/si_cell_dummy.spice
	sed 's/^XS1D g phi1ab g vss /XS1D g vss g vss /' $(NET) > $(RUN)/offset/si_cell_gatevss.spice
	cd $(RUN)/offset && rm -f ../offset.txt.tmp && \
	for v in dummy gatevss; do for mc in tt:typ ss:wcs ff:bcs; do m=$${mc%%:*}; k=$${mc#*:}; for t in -40 27 85; do \
	  { echo "* offset bench, $$v, mos_$$m cap_$$k, $$t C"; echo ".lib cornerMOSlv.lib mos_$$m"; \
	    echo ".lib cornerCAP.lib cap_$$k"; echo ".include si_cell_$$v.spice"; echo ".param vdd=1.2"; echo ".temp $$t"; \
	    sed -n '/^\.param iin/,$$p' ../../../blocks/si_cell/benches/offset.sp; } > off_$${v}_$${m}_$$t.sp; \
	  ngspice -b off_$${v}_$${m}_$$t.sp > off_$${v}_$${m}_$$t.log 2>&1; \
	  echo "$$v $$m $$t $$(grep '^offset_na' off_$${v}_$${m}_$$t.log)" >> ../offset.txt.tmp; \
	done; done; done && mv ../offset.txt.tmp ../offset.txt

.PHONY: all offsets
