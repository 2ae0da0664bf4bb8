BUILD := ../../build/study/buffer_margins
ALL := $(shell for c in tt ss ff sf fs; do for t in 0 27 120; do printf "%s:%s:1," $$c $$t; done; done)tt:27:-1,ss:0:-1,ff:120:-1
ROOM := $(shell for c in tt ss ff sf fs; do printf "%s:27:1," $$c; done | sed 's/,$$//')
DUTY := tt:27:1,ss:0:1,fs:120:1
WORKERS ?= 4
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# The first proposal's runs: make clean_bench wired seeds offsets offsets_b duty CANDIDATE=first_proposal GATE_N=166.3
CANDIDATE ?= proposed

.PHONY: all screen attempts gate clean_bench wired supply levels seeds thresholds sigma offsets offsets_b duty

all: clean_bench wired supply levels seeds thresholds sigma offsets offsets_b duty

# SCREENS
# Stage 3 against lighter copies, the pair's flavour and tail, then the mirror and inverter flavours.
screen: | $(BUILD)
	python3 oscillator_runs.py candidates/screen.toml fs:120:1,ss:0:1,sf:0:1,tt:27:1,ff:27:1 output_ff=2 consumers=1 | tee $(BUILD)/screen_ff2.txt
	python3 oscillator_runs.py candidates/screen.toml fs:120:1,ss:0:1,sf:0:1,tt:120:1,ff:120:1 | tee $(BUILD)/screen_ff0.txt
	python3 oscillator_runs.py candidates/pair.toml ss:0:1,fs:120:1,sf:0:1,ff:27:1,tt:0:1,ss:27:1 output_ff=2 | tee $(BUILD)/pair_ff2.txt
	python3 seeds_runs.py candidates/lead.toml ss:0,fs:120 10 $(WORKERS) | tee $(BUILD)/seeds_lead.txt
	python3 seeds_runs.py candidates/mirror.toml ss:0,fs:120 10 $(WORKERS) | tee $(BUILD)/seeds_mirror.txt

# Attempts on the first proposal at the seeds that stop.
attempts: | $(BUILD)
	python3 seeds_runs.py candidates/attempts.toml ss:0 3,4,5,7 $(WORKERS) | tee $(BUILD)/seeds_attempts.txt

# The C-element's nfet at three sigma moved the first proposal's duty furthest; two rows with less mismatch.
gate: | $(BUILD)
	python3 oscillator_runs.py candidates/gate_lvt.toml ss:0:1,ff:27:1,fs:120:1 workers=$(WORKERS) | tee $(BUILD)/gate.txt
	python3 oscillator_runs.py candidates/gate_lvt.toml ss:0:1 offsets=BC2:-65.2,BC2:65.2,BC1:-65.2,BC1:65.2 workers=$(WORKERS) | tee -a $(BUILD)/gate.txt
	python3 oscillator_runs.py candidates/gate_wide.toml ss:0:1,ff:27:1,fs:120:1 workers=$(WORKERS) | tee -a $(BUILD)/gate.txt
	python3 oscillator_runs.py candidates/gate_wide.toml ss:0:1 offsets=BC2:-73,BC2:73,BC1:-73,BC1:73 workers=$(WORKERS) | tee -a $(BUILD)/gate.txt

# TRAN BENCH
# The clean bench at 15 points and the other kick at three, then 2 fF on oa3 and ob3.
clean_bench: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml $(ALL) workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_clean.txt

wired: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml $(ALL) output_ff=2 workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_wired.txt

# SUPPLY
supply: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml $(ROOM) consumers=1 workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_supply.txt

# MARGIN
# The gain stage levels at the two margin points, the inverter thresholds and the kit's
# mismatch seed by seed.
levels: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml fs:120:1,ss:0:1 workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_levels.txt

thresholds: | $(BUILD)
	python3 thresholds.py candidates/$(CANDIDATE).toml fs:120,ss:0,tt:27 | tee $(BUILD)/$(CANDIDATE)_thresholds.txt

seeds: | $(BUILD)
	python3 seeds_runs.py candidates/$(CANDIDATE).toml ss:0,fs:120 10 $(WORKERS) | tee $(BUILD)/seeds_$(CANDIDATE).txt

# THREE-SIGMA OFFSETS
# One device of each type on path a of stage 3's buffer at plus and minus three sigma of
# sigma.py (pair, mirror diode and output, tail, first inverter, C-element, output inverter),
# then path b's inverters and C-element input.
GATE_N ?= 65.2
PAIR ?= 35.7
TAIL ?= 3.9
OFFSETS := BA3N:$(PAIR),BA3N:-$(PAIR),BA3D:50.4,BA3D:-50.4,BA3O:50.4,BA3O:-50.4,BA3T:$(TAIL),BA3T:-$(TAIL),BIA3N:65.2,BIA3N:-65.2,BIA3P:70,BIA3P:-70,BC1:$(GATE_N),BC1:-$(GATE_N),BC6:70,BC6:-70,BON:100.1,BON:-100.1,BOP:28.6,BOP:-28.6
OFFSETS_B := BIB3P:70,BIB3P:-70,BJB3N:65.2,BJB3N:-65.2,BJB3P:70,BJB3P:-70,BC2:$(GATE_N),BC2:-$(GATE_N)

sigma: | $(BUILD)
	python3 sigma.py candidates/$(CANDIDATE).toml | tee $(BUILD)/sigma.txt
	for device in "nfet_01v8 0.42 0.15" "nfet_01v8 0.42 0.5" "pfet_01v8 0.42 0.15" "pfet_01v8_lvt 0.42 1"; do \
	  python3 sigma_check.py $$device; done | tee -a $(BUILD)/sigma.txt

offsets: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml $(DUTY) offsets=$(OFFSETS) workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_offsets.txt

offsets_b: | $(BUILD)
	python3 oscillator_runs.py candidates/$(CANDIDATE).toml $(DUTY) offsets=$(OFFSETS_B) workers=$(WORKERS) | tee $(BUILD)/$(CANDIDATE)_offsets_b.txt

duty: | $(BUILD)
	python3 summary.py $(BUILD)/$(CANDIDATE)_offsets.txt $(BUILD)/$(CANDIDATE)_offsets_b.txt | tee $(BUILD)/$(CANDIDATE)_duty.txt

$(BUILD):
	mkdir -p $@
