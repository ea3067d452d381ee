# ----------------------------------------------------------------------------
# Makefile : build, sign-off and tests
# ----------------------------------------------------------------------------

KIT     ?= sky130
PYTHON  ?= python3
BUILD   := build/$(KIT)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/sram_*.toml))
KITS    := $(patsubst signoff/sram_%.toml,%,$(CONFIGS))

.PHONY: all kit layout netlists signoff checks test pytest pending clean

all: signoff

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

kit:
	$(PYTHON) -m yertime kit --kit $(KIT)

layout: kit
	$(PYTHON) -m yertime layout --kit $(KIT)

netlists: kit
	$(PYTHON) -m yertime.xschem --kit $(KIT) --build build

signoff: kit
	$(MAKE) -j2 layout netlists KIT=$(KIT)
	signoff run signoff/sram_$(KIT).toml

# ----------------------------------------------------------------------------
# Own layout checks
# ----------------------------------------------------------------------------

# Run every check before failing, so that each one reports. edge_dummies
# checks the arrays that its table lists for the kit.
checks:
	@status=0; \
	for check in guard_ring edge_dummies; do \
		echo "$(PYTHON) -m yertime.checks $$check --kit $(KIT) --gds-folder $(BUILD)/gds"; \
		$(PYTHON) -m yertime.checks $$check --kit $(KIT) --gds-folder $(BUILD)/gds || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q

test: pytest
	@for kit in $(KITS); do $(MAKE) signoff KIT=$$kit && $(MAKE) checks KIT=$$kit || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build/sky130 build/sg13g2 build/signoff
