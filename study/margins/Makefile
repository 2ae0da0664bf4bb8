WORKERS ?= 4
RUN := python3 oscillator.py
DEPENDS := oscillator.py ../../benches/tran.spice ../../benches/bench_cells.spice ../../goolip/netlist.py ../../goolip/measure.py ../../design/osc_sizes.toml

.PHONY: all

# Each printout is written by oscillator.py and committed beside it.
all: consumers.txt wiring.txt tails.txt attempts.txt startup.txt

# SUPPLY BY CONSUMER
consumers.txt: candidates/chosen.toml $(DEPENDS)
	$(RUN) $< tt:27:1,ff:27:1 consumers=1 workers=$(WORKERS) > $@.partial
	mv $@.partial $@

# WIRING ON THE TAPS
wiring.txt: candidates/chosen.toml $(DEPENDS)
	for farad in 0 2 4 6; do $(RUN) $< tt:27:1 tap_ff=$$farad workers=$(WORKERS) || exit 1; done > $@.partial
	mv $@.partial $@

# TAIL WIDTH
tails.txt: candidates/tails.toml $(DEPENDS)
	$(RUN) $< tt:27:1,ff:27:1 workers=$(WORKERS) > $@.partial
	$(RUN) $< tt:27:1 tap_ff=4 workers=$(WORKERS) >> $@.partial
	mv $@.partial $@

# ATTEMPTS AT THE WIRING MARGIN
attempts.txt: candidates/wiring.toml $(DEPENDS)
	$(RUN) $< tt:27:1,ff:27:1,fs:0:1 workers=$(WORKERS) > $@.partial
	$(RUN) $< tt:27:1 tap_ff=4 workers=$(WORKERS) >> $@.partial
	mv $@.partial $@

# START-UP
startup.txt: candidates/chosen.toml $(DEPENDS)
	$(RUN) $< tt:27:1,ss:0:1,fs:0:1,sf:0:1,ff:120:1 startup=1 workers=$(WORKERS) > $@.partial
	mv $@.partial $@
