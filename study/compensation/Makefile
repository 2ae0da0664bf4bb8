BUILD := ../../build/study/compensation
DECKS := ring_const_tail ring_ptat_tail branch_direction ring_sketch_tail
LOGS := $(DECKS:%=$(BUILD)/%.log)

# FIGURES
all: $(BUILD)/figures.txt
	@cat $<

$(BUILD)/figures.txt: $(LOGS)
	grep -h -E '^[a-z0-9_]+ = ' $^ > $@

# DECKS
# The log is written under a temporary name so that a failed run leaves no target behind.
$(BUILD)/%.log: %.spice ring_cells.inc | $(BUILD)
	ngspice -b $< > $@.partial 2>&1
	mv $@.partial $@

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(LOGS) $(BUILD)/figures.txt

.PHONY: all clean
