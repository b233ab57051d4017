PYTHON ?= python3
# klayout.db is in the EDA python
PYTHON_EXE ?= python3
CONFIG := signoff/alpzet.toml
BENCHES := snm write sense access leakage power function model bist bist_reset bist_flow
GENERATED := spice/alpzet_array.sp benches/stimulus benches/array_leakage_state.inc benches/array_leakage_run.inc
CROSSING_BENCHES := snm write sense access leakage
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs

.PHONY: all netlists layout plots check-generated pytest rules signoff test crossings slice bist flow idle clean $(BENCHES:%=bench-%) $(CROSSING_BENCHES:%=crossing-%)

# every bench once at the typical corner, side by side; each signoff sim keeps its own run folder
all: netlists layout
	@$(MAKE) --no-print-directory -j $(words $(BENCHES)) $(BENCHES:%=bench-%)
	@cat $(BENCHES:%=build/signoff/alpzet.sim.%/spec/table.md)

$(BENCHES:%=bench-%): bench-%:
	@mkdir -p build
	@signoff sim $(CONFIG) $* --corner tt --samples 0 > build/$*.tt.log 2>&1 || { cat build/$*.tt.log; exit 1; }

netlists:
	@mkdir -p build
	$(PYTHON) spice/make_array.py
	$(PYTHON) benches/make_stimulus.py
	$(PYTHON) benches/make_array_leakage.py

layout:
	$(PYTHON_EXE) layout/bitcell.py build/gds/alpzet_bitcell.gds
	$(PYTHON_EXE) layout/array.py build/gds/alpzet_array.gds

# the drawn cell and array, then the datasheet's curves, each script from its own signoff sim under build/plots/
plots: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
	$(PYTHON) doc/plot_butterfly.py
	$(PYTHON) doc/plot_snm_supply.py
	$(PYTHON) doc/plot_z_supply.py
	$(PYTHON) doc/plot_waveforms.py

# the committed netlists must be exactly what their generators type out
check-generated: netlists
	git diff --exit-code -- $(GENERATED)
	test -z "$$(git status --porcelain -- $(GENERATED))"

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole and at the same time; the last line of each is the verdict
signoff: layout
	@status=0; pids=""; logs=$$(mktemp -d); \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > $$logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
		wait $${entry%%:*} || status=1; \
		echo "== signoff run signoff/$${entry#*:}.toml"; cat $$logs/$${entry#*:}.log; \
	done; \
	exit $$status

# the drawn core against LU.b and the wide-line spacing rules; it stands in for the rules rows of
# signoff/alpzet_core.toml, which signoff does not run on a script that reads no netlist
rules: layout
	$(PYTHON) layout/rules.py --check build/gds/alpzet_bitcell.gds build/gds/alpzet_array.gds

test: check-generated pytest rules signoff

# each block's shortest bench once at each crossing corner, outside CI; logs in build/crossings/

crossings: netlists
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -j $(words $(CROSSING_BENCHES)) $(CROSSING_BENCHES:%=crossing-%)
	@for log in build/crossings/*.log; do echo "== $$log"; grep -v "^Not a sign-off" $$log | tail -n 4; done

$(CROSSING_BENCHES:%=crossing-%): crossing-%:
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim crossings/alpzet_crossings.toml $* --corner $$corner --samples 0 \
			> build/crossings/$*.$$corner.log 2>&1 || echo "error: $* at $$corner failed"; \
	done

# CPU time of ten clock cycles of the function bench at ss on one thread, and the projected run
slice: netlists
	$(PYTHON) benches/time_slice.py --corner ss

# idle levels of the two sense decks from their own operating points at tt, after a change to the circuits;
# a stale file can stop the column deck at its check, so each deck's file is written from its own run
IDLE_RUN := build/idle/spec/sense/tt
idle: layout
	@mkdir -p build
	-signoff sim $(CONFIG) sense --corner tt --samples 0 --out build/idle > build/idle.log 2>&1
	$(PYTHON) benches/idle.py $(IDLE_RUN)/sense_column.log benches/sense_column_idle.inc
	-signoff sim $(CONFIG) sense --corner tt --samples 0 --out build/idle > build/idle.log 2>&1
	$(PYTHON) benches/idle.py $(IDLE_RUN)/sense_offset.log benches/sense_offset_idle.inc
	signoff sim $(CONFIG) sense --corner tt --samples 0 --out build/idle > build/idle.log 2>&1 || { cat build/idle.log; exit 1; }

# the march c- bench and the reset test in icarus, once each; logs in build/bist and build/bist_reset
bist:
	$(PYTHON) tb/run_bist.py bist
	$(PYTHON) tb/run_bist.py bist_reset

# the controller through the stock flow with its slacks at slow and fast; work in build/flow
flow:
	bash flow/run.sh

clean:
	rm -rf build
