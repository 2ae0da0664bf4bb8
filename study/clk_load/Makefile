OUT := ../../build/study/clk_load
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)

CORNERS := tt ss ff sf fs
TEMPS := 0 27 120
RUNS := $(foreach corner,$(CORNERS),$(foreach temp,$(TEMPS),$(corner)_$(temp))) ff_27_10meg
INVERTER_LOGS := $(RUNS:%=$(OUT)/inverter_load_%.log)

# Run name fields: corner, temperature, optional clock frequency
fields = $(subst _, ,$*)
corner = $(word 1,$(fields))
temp = $(word 2,$(fields))
freq = $(or $(word 3,$(fields)),7.5meg)

# Runs are kept serial because the machine is shared.
.NOTPARALLEL:
.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all clean

all: $(INVERTER_LOGS) $(OUT)/limited_swing.log
	@awk -f summary.awk $(INVERTER_LOGS)
	@echo
	@grep -E '^clk_[a-z]+ [a-z_]+ = ' $(OUT)/limited_swing.log

# CORNER DECKS
$(OUT)/inverter_load_%.spice: inverter_load.spice | $(OUT)
	sed -e '/^\.lib /s/ tt$$/ $(corner)/' \
	    -e 's#^\.lib KIT/#.lib $(KIT)/#' \
	    -e 's/^\.temp 27$$/.temp $(temp)/' \
	    -e 's/ freq=7\.5meg / freq=$(freq) /' $< > $@

# SIMULATION
# ngspice runs inside $(OUT) because the BSIM4 models drop bsim4v5.out in the working directory.
$(OUT)/inverter_load_%.log: $(OUT)/inverter_load_%.spice
	cd $(OUT) && ngspice -b $(notdir $<) > $(notdir $@) 2>&1

$(OUT)/limited_swing.log: limited_swing.spice | $(OUT)
	cd $(OUT) && ngspice -b $(CURDIR)/$< > $(notdir $@) 2>&1

$(OUT):
	mkdir -p $@

clean:
	rm -rf $(OUT)
