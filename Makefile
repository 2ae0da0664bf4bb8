PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

DEVICES := $(shell $(PYTHON) -c "import tomllib; print(' '.join(row['name'] for row in tomllib.load(open('design/devices.toml', 'rb'))['device']))")
GDS := $(DEVICES:%=build/gds/%.gds)
DEVICE_SCHEMATICS := $(DEVICES:%=build/cells/%.spice)
SCHEMATICS := $(DEVICE_SCHEMATICS) build/cells/ring.spice build/cells/osc.spice
GOOLIP := $(wildcard goolip/*.py)

.PHONY: all views signoff test pytest schematics clean

all: signoff

views: $(GDS) $(SCHEMATICS)

# LAYOUT
$(GDS) &: layout/devices.py design/devices.toml $(GOOLIP)
	$(PYTHON) layout/devices.py design/devices.toml build/gds

# SCHEMATICS
$(DEVICE_SCHEMATICS) &: netlist/devices.py design/devices.toml $(GOOLIP)
	$(PYTHON) netlist/devices.py design/devices.toml build/cells

build/cells/ring.spice build/cells/osc.spice &: netlist/osc.py design/osc_sizes.toml $(GOOLIP)
	$(PYTHON) netlist/osc.py design/osc_sizes.toml build/cells

schematics:
	$(PYTHON) netlist/devices.py design/devices.toml cells
	$(PYTHON) netlist/osc.py design/osc_sizes.toml cells

# SIGN-OFF
signoff: views
	signoff run signoff/osc.toml

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
