# LDO regulator
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := quiescent loop loadstep dcreg psr accuracy startup restart biasstart ion
BLOCKS := stage1 ffota stage2
PYTHON_EXE ?= /opt/eda/bin/python3

MISMATCH_BENCHES := loadstep loop dcreg startup quiescent psr

CROSSINGS := ss_hot_low ss_cold_high ff_cold_high ff_hot_low sf fs tt_rwcs_cbcs tt_rbcs_cwcs

.PHONY: sim review crossings mismatch datasheet sweeps test tests signoff pending clean layout layout-png

# Run every bench at the typical corner and print the figures
sim:
	signoff sim signoff/ldo.toml $(BENCHES) --corner tt --samples 0
	signoff sim signoff/ldo.toml $(BLOCKS) --corner tt --schematic

# Run the block benches on the schematic and the loop at 10 mA at every corner
review:
	signoff sim signoff/ldo.toml $(BLOCKS) --corner tt,slow_cold,fast_hot --schematic
	signoff sim signoff/ldo.toml loop --corner tt,slow_cold,fast_hot --at iload=1e-2 --at cload=0,1e-10 --at divider=1

# Run every bench once at each crossing of the ranges, with the extracted core,
# and record the figures
crossings:
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim benches/crossings.toml $(BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
	    || echo "crossing $$corner: a row missed or a run gave no figure (see the record)"; \
	done
	python3 benches/crossings_record.py build/crossings doc/crossings.md

# Run the rows met without mismatch over 10 fixed-seed samples at their worst
# corners, and record the figures
mismatch:
	mkdir -p build
	signoff sim benches/mismatch.toml $(MISMATCH_BENCHES) --samples 10 --out build/mismatch \
	  > build/mismatch.log 2>&1 || echo "mismatch: a row missed or a run gave no figure (see the record)"
	python3 benches/mismatch_record.py build/mismatch build/mismatch.log doc/mismatch.md

# Plot the benches at the corners and write doc/datasheet.md from the last
# signoff run, and its results table into README.md
datasheet:
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  test -f build/signoff/$$name/spec/values.csv \
	    || { echo "no figures of signoff run $$config in build/signoff/$$name: run make signoff first"; exit 1; }; \
	done
	python3 model/datasheet.py

# Run the long sweeps that CI cannot hold and record them in doc/sweeps.md
sweeps:
	python3 benches/sweeps.py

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
