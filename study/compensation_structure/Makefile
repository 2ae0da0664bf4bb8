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

# SEARCH
# About 100 evaluations of three corners each, two at a time; an hour or more on 6 cores.
search: | $(BUILD)
	python3 search.py $(SEED) $(BUDGET) | tee $(BUILD)/search_seed$(SEED).txt

SEED ?= 1
BUDGET ?= 96

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(FIGURES)

.PHONY: all search clean
