PDK_ROOT ?= /opt/pdk
XSCHEM = xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'

NETLIST_DIR = build/netlists
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlists clean
.DELETE_ON_ERROR:

# xschem runs started together can fail, so netlist one cell at a time
.NOTPARALLEL: netlists

netlists: $(NETLISTS)

# a symbol beside a schematic sets its port order
$(NETLIST_DIR)/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "$@ is missing or empty" >&2; exit 1; }

clean:
	rm -rf build
