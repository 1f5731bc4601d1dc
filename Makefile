PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/asaro_phase.toml
BENCH ?= loop
CORNER ?= tt
BUILD ?= build
SWEEPS := sweeps/sweeps.toml
EXTRACTED := build/layout/ring_core_pex.spice

.PHONY: build netlists sim test signoff check behavioural monitor crossings flow power plots datasheet clean

build: netlists $(EXTRACTED)

# Every block netlist must load in ngspice on its own
netlists:
	$(PYTHON) tools/check_netlists.py spice/*.spice spice/wires/*.spice

# The ring core as drawn, extracted with Magic and its fingers merged
$(EXTRACTED): layout/ring_core.py layout/magic_extract.toml layout/merge_fingers.py
	$(PYTHON) layout/ring_core.py build/layout/ring_core.gds
	signoff extract layout/magic_extract.toml ring_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ring_core.spice $@

# One bench at one corner while designing; every configuration simulates the extracted ring core
sim: $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# The whole sign-off on every configuration; SIGNOFF OPEN exits 0, FAIL and ERROR do not
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# Benches outside CI, from sweeps/sweeps.toml
behavioural:
	signoff sim $(SWEEPS) behavioural --corner $(CORNER)

# The monitor under the RTL sequencer, outside CI for its CPU time
monitor: $(EXTRACTED)
	signoff sim $(SWEEPS) monitor --corner $(CORNER)

# Each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
CROSSINGS := ss_cold,ff_hot,tt_cold,tt_hot
CROSSING_BENCHES := bias pfd cp phase_buffer divider monitor_det ring

crossings: $(EXTRACTED)
	$(PYTHON) tools/record_sweep.py sweeps/crossings.toml doc/crossings.md --corner $(CROSSINGS) --benches $(CROSSING_BENCHES)

# asaro_ctrl through the stock OpenROAD flow, into build/flow
flow:
	signoff sim $(SWEEPS) flow

# Whole IP power at tt, outside CI until the flow's netlist is built there
power: $(EXTRACTED)
	signoff sim $(SWEEPS) power --corner tt

# Every plot, from the last signoff run's folders in $(BUILD)
plots:
	$(PYTHON) doc/plots/make_plots.py $(BUILD)/signoff/asaro_phase/spec
	$(PYTHON) doc/plots/phase_noise.py $(BUILD)/signoff/asaro_phase/spec
	$(PYTHON) doc/plots/ring_core_layout.py

# The README's and the datasheet's figures from the last signoff run's tables in $(BUILD)
datasheet:
	$(PYTHON) tools/fill_datasheet.py $(BUILD)

clean:
	rm -rf build
