# si_cell runs behind docs/si_cell/design-notes.md. Targets name artefacts (run folders under build/, not committed):
#   make -C docs/si_cell/op            -> build/si_cell_op/op_{typ,slow,fast}.log   operating points (cell_op.inc)
#   make -C docs/si_cell/op offsets    -> build/si_cell_op/offset.txt               offset bench with and without the dummy
#   make -C docs/si_cell/op decks      -> the decks of both, written and not run
# Each deck starts with the project's deck head (python3 -m hoard_bias.deckhead: the corner's sections, options,
# temperature, vdd). Each ngspice run is one process with one thread, in a run folder holding its deck, the
# cell's netlist as it stands and the kit's .spiceinit.
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
ROOT := ../../..
RUN := $(ROOT)/build/si_cell_op
NET := $(ROOT)/blocks/si_cell/si_cell.spice
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
CORNERS := typ slow fast
TEMPS := -40 27 85
DECKHEAD := PYTHONPATH=$(abspath $(ROOT)) python3 -m hoard_bias.deckhead
HEAD_SRC := $(ROOT)/hoard_bias/deckhead.py $(ROOT)/hoard_bias/corners.py
OP_DECKS := $(foreach c,$(CORNERS),$(RUN)/$(c)/op.sp)
OFF_POINTS := $(foreach v,dummy gatevss,$(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(v)_$(c)_$(t))))
OFF_DECKS := $(OFF_POINTS:%=$(RUN)/offset/off_%.sp)

all: $(foreach c,$(CORNERS),$(RUN)/op_$(c).log)
offsets: $(RUN)/offset.txt
decks: $(OP_DECKS) $(OFF_DECKS)

# the deck head at the corner, without .temp (cell_op.inc loops `option temp`), then op_<corner>.sp
$(RUN)/%/op.sp: op_%.sp $(HEAD_SRC)
	@mkdir -p $(@D)
	$(DECKHEAD) --corner $* --title "si_cell operating point, $* corner" > $@.tmp
	cat $< >> $@.tmp && mv $@.tmp $@

$(RUN)/op_%.log: $(RUN)/%/op.sp cell_op.inc $(NET)
	cp cell_op.inc $(NET) $(SPICEINIT) $(RUN)/$*/
	cd $(RUN)/$* && ngspice -b op.sp > ../op_$*.log 2>&1

# blocks/si_cell/benches/offset.sp at the nine points (corners as in signoff/si_cell.limits.toml), on the
# netlist as it stands ("dummy") and with the dummy S1d's gate on vss ("gatevss": the fault dummy_open,
# tests/faults/dummy_open.patch, made on the netlist instead of the layout). Prints "variant corner temp offset_na".
# A deck off_<variant>_<corner>_<temp>.sp: the deck head at that corner and temperature, the netlist, the bench.
off_word = $(word $(1),$(subst _, ,$*))
$(RUN)/offset/off_%.sp: $(ROOT)/blocks/si_cell/benches/offset.sp $(HEAD_SRC)
	@mkdir -p $(@D)
	$(DECKHEAD) --corner $(call off_word,2) --temp $(call off_word,3) \
	  --title "offset bench, $(call off_word,1), $(call off_word,2) corner, $(call off_word,3) C" > $@.tmp
	echo ".include si_cell_$(call off_word,1).spice" >> $@.tmp
	sed -n '/^\.param iin/,$$p' $< >> $@.tmp && mv $@.tmp $@

$(RUN)/offset.txt: $(OFF_DECKS) $(NET) $(wildcard $(ROOT)/blocks/si_cell/benches/*.inc)
	cp $(ROOT)/blocks/si_cell/benches/*.inc $(SPICEINIT) $(RUN)/offset/
	cp $(NET) $(RUN)/offset/si_cell_dummy.spice
	sed 's/^XS1D g phi1ab g vss /XS1D g vss g vss /' $(NET) > $(RUN)/offset/si_cell_gatevss.spice
	grep -q '^XS1D g vss g vss ' $(RUN)/offset/si_cell_gatevss.spice || { echo "offsets: no XS1D line to put on vss" >&2; exit 1; }
	cd $(RUN)/offset && rm -f ../offset.txt.tmp && \
	for p in $(OFF_POINTS); do v=$${p%%_*}; r=$${p#*_}; c=$${r%%_*}; t=$${r#*_}; \
	  ngspice -b off_$$p.sp > off_$$p.log 2>&1; \
	  o=$$(grep '^offset_na' off_$$p.log) || { echo "offsets: no offset_na in off_$$p.log" >&2; exit 1; }; \
	  echo "$$v $$c $$t $$o" >> ../offset.txt.tmp; \
	done && mv ../offset.txt.tmp ../offset.txt

.PHONY: all offsets decks
