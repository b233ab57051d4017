PYTHON ?= python3
# klayout.db is in the EDA python
PYTHON_EXE ?= python3
CONFIG := signoff/alpzet.toml
BENCHES := snm write sense access leakage power function
GENERATED := spice/alpzet_array.sp benches/stimulus benches/array_leakage_state.inc benches/array_leakage_run.inc

.PHONY: all netlists layout plots check-generated pytest signoff test slice clean

all: netlists layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done
	@cat build/signoff/alpzet.sim.*/spec/table.md

netlists:
	$(PYTHON) spice/make_array.py
	$(PYTHON) benches/make_stimulus.py
	$(PYTHON) benches/make_array_leakage.py

layout:
	$(PYTHON_EXE) layout/bitcell.py build/gds/alpzet_bitcell.gds
	$(PYTHON_EXE) layout/array.py build/gds/alpzet_array.gds

plots: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# the committed netlists must be exactly what their generators type out
check-generated: netlists
	git diff --exit-code -- $(GENERATED)
	test -z "$$(git status --porcelain -- $(GENERATED))"

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the last line of each is the verdict
signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test: check-generated pytest signoff

# CPU time of ten clock cycles of the function bench at ss on one thread, and the projected run
slice: netlists
	$(PYTHON) benches/time_slice.py --corner ss

clean:
	rm -rf build
