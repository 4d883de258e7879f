# Wilstack

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac model p1db hd3 power stress_sine stress_prbs stress_over function eye stability fullscale_low sequencing sequencing_vddo open_pins open_pins_stress step
PYTHON ?= python3
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sources layout model results test pytest signoff pending crossings eyes clean

all: layout model results

# Draw every layout with Magic, no GUI
# Magic ends with status 0 even when the script fails, so the GDS, which
# the script deletes first, is the proof that it ran to the end.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "== magic $<"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1; \
	grep "^layout:\|^well:\|Error" build/layout/$*.log || true; \
	test -s $@ || { echo "make: $< wrote no $@ (see build/layout/$*.log)"; exit 1; }

# Compile the Verilog-A model
model: build/model/wilstack.osdi

build/model/wilstack.osdi: model/wilstack.va
	@mkdir -p build/model
	openvaf -o $@ $<

# Regenerate the PRBS7 source
sources: benches/prbs7.inc

benches/prbs7.inc: scripts/prbs7.tcl scripts/prbs.tcl
	tclsh $< > $@

# Run every bench at typical and print its table
# A missed row is reported and counted, and only a row that no bench could
# measure fails the target.
results: sources model
	@rm -rf build/results
	@status=0; \
	signoff sim signoff/wilstack.toml $(BENCHES) --corner tt --samples 0 --out build/results || status=$$?; \
	test -s build/results/spec/table.md || { echo "make: signoff sim ended $$status and wrote no table"; exit 1; }; \
	cat build/results/spec/table.md; \
	awk -F'|' '/^\| / && NR > 2 { status = $$9; gsub(/^ +| +$$/, "", status); \
	    if (status ~ /^missed/ && status !~ /stretch/) { missed++; print "missed: " $$2 } \
	    else if (status !~ /^(met|missed)/) { unrun++; print "not measured: " $$2 } } \
	  END { printf "make: %d rows missed, %d rows not measured, at tt\n", missed, unrun; exit unrun > 0 }' \
	  build/results/spec/table.md

# Sign off every configuration, then the scripts' own tests
test: layout model sources signoff pytest pending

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

# Run the crossings and the trim table once, outside CI
CROSSING_BENCHES := input_pair_tb follower_tb output_stack_tb bias_tb stability ac fullscale_low

crossings: sources
	@rm -rf build/crossings
	@status=0; \
	signoff sim crossings/wilstack_crossings.toml $(CROSSING_BENCHES) --samples 0 --out build/crossings/corners || status=1; \
	signoff sim crossings/wilstack_corners.toml ac fullscale_low --corner ss_cold --samples 0 --at vcm=1.27,1.33 --out build/crossings/common_mode || status=1; \
	for corner in ss_hot tt ff_cold; do \
	  signoff sim crossings/wilstack_corners.toml trims --corner $$corner --samples 0 \
	    --at temp=27 --at vdd=1.8 --at vddo=3.3 --out build/crossings/trims_$$corner || status=1; \
	done; \
	test $$status = 0 || echo "make: a crossing row missed or a run failed; see the rows above"; \
	exit $$status

# Run the long PRBS eyes on the model, outside CI
# The model is fitted at each corner first, unless EYES_FIT names the output
# folder of an earlier fit. A closed eye is a result, and only a run that
# could not be measured fails the target.
EYES_FIT ?=
EYES_JOBS ?= 3
EYE_SOURCES := build/eyes/sources/prbs15.inc build/eyes/sources/prbs31.inc

build/eyes/sources/prbs15.inc: scripts/prbs.tcl
	@mkdir -p $(@D)
	tclsh $< 15 14 32767 > $@.part && mv $@.part $@

build/eyes/sources/prbs31.inc: scripts/prbs.tcl
	@mkdir -p $(@D)
	tclsh $< 31 28 32767 > $@.part && mv $@.part $@

eyes: model $(EYE_SOURCES) $(if $(EYES_FIT),,layout)
	@fit="$(EYES_FIT)"; \
	if test -z "$$fit"; then \
	  fit=build/eyes/fit; rm -rf $$fit; \
	  signoff sim signoff/wilstack.toml model --corner tt,ss_hot,ff_cold --samples 0 -j $(EYES_JOBS) --out $$fit \
	    || echo "make: the model fit ended $$?, so a corner without a card will not run"; \
	fi; \
	$(PYTHON) scripts/long_eyes.py --fit $$fit --sources build/eyes/sources --out build/eyes -j $(EYES_JOBS)

clean:
	rm -rf build
