# LDO regulator
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := quiescent loop loadstep dcreg psr accuracy startup biasstart
BLOCKS := ffota stage2
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim review test tests signoff pending clean layout layout-png

# Run every bench at the typical corner and print the figures
sim:
	signoff sim signoff/ldo.toml $(BENCHES) $(BLOCKS) --corner tt --samples 0

# Run the block benches and the loop at 10 mA at every corner
review:
	signoff sim signoff/ldo.toml $(BLOCKS) --corner tt,slow_cold,fast_hot
	signoff sim signoff/ldo.toml loop --corner tt,slow_cold,fast_hot --at iload=1e-2 --at cload=0,1e-10

# Run what CI runs
test: tests signoff pending

tests:
	python3 -m unittest discover -s tests -t . -v

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw ldo_core into build/gds/ldo_core.gds
layout:
	$(PYTHON_EXE) layout/ldo_core.py

# Draw the picture of ldo_core in doc/
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

clean:
	rm -rf build
