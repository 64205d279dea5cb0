PDK_ROOT ?= /opt/pdk
XSCHEM = xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'

NETLIST_DIR = build/netlists
CELLS = $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS = $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlists layout wire-loads wire-loads-check pictures sim probes crossings resistance check test model-check model-check-verilator model-params signoff plots clean
.DELETE_ON_ERROR:

# xschem runs started together can fail, so netlist one cell at a time
.NOTPARALLEL: netlists

netlists: $(NETLISTS) $(NETLIST_DIR)/hp_frontend.spice

# a symbol beside a schematic sets its port order
$(NETLIST_DIR)/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "$@ is missing or empty" >&2; exit 1; }

# The macro's schematic for LVS: the leaf netlists as subcircuits, the
# decoder and hp_frontend itself
$(NETLIST_DIR)/hp_frontend.spice: cells/hp_frontend.spice cells/hp_ctrl.spice $(NETLISTS)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(NETLISTS) > $@
	cat cells/hp_ctrl.spice cells/hp_frontend.spice >> $@

# drawn cells: each script runs in build/layout and writes CELL.mag and CELL.gds
LAYOUT_CELLS = hp_tia hp_gain hp_bank hp_bias hp_buffer hp_ctrl hp_servo
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/hp_frontend.gds

# The macro places the leaves' saved views and writes its LEF beside its GDS.
build/layout/hp_frontend.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

# hp_servo takes its devices and nets from its schematic netlist
build/layout/hp_servo.gds: $(NETLIST_DIR)/hp_servo.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/$*.mag
	cd $(@D) && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ is missing or empty" >&2; exit 1; }
	@test $* != hp_frontend || test -s $(@D)/$*.lef || { echo "$(@D)/$*.lef is missing or empty" >&2; exit 1; }

# Wire loads of the chain benches, read from a hierarchical extraction of
# the macro. wire-loads writes benches/wire_loads.spice; wire-loads-check
# makes it afresh in build/ and fails if the committed one differs.
build/wire_loads/hp_frontend.ext: build/layout/hp_frontend.gds tools/wire_loads.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../tools/wire_loads.tcl > magic.log 2>&1 < /dev/null || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "$@ is missing or empty" >&2; exit 1; }

wire-loads: build/wire_loads/hp_frontend.ext
	python3 tools/wire_loads.py $< benches/wire_loads.spice

wire-loads-check: build/wire_loads/hp_frontend.ext
	python3 tools/wire_loads.py $< build/wire_loads/wire_loads.spice
	diff benches/wire_loads.spice build/wire_loads/wire_loads.spice || { echo "benches/wire_loads.spice is out of date: make wire-loads" >&2; exit 1; }

# pictures of the drawn cells for the README
PYTHON_EXE ?= /opt/eda/bin/python3

pictures: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout doc/img $(LAYOUT_CELLS) hp_frontend

# main benches at the typical corner
SIM_BENCHES = tia ac_wide ac_narrow loop noise tran startup trim thd

sim: netlists layout
	@for bench in $(SIM_BENCHES); do signoff sim signoff/humanpulse.toml $$bench --corner tt || exit 1; done

# device currents, gm_T and per-device noise; extraction renumbers devices,
# so these read the schematics
probes: netlists layout
	signoff sim signoff/humanpulse.toml probes --corner tt,ss_cold,ff_hot --schematic

# each configuration's benches at the crossings of process, supply,
# temperature and passives beyond the sign-off corners (crossings/corners.toml);
# outside CI, results in doc/crossings.rst
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
CROSSING_BENCHES = humanpulse:ac_wide,ac_narrow,loop,noise,tran,startup,trim hp_frontend:ac_wide,ac_narrow hp_tia:tia_block hp_gain:gain_block hp_bank:bank_block

