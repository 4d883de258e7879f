# Wilstack

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac p1db hd3 power stress_sine stress_prbs stress_over function eye stability fullscale_low sequencing sequencing_vddo
PYTHON ?= python3

.PHONY: all sources results test pytest signoff pending clean

all: results

# Regenerate the PRBS7 source
sources: benches/prbs7.inc

benches/prbs7.inc: scripts/prbs7.tcl
	tclsh $< > $@

# Run every bench at typical and print its table
results: sources
	@rm -rf build/signoff/wilstack.sim.*
	@status=0; \
	signoff sim signoff/wilstack.toml $(BENCHES) --corner tt --samples 0 || status=$$?; \
	cat build/signoff/wilstack.sim.*/spec/table.md; \
	exit $$status

# Sign off every configuration, then the scripts' own tests
test: sources signoff pytest pending

signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended '$$verdict'"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
