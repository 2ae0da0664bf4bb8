BUILD := ../../build/study/compensation
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)
DECKS := ring_const_tail ring_ptat_tail branch_direction ring_sketch_tail
LOGS := $(DECKS:%=$(BUILD)/%.log)

# FIGURES
all: $(BUILD)/figures.txt
	@cat $<

$(BUILD)/figures.txt: $(LOGS)
	grep -h -E '^[a-z0-9_]+ = ' $^ > $@

# DECKS
# Each deck names the kit as KIT, which is replaced by the kit under PDK_ROOT in a copy.
$(BUILD)/%.spice: %.spice | $(BUILD)
	sed -e 's#^\.lib KIT/#.lib $(KIT)/#' -e 's#^\.include ring_cells\.inc#.include $(CURDIR)/ring_cells.inc#' $< > $@

# The log is written under a temporary name so that a failed run leaves no target behind.
$(BUILD)/%.log: $(BUILD)/%.spice ring_cells.inc
	cd $(BUILD) && ngspice -b $*.spice > $*.log.partial 2>&1
	mv $@.partial $@

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(LOGS) $(BUILD)/figures.txt

.PHONY: all clean
