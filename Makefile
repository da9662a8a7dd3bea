SHELL := /bin/bash
CONFIG := signoff/gantry_delay.toml
CORE_CONFIG := signoff/core.toml
RECORDS_CONFIG := records/records.toml
JOBS ?= 8
PYTHON ?= python3

.PHONY: test generated pytest signoff trim-dac plots gds layout extracted records mismatch-300 mismatch-blocks line crossings settle first-delays walk

# the whole check: generated netlists, unit tests, the drawn core, then the sign-off runs
test: generated pytest signoff
	@echo "pytest: $$(tail -n 1 build/pytest.log)"

pytest: | build
	$(PYTHON) -m pytest -q tests | tee build/pytest.log; exit $${PIPESTATUS[0]}

# the committed DAC netlist must be what its generator types out
generated: | build
	$(PYTHON) scripts/gen_trim_dac.py build/trim_dac.sp
	diff -u circuit/trim_dac.sp build/trim_dac.sp

# the drawn core (DRC, LVS, extraction, area, layout faults) beside the cell's rows;
# SIGNOFF OPEN (everything that failed is pending) or PASS passes, FAIL or ERROR fails
signoff: extracted | build
	signoff run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	wait $$core; core_status=$$?; \
	cat build/signoff_core.log; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	verdict=0; \
	for log in build/signoff_core.log build/signoff.log; do \
		last=$$(tail -n 1 $$log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off verdict in $$log: $$last"; verdict=1 ;; esac; \
	done; \
	echo "exit status: core $$core_status, cell $$status"; exit $$verdict

circuit/trim_dac.sp: scripts/gen_trim_dac.py
	$(PYTHON) scripts/gen_trim_dac.py $@

trim-dac: circuit/trim_dac.sp

plots:
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_layout.py

build:
	mkdir -p build

# the core drawn with the kit's PCells, then the rule measurement
gds: | build
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py -rd out=build/layout/core.gds

layout: gds
	$(PYTHON) scripts/rule_check.py build/layout/core.gds --cell core | tee build/layout/rule_check.log; \
	exit $${PIPESTATUS[0]}

# Magic's extraction of the core, reduced for the transient benches; the core's configuration names
# the reduced netlist, which does not exist yet, so the extraction reads a copy without that line
EXTRACT = grep -v '^extracted = ' $(CORE_CONFIG) > build/extract.toml && \
	signoff extract build/extract.toml core --out build/extract --to build/extracted/magic && \
	$(PYTHON) scripts/reduce_extracted.py build/extracted/magic/core.spice build/extracted/core.spice

extracted: layout
	rm -f build/extracted/core.spice
	$(EXTRACT)

# records too long for CI, written into the design notes; the core is simulated on its schematic until it
# is drawn again; a missed row is a result there, so every corner runs and the target fails at the end
records: mismatch-300 mismatch-blocks line crossings settle first-delays walk

mismatch-300:
	mkdir -p build/records
	signoff sim $(CONFIG) mismatch --samples 300 -j $(JOBS) --out build/records/mismatch_300 > build/records/mismatch_300.log; \
	status=$$?; cat build/records/mismatch_300.log; exit $$status

# the mismatch of one block at a time on the schematics, 20 samples a block unless SAMPLES is given
BLOCKS := ramp_bias trim_dac ramp_mirror steer comparator divider ramp_cap out_buffer

mismatch-blocks:
	mkdir -p build/records
	signoff sim $(RECORDS_CONFIG) $(addprefix mismatch_,$(BLOCKS)) --schematic $(if $(SAMPLES),--samples $(SAMPLES)) \
		-j $(JOBS) --out build/records/mismatch_blocks > build/records/mismatch_blocks.log; \
	status=$$?; cat build/records/mismatch_blocks.log; exit $$status

line:
	mkdir -p build/records
	status=0; for corner in slow_cold fast_hot; do \
		signoff sim $(RECORDS_CONFIG) line --corner $$corner --at variant=0,1,2 -j 3 \
			--out build/records/line_$$corner > build/records/line_$$corner.log || status=1; \
		cat build/records/line_$$corner.log; \
	done; exit $$status

crossings:
	mkdir -p build/records
	status=0; for corner in fast_hot_low ss_bcs_cold ff_wcs_hot; do \
		signoff sim $(RECORDS_CONFIG) dc comparator edges --corner $$corner -j $(JOBS) \
			--out build/records/crossing_$$corner > build/records/crossing_$$corner.log || status=1; \
		cat build/records/crossing_$$corner.log; \
	done; \
	signoff sim $(RECORDS_CONFIG) sweep --corner ss_bcs_cold -j 1 --out build/records/sweep_ss_bcs_cold \
		> build/records/sweep_ss_bcs_cold.log || status=1; \
	cat build/records/sweep_ss_bcs_cold.log; exit $$status

settle:
	mkdir -p build/records
	status=0; for corner in typical slow_cold fast_hot; do \
		signoff sim $(RECORDS_CONFIG) settle --corner $$corner -j 1 --out build/records/settle_$$corner \
			> build/records/settle_$$corner.log || status=1; \
		cat build/records/settle_$$corner.log; \
	done; exit $$status

first-delays:
	mkdir -p build/records
	signoff sim $(RECORDS_CONFIG) settling --corner typical,slow_cold,slow_hot,fast_hot -j 4 \
		--out build/records/first_delays > build/records/first_delays.log; \
	status=$$?; cat build/records/first_delays.log; exit $$status

# 30 us of continuous input at the fast process, 1.2 V and 27 C on the extracted core, both level lengths
walk: extracted
	mkdir -p build/records
	signoff sim $(RECORDS_CONFIG) walk_short walk_long --corner fast_hot -j 2 --out build/records/walk \
		> build/records/walk.log; \
	status=$$?; cat build/records/walk.log; exit $$status
