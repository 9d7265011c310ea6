PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS = mirror cascode_inverter compensated_switch_p compensated_switch_tg compensated_switch_n compensated_switch_pwell trim_inverter mim_array comparator_capacitors res_ladder follower_upper follower_lower headstage trim_ladder
# primitives of the comparator's auto-zero switches
CELLS += compensated_switch_t level_shifter
# gain stages and latches of the comparator
CELLS += comparator_first_stage comparator_second_stage comparator_latch_rising comparator_latch_falling
CELLS += comparator comparator_falling window_comparator
BLOCKS = headstage trim_ladder comparator comparator_falling window_comparator
# subcells whose saved layouts the blocks read
HEADSTAGE_CELLS = cascode_inverter compensated_switch_p compensated_switch_tg compensated_switch_pwell mim_array
# both latches, since each comparator takes the taller one into its track heights
COMPARATOR_CELLS = compensated_switch_tg comparator_capacitors comparator_first_stage comparator_second_stage compensated_switch_t comparator_latch_rising comparator_latch_falling
TRIM_LADDER_CELLS = res_ladder compensated_switch_p compensated_switch_n trim_inverter follower_upper follower_lower
BENCHES = gain integrate settle leakage kick trim offset offset_ladder droop delay range60 offset_headstage

BUILD = build

# The package and its test tools live in a virtual environment of the build,
# made with the machine's python3 the first time that anything needs it.
VENV = $(BUILD)/venv
PYTHON = $(VENV)/bin/python
VENV_READY = $(VENV)/installed
MAG = $(BUILD)/mag
GDS = $(BUILD)/gds
NETLIST = $(BUILD)/netlist

# xschem wants a ~/.xschem folder and stops without a netlist when there is
# none, so every run gets a home of its own inside the build folder.
XSCHEM_HOME = $(abspath $(BUILD)/xschem_home)
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(abspath xschem/xschemrc) --tcl 'set undo_type memory'

LAYOUT_SOURCES = $(wildcard nitlay/*.py)

.PHONY: all layout netlist check-layout test pytest signoff pending clean
.DELETE_ON_ERROR:

all: layout netlist

$(VENV_READY): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

layout: $(CELLS:%=$(GDS)/%.gds)

netlist: $(CELLS:%=$(NETLIST)/%.spice) $(BENCHES:%=$(NETLIST)/tb/%.spice)

# Device cells, drawn once by the kit's generators. Magic's load reads a
# saved cell back, so every cell is drawn from nothing.
$(MAG)/devices.done: $(LAYOUT_SOURCES) | $(VENV_READY)
	mkdir -p $(MAG)
	rm -f $(MAG)/nitlay_*.mag
	$(PYTHON) -m nitlay.build devices $(MAG)/devices.tcl
	cd $(MAG) && magic -dnull -noconsole -rcfile $(MAGICRC) devices.tcl > devices.out 2>&1 || { cat devices.out; exit 1; }
	touch $@

$(GDS)/%.gds: $(MAG)/devices.done $(LAYOUT_SOURCES)
	mkdir -p $(GDS)
	rm -f $(MAG)/$*.mag
	$(PYTHON) -m nitlay.build cell $* $(MAG)/$*.tcl --devices $(MAG) --gds $@
	cd $(MAG) && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.out 2>&1 || { cat $*.out; exit 1; }
	test -s $@

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p $(dir $@) $(XSCHEM_HOME)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set top_is_subckt 1' --tcl 'set lvs_netlist 1' -o $(abspath $(dir $@)) -N $(notdir $@) $*.sch
	test -s $@

# A block's netlist holds the cells below it.
$(BLOCKS:%=$(NETLIST)/%.spice): $(wildcard xschem/*.sch)

$(NETLIST)/tb/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc
	mkdir -p $(dir $@) $(XSCHEM_HOME)/.xschem
	cd xschem/tb && $(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $*.sch
	test -s $@

$(GDS)/headstage.gds: $(HEADSTAGE_CELLS:%=$(GDS)/%.gds)
$(GDS)/trim_ladder.gds: $(TRIM_LADDER_CELLS:%=$(GDS)/%.gds)
$(GDS)/comparator.gds $(GDS)/comparator_falling.gds: $(COMPARATOR_CELLS:%=$(GDS)/%.gds)
$(GDS)/window_comparator.gds: $(GDS)/comparator.gds $(GDS)/comparator_falling.gds

check-layout: layout | $(VENV_READY)
	$(PYTHON) -m nitlay.layout_check --gds-folder $(GDS)

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
# Signoff shares its cores among the faults, one each when there are more
# faults than half the cores, so the faults with long benches would run their
# samples one after another. Twice the cores keeps every core busy.
SIGNOFF_JOBS = $(shell echo $$(( $$(nproc) * 2 )))

test: all
	$(PYTHON) -m pytest -q -rP
	$(MAKE) --no-print-directory check-layout
	@status=0; signoff run -j $(SIGNOFF_JOBS) signoff/nitlay.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: | $(VENV_READY)
	$(PYTHON) -m pytest -q -rP

signoff: all
	signoff run signoff/nitlay.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
