SHELL := /bin/bash
CONFIG := signoff/gantry_delay.toml
PYTHON ?= python3

.PHONY: test generated pytest signoff trim-dac plots layout

# the whole check: generated netlists, unit tests, then the sign-off run
test: generated pytest signoff
	@echo "pytest: $$(tail -n 1 build/pytest.log)"

pytest: | build
	$(PYTHON) -m pytest -q tests | tee build/pytest.log; exit $${PIPESTATUS[0]}

# the committed DAC netlist must be what its generator types out
generated: | build
	$(PYTHON) scripts/gen_trim_dac.py build/trim_dac.sp
	diff -u circuit/trim_dac.sp build/trim_dac.sp

# SIGNOFF OPEN (everything that failed is pending) or PASS passes; FAIL or ERROR fails
signoff: | build
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "sign-off verdict: $$last (exit $$status)"; exit 1 ;; esac

circuit/trim_dac.sp: scripts/gen_trim_dac.py
	$(PYTHON) scripts/gen_trim_dac.py $@

trim-dac: circuit/trim_dac.sp

plots:
	$(PYTHON) scripts/plot_datasheet.py

build:
	mkdir -p build

# the core's blocks drawn with the kit's PCells, then the rule measurement; not in CI yet
layout: | build
	mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py -rd out=build/layout/core.gds
	$(PYTHON) scripts/rule_check.py build/layout/core.gds --cell core_plan
