WORKERS ?= 4
BUILD := ../../build/study/margins
RUN := python3 oscillator.py
DEPENDS := oscillator.py ../../benches/tran.spice ../../benches/bench_cells.spice ../../goolip/netlist.py ../../goolip/measure.py ../../design/osc_sizes.toml

.PHONY: all

# Each printout lands in build/study/margins under the target's name.
all: $(BUILD)/consumers.txt $(BUILD)/wiring.txt $(BUILD)/tails.txt $(BUILD)/attempts.txt $(BUILD)/startup.txt

# SUPPLY BY CONSUMER
$(BUILD)/consumers.txt: candidates/chosen.toml $(DEPENDS) | $(BUILD)
	$(RUN) $< tt:27:1,ff:27:1 consumers=1 workers=$(WORKERS) > $@.partial
	mv $@.partial $@

# WIRING ON THE TAPS
$(BUILD)/wiring.txt: candidates/chosen.toml $(DEPENDS) | $(BUILD)
	for farad in 0 2 4 6; do $(RUN) $< tt:27:1 tap_ff=$$farad workers=$(WORKERS) || exit 1; done > $@.partial
	mv $@.partial $@

# TAIL WIDTH
$(BUILD)/tails.txt: candidates/tails.toml $(DEPENDS) | $(BUILD)
	$(RUN) $< tt:27:1,ff:27:1 workers=$(WORKERS) > $@.partial
	$(RUN) $< tt:27:1 tap_ff=4 workers=$(WORKERS) >> $@.partial
	mv $@.partial $@

# ATTEMPTS AT THE WIRING MARGIN
$(BUILD)/attempts.txt: candidates/wiring.toml $(DEPENDS) | $(BUILD)
	$(RUN) $< tt:27:1,ff:27:1,fs:0:1 workers=$(WORKERS) > $@.partial
	$(RUN) $< tt:27:1 tap_ff=4 workers=$(WORKERS) >> $@.partial
	mv $@.partial $@

# START-UP
$(BUILD)/startup.txt: candidates/chosen.toml $(DEPENDS) | $(BUILD)
	$(RUN) $< tt:27:1,ss:0:1,fs:0:1,sf:0:1,ff:120:1 startup=1 workers=$(WORKERS) > $@.partial
	mv $@.partial $@

$(BUILD):
	mkdir -p $@
