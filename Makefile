PYTHON ?= python3
RAIGM = $(PYTHON) -m raigm
CELL = rectifier

.PHONY: all rectifier netlist layout test check signoff clean

all: rectifier

rectifier: netlist layout

netlist: build/$(CELL)/$(CELL).spice

build/$(CELL)/$(CELL).spice: cells/$(CELL)/$(CELL).sch cells/$(CELL)/sizing.toml
	$(RAIGM) netlist $(CELL)

layout: build/$(CELL)/$(CELL).gds

build/$(CELL)/$(CELL).gds: build/$(CELL)/$(CELL).spice cells/$(CELL)/sizing.toml $(wildcard raigm/layout/*)
	$(RAIGM) layout $(CELL)

test:
	$(PYTHON) -m pytest -q

signoff:
	$(RAIGM) signoff $(CELL)

check: test
	$(RAIGM) signoff $(CELL)

clean:
	rm -rf build