crossings: netlists layout
	@rm -rf build/crossings && mkdir -p build/crossings
	for crossing in $(CROSSINGS); do for run in $(CROSSING_BENCHES); do \
	  echo $${run%%:*} $$crossing $${run#*:} | tr , ' '; done; done | \
	  xargs -P 3 -L 1 sh -c 'config=$$0 crossing=$$1; shift; \
	    signoff sim crossings/$$config.toml "$$@" --corner $$crossing --out build/crossings/$$config.$$crossing \
	    > build/crossings/$$config.$$crossing.log 2>&1; true'
	python3 tools/crossings.py build/crossings $(CROSSINGS) > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# Resistance extraction of hp_bias and hp_buffer, outside CI: the sign-off
# extracts capacitance only and cannot see a source drop in the VBF mirror.
RESISTANCE_CONFIGS = resistance/hp_bias.toml resistance/hp_buffer.toml

resistance: netlists layout
	@status=0; for config in $(RESISTANCE_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the project's tests, then the sign-off of every configuration in signoff/
check: netlists layout test wire-loads-check model-check signoff

test:
	python3 -m pytest -q tests

# The model's self-checking bench on round parameters. Each bad parameter
# file must stop the model; the sweep reads them, since a model that refused
# one inside the bench would look like a failing check.
MODEL = model/hp_frontend_model.sv rtl/hp_ctrl.sv
BAD_PARAMS = garbled missing no_window repeated unknown

# Each bad parameter file must stop the sweep built for one simulator:
# $(1) runs it, $(2) names the simulator in the logs, $(3) is its fatal marker.
define bad_params
	@for name in $(BAD_PARAMS); do \
	  if $(1) +hp_params=tests/cases/model_params_$$name.txt +range=0 +fmin=1e6 +fmax=1e6 +ppd=1 \
	      +response=build/model/$$name.$(2).response +density=build/model/$$name.$(2).density > build/model/$$name.$(2).log 2>&1; then \
	    echo "model-check: the model ran on tests/cases/model_params_$$name.txt in $(2)" >&2; exit 1; fi; \
	  grep -q "$(3)" build/model/$$name.$(2).log || { echo "model-check: no $(3) for model_params_$$name.txt in $(2)" >&2; exit 1; }; \
	  echo "model_params_$$name.txt stops the model in $(2): $$(grep -m1 "$(3)" build/model/$$name.$(2).log)"; done
endef

model-check:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb.vvp model/hp_frontend_model_tb.sv $(MODEL)
	vvp -n build/model/tb.vvp > build/model/tb.log 2>&1 || { cat build/model/tb.log; exit 1; }
	@grep -E "FAIL|^failures = " build/model/tb.log; grep -q "^failures = 0$$" build/model/tb.log
	iverilog -g2012 -P hp_frontend_model_sweep.DT=1e-9 -o build/model/sweep.vvp model/hp_frontend_model_sweep.sv $(MODEL)
	$(call bad_params,vvp -n build/model/sweep.vvp,icarus,FATAL)
	$(MAKE) model-check-verilator

# The same bench under Verilator. Its misses must be exactly the listed ones
# (tests/cases/verilator_known_misses.txt), which are printed; any other
# failing check, or a listed one that passes, fails the target.
VERILATOR = verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style

model-check-verilator:
	@mkdir -p build/model/verilator
	$(VERILATOR) --top-module hp_frontend_model_tb -Mdir build/model/verilator/tb -o tb \
	  model/hp_frontend_model_tb.sv $(MODEL) > build/model/verilator_tb_build.log 2>&1 || { tail -n 20 build/model/verilator_tb_build.log; exit 1; }
	-build/model/verilator/tb/tb > build/model/tb_verilator.log 2>&1
	@grep -q "checks failed\|^failures = 0$$" build/model/tb_verilator.log || { tail -n 20 build/model/tb_verilator.log; exit 1; }
	@grep "FAIL$$" build/model/tb_verilator.log | sed -E 's/ +-?[0-9.e+-]+ +expected.*//' | sort > build/model/verilator_misses.txt
	@grep -v "^#" tests/cases/verilator_known_misses.txt | sort | diff - build/model/verilator_misses.txt \
	  || { echo "model-check: Verilator's misses differ from the listed ones" >&2; exit 1; }
	@echo "Verilator: $$(wc -l < build/model/verilator_misses.txt) listed misses, no other failing check"
	$(VERILATOR) -GDT=1e-9 --top-module hp_frontend_model_sweep -Mdir build/model/verilator/sweep -o sweep \
	  model/hp_frontend_model_sweep.sv $(MODEL) > build/model/verilator_sweep_build.log 2>&1 || { tail -n 20 build/model/verilator_sweep_build.log; exit 1; }
	$(call bad_params,build/model/verilator/sweep/sweep,verilator,%Fatal)

signoff: netlists layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# The model's parameter files, one a sign-off corner, from the model bench's
# block runs; regenerated by hand after a design change, as the curves are.
# signoff's verdict is not read here, because params_drift_pct has no
# figure until the files exist; each corner's run must have gone to its end.
model-params: netlists layout
	@rm -rf build/model-params
	-signoff sim signoff/humanpulse.toml model --out build/model-params
	@mkdir -p model/params
	for run in build/model-params/spec/model/*/; do \
	  grep -q "^off_current_ua = " $$run/command.log || { echo "model-params: $$run did not finish" >&2; exit 1; }; \
	  cp $$run/hp_params.txt model/params/$$(basename $$run).txt || exit 1; done

# datasheet curves (doc/img), regenerated by hand after a design change
plots: netlists layout
	python3 -m pip install -q matplotlib
	signoff sim signoff/humanpulse.toml curves --corner tt
	signoff sim signoff/humanpulse.toml curves --corner ss_cold
	signoff sim signoff/humanpulse.toml model --corner tt --out build/plots-model
	python3 tools/model_plot.py build/plots-model/spec/model/tt doc/img/model_tt.png

clean:
	rm -rf build
