# Abbisa: build and check. Run from the project's root.
# PDK_ROOT must point at the kits (ihp-sg13g2 is used).
export PDK := ihp-sg13g2
LEAVES := abbisa_gm1 abbisa_gm2 abbisa_cmfb_g abbisa_cmfb_x abbisa_swcap abbisa_bias abbisa_clkgen
NETDIR := build/netlist
CONFIG := signoff/abbisa.toml
BENCH ?= func
CORNER ?= tt

.PHONY: all schematics netlist layout sim test pytest clean

all: netlist

# The .sch files are typed out from the hand-written sources in xschem/src by xschem/gen_sch.py.
schematics: $(LEAVES:%=xschem/%.sch)
xschem/%.sch: xschem/src/%.cir xschem/gen_sch.py
	python3 xschem/gen_sch.py $< $@

# Netlists for simulation are built from the schematics by xschem, one .spice per leaf.
netlist: $(LEAVES:%=$(NETDIR)/%.spice)
$(NETDIR)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	cd $(NETDIR) && xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	  --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' -o $(CURDIR)/$(NETDIR) $(CURDIR)/$< >xschem_$*.log 2>&1
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "error: no netlist for $*"; cat $(NETDIR)/xschem_$*.log; exit 1; }

# The core's leaves in Magic, from layout/core.tcl (LAYOUT_CELLS narrows the list, LAYOUT_DIR moves the output).
CORE_LEAVES := abbisa_swcap abbisa_gm1 abbisa_gm2 abbisa_cmfb_g abbisa_cmfb_x
LAYOUT_DIR ?= build/layout
LAYOUT_CELLS ?= $(CORE_LEAVES)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	@mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && LAYOUT_CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/core.tcl >magic.log 2>&1 || { cat magic.log; exit 1; }
	@for c in $(LAYOUT_CELLS); do test -s $(LAYOUT_DIR)/$$c.mag || { echo "error: no layout for $$c"; cat $(LAYOUT_DIR)/magic.log; exit 1; }; done

# One bench at one corner while designing: make sim BENCH=func CORNER=tt
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

# The project's test command (README): netlists and layouts from source, pytest, the sign-off on every configuration.
test: netlist layout pytest
	@rc=0; for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the corner ranges, run once outside CI (doc/crossings.md).
.PHONY: crossings
crossings: netlist layout
	python3 crossings/run.py

# The datasheet's supply-current table, doc/supply.md, from benches/supply.sp at tt, ss and ff (outside CI).
.PHONY: supply
supply: netlist layout
	python3 doc/supply_table.py

# Datasheet plots, each from the runs named here (signoff sim ... --out FOLDER); outside make test.
# The loop-gain sweep reruns each stb folder's deck at PM_POINTS inputs (about 20 s a point).
FUNC_RUN ?= build/sim/func_tt
STARTUP_RUN ?= build/sim/startup_tt_m0
STB_RUNS ?= build/sim/stb_tt_m0 build/sim/stb_tt_m1
PD_SUPPLY_RUN ?= build/sim/supply
PM_POINTS ?= 9
THD_SWEEP ?= doc/model_sweep.csv
.PHONY: plots plot-func plot-startup plot-pm plot-thd plot-powerdown
plots: plot-func plot-startup plot-pm plot-thd plot-powerdown
plot-func:
	python3 doc/plot_func.py $(FUNC_RUN)
plot-startup:
	python3 doc/plot_startup.py $(STARTUP_RUN)
plot-powerdown:
	python3 doc/plot_powerdown.py startup $(STARTUP_RUN)
	python3 doc/plot_powerdown.py supply $(PD_SUPPLY_RUN)
plot-pm:
	python3 doc/stb_sweep.py $(STB_RUNS) --points $(PM_POINTS) --csv doc/loop_pm.csv
	python3 doc/plot_pm.py doc/loop_pm.csv
plot-thd:
	python3 doc/plot_thd.py $(THD_SWEEP)

# The model against amplitude and the transistors at 10-60 nA, at typical on the extracted core (outside CI:
# about half an hour). Writes doc/model_sweep.md and doc/model_sweep.csv.
.PHONY: sweep
sweep: netlist layout
	python3 -m model.sweep --corner tt

# thd_20k and power at 4.5 and 5.5 nA into iref, thd_20k at the three mismatch samples of largest G
# common-mode error and at 11/128 fs, run once outside CI (doc/tolerance.md). TOLERANCE_JOBS ngspice
# runs at once, one thread each.
TOLERANCE_JOBS ?= 2
.PHONY: tolerance
tolerance: netlist layout
	python3 tolerance/run.py -j $(TOLERANCE_JOBS)
