CELLS := ztc_opamp ztc_res ztc_core ztc_bias ztc_sink
BENCHES := outputs drift line supply match loop startup release step margins range_step psrr noise pd cycle trim logic flow
CONFIG := signoff/ztcbias.toml
PYTHON ?= python3
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
TRIM_VIEW := $(BUILD)/logic/ztc_trim.spice
TRIM_KIT_VIEW := $(BUILD)/logic/ztc_trim_kit.spice

.PHONY: all netlists generated typical test pytest clean trim

all: netlists typical

# NETLISTS
netlists: generated $(NETLISTS) $(TRIM_VIEW) $(TRIM_KIT_VIEW)

$(BUILD)/xschem/xschemrc:
	mkdir -p $(BUILD)/xschem "$(HOME)/.xschem"
	cp $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc $@

# xschem exits 0 or 10 for a schematic whose pins miss their wires, so the
# netlist is also searched for the auto-named nets that such pins leave
$(BUILD)/xschem/%.spice: xschem/%.sch $(BUILD)/xschem/xschemrc
	xschem -n -s -q -x --rcfile $(BUILD)/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/xschem $<
	@if grep -qE '\bnet[0-9]+\b' $@; then echo "error: $< has unconnected pins"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

# committed schematics that a script writes must equal its output
generated:
	mkdir -p $(BUILD)/generated
	$(PYTHON) scripts/gen_ztc_res.py $(BUILD)/generated/ztc_res.sch
	$(PYTHON) scripts/gen_bank.py $(BUILD)/generated
	for file in ztc_res.sch ztc_bias.sch ztc_bias.sym ztc_sink.sch ztc_sink.sym; do \
	  cmp $(BUILD)/generated/$$file xschem/$$file || exit 1; done

# TRIM REGISTER
# ngspice view of the synthesised register, every cell an XSPICE model
trim: $(TRIM_VIEW) $(TRIM_KIT_VIEW)

$(TRIM_VIEW): rtl/ztc_trim.sv spice/ztc_trim_cells.spice scripts/gen_trim_spice.py
	$(PYTHON) scripts/gen_trim_spice.py $@

# the same netlist on the kit's transistor-level cells, for the power-down bench's leakage
$(TRIM_KIT_VIEW): rtl/ztc_trim.sv scripts/gen_trim_spice.py
	$(PYTHON) scripts/gen_trim_spice.py --transistor $@

# TYPICAL CORNER
typical: netlists layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# CI
pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layout
	status=0; \
	  for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "--- signoff/pending"; cat signoff/pending; \
	  $(PYTHON) -m pytest -q tests || status=1; \
	  exit $$status

clean:
	rm -rf $(BUILD)

# CROSSINGS
.PHONY: crossings
crossings: netlists
	$(PYTHON) scripts/crossings.py $(if $(JOBS),--jobs $(JOBS))

# LAYOUT
# a cell that the script did not write fails the target
.PHONY: layout
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/ztc_core.mag $(BUILD)/layout/ztc_res.mag $(BUILD)/layout/ztc_opamp.mag
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ztc_ref.tcl </dev/null
	@for cell in ztc_core ztc_res ztc_opamp; do \
	  test -s $(BUILD)/layout/$$cell.mag || { echo "error: layout/ztc_ref.tcl wrote no $$cell.mag"; exit 1; }; done

# DATASHEET
# matplotlib is installed here only, because no other target imports it
.PHONY: datasheet
datasheet: netlists layout
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py $(if $(PLOTS),--only $(PLOTS))
