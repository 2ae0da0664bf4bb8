BUILD := ../../build/study/stage_lock
DEPENDS := probe.py ../../benches/tempco.spice ../../benches/bench_cells.spice ../../goolip/netlist.py ../../goolip/measure.py
SCREEN := tt:27:1,tt:27:-1,ss:0:1,ss:0:-1,ff:120:1,ff:120:-1
CHOSEN := $(SCREEN),tt:0:1,tt:0:-1,tt:120:1,tt:120:-1,ss:27:1,ss:27:-1,ss:120:1,ss:120:-1,ff:0:1,ff:0:-1,ff:27:1,ff:27:-1,sf:27:1,sf:27:-1,fs:27:1,fs:27:-1
FIXED := $(shell for c in tt ss ff; do for t in 0 27 60 80 100 120; do printf "%s:%s:1," $$c $$t; done; done | sed 's/,$$//')
EDGE := tt:27:1,ss:0:1,ff:120:1,fs:0:1,fs:120:1,sf:0:1
WORKERS ?= 4

# FIGURES
all: $(BUILD)/attempts.txt $(BUILD)/chosen.txt $(BUILD)/hand_law.txt
	@cat $^

# Each attempt at the three screening points with both kicks; the chosen stage at 11 points.
$(BUILD)/attempts.txt: candidates/attempts.toml candidates/base_cc0ceae.toml $(DEPENDS) | $(BUILD)
	python3 probe.py $< $(SCREEN) $(WORKERS) > $@.partial
	mv $@.partial $@

$(BUILD)/chosen.txt: candidates/chosen.toml ../../design/osc_sizes.toml $(DEPENDS) | $(BUILD)
	python3 probe.py $< $(CHOSEN) $(WORKERS) > $@.partial
	mv $@.partial $@

$(BUILD)/hand_law.txt: hand_law.py ../../design/osc_sizes.toml $(DEPENDS) | $(BUILD)
	python3 $< > $@.partial
	mv $@.partial $@

# TAIL LAW
# Runs at fixed tails, committed as fixed_tails.txt; then the branch search that reads them.
fixed: candidates/fixed_tails.toml $(DEPENDS)
	echo "# Written by study/stage_lock/probe.py from candidates/fixed_tails.toml (make fixed)" > fixed_tails.partial
	python3 probe.py $< $(FIXED) $(WORKERS) >> fixed_tails.partial
	mv fixed_tails.partial fixed_tails.txt

search: fixed_tails.txt branch_search.py branch.py
	python3 branch_search.py fixed_tails.txt fine $(WORKERS) | head -12
	python3 branch_search.py fixed_tails.txt scaled $(WORKERS) 0.862069 | head -12

# START-UP
# The whole oscillator from the supply ramp on the tran bench, at the corners where vbp settles last.
startup: candidates/chosen.toml startup.py | $(BUILD)
	python3 startup.py $< $(EDGE) 32 $(WORKERS)

$(BUILD):
	mkdir -p $@

.PHONY: all fixed search startup settling corners mismatch window seeds diluted scaled area wells inversion

# SETTLING
# The tempco bench's first window against the end of a 24 us run, and the time step.
settling: candidates/chosen.toml settling.py | $(BUILD)
	python3 settling.py $< chosen box $(WORKERS)
	python3 settling.py $< chosen step $(WORKERS)

# CROSS CORNERS AND WELLS
# The whole oscillator on the tran bench at the 25 points with the bench's kick and at 15 with the other,
# with the pair wells' forward current and the npn estimate.
CORNERS := $(shell for c in tt ss ff sf fs; do for t in 0 27 60 90 120; do printf "%s:%s:1," $$c $$t; done; done)$(shell for c in tt ss ff sf fs; do for t in 0 27 120; do printf "%s:%s:-1," $$c $$t; done; done | sed 's/,$$//')
WINDOW := tt:27:1,ss:0:1,ff:120:1,fs:120:1,sf:0:1
MPR_OFFSETS := -28,-22,-16,-12,-7.3,-5,-2.5,2.5,5,7.3,9,11,13,15,17,20

corners: candidates/chosen.toml corners.py | $(BUILD)
	python3 corners.py $< $(CORNERS) $(WORKERS) | tee $(BUILD)/corners.txt

# Pair wells on vbn instead of the iref pin.
wells: candidates/wells.toml probe.py | $(BUILD)
	python3 probe.py $< tt:27:1,ss:0:1,sf:0:1,fs:0:1,ff:120:1,fs:120:1 $(WORKERS)

# MISMATCH
# Each device's sensitivity at +1 sigma, then the lock window in MPR's threshold (its 3-sigma
# offset is 7.3 mV), then the kit's mismatch, seed by seed.
mismatch: candidates/chosen.toml mismatch.py | $(BUILD)
	python3 mismatch.py $< sensitivity tt:27:1,ss:0:1 $(WORKERS) | tee $(BUILD)/sensitivity.txt

window: candidates/chosen.toml mismatch.py | $(BUILD)
	python3 mismatch.py $< window $(WINDOW) MPR $(MPR_OFFSETS) $(WORKERS) | tee $(BUILD)/window.txt

seeds: candidates/chosen.toml candidates/diluted.toml seeds.py | $(BUILD)
	python3 seeds.py candidates/chosen.toml tt:27,ss:0 10 $(WORKERS) | tee $(BUILD)/seeds.txt
	python3 seeds.py candidates/diluted.toml tt:27,ss:0 10 $(WORKERS) | tee -a $(BUILD)/seeds.txt

# ATTEMPTS AT A NARROWER RATIO
# The diluted loop and the scaled loop on the tempco bench, early and settled; larger stage devices.
TEMPCO_POINTS := $(shell for c in tt ss ff; do for t in 0 20 27 40 60 80 100 120; do printf "%s:%s:1," $$c $$t; done; done | sed 's/,$$//')

diluted: candidates/diluted.toml probe.py settling.py mismatch.py | $(BUILD)
	python3 probe.py $< $(TEMPCO_POINTS) $(WORKERS)
	python3 settling.py $< pull_b box $(WORKERS)
	python3 mismatch.py $< sensitivity tt:27:1 $(WORKERS)

scaled: candidates/scaled_loop.toml probe.py settling.py mismatch.py | $(BUILD)
	python3 probe.py $< $(TEMPCO_POINTS) $(WORKERS)
	python3 settling.py $< big_d box $(WORKERS)
	python3 mismatch.py $< sensitivity tt:27:1,ss:0:1 $(WORKERS)

area: candidates/stage_area.toml probe.py | $(BUILD)
	python3 probe.py $< $(WINDOW) $(WORKERS)

inversion: candidates/loop_inversion.toml probe.py | $(BUILD)
	python3 probe.py $< $(WINDOW) $(WORKERS)
