BUILD := ../../build/study/compensation_structure
CANDIDATES := $(basename $(notdir $(wildcard candidates/*.toml)))
FIGURES := $(CANDIDATES:%=$(BUILD)/%.txt)
DEPENDS := ringbench.py ../../benches/tempco.spice ../../benches/bench_cells.spice ../../goolip/netlist.py ../../goolip/measure.py

# FIGURES
all: $(FIGURES) $(BUILD)/hand_law.txt $(BUILD)/gain_probe.txt
	@cat $^

# Each candidate runs tt, ss and ff over five temperatures, then four threshold shifts at tt and 27 C.
# The figures are written under a temporary name so that a failed run leaves no target behind.
$(BUILD)/%.txt: candidates/%.toml $(DEPENDS) | $(BUILD)
	python3 ringbench.py $< nl n pl > $@.partial
	mv $@.partial $@

$(BUILD)/hand_law.txt $(BUILD)/gain_probe.txt: $(BUILD)/%.txt: %.py ../../design/osc_sizes.toml $(DEPENDS) | $(BUILD)
	python3 $< > $@.partial
	mv $@.partial $@

# LOCK PROBE
# Each probe file holds stage sizings; each runs at tt 27 C, ss 0 C and ff 120 C, five at a time.
PROBES := $(basename $(notdir $(wildcard probes/*.toml)))

lock: $(PROBES:%=$(BUILD)/probe_%.txt)
	@cat $^

$(BUILD)/probe_%.txt: probes/%.toml lock_probe.py $(DEPENDS) | $(BUILD)
	python3 lock_probe.py $< 5 > $@.partial
	mv $@.partial $@

# SEARCH
# About 100 evaluations of three corners each, two at a time; an hour or more on 6 cores.
search: | $(BUILD)
	python3 search.py $(SEED) $(BUDGET) | tee $(BUILD)/search_seed$(SEED).txt

SEED ?= 1
BUDGET ?= 96

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(FIGURES) $(PROBES:%=$(BUILD)/probe_%.txt)

.PHONY: all lock search clean
