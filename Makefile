# Belcoil benches and checks. Each bench runs through the sign-off
# configuration, so it gets the kit's models for the chosen corner.

CONFIG := signoff/belcoil.toml
CORNER ?= tt
VBAT ?=
TEMP ?=
ICHARGE ?=
JOBS ?= $(shell nproc)

AT := $(if $(VBAT),--at vdd=$(VBAT)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(ICHARGE),--at icharge=$(ICHARGE))
BENCHES := rx tx wake eoc pd bias startup coldstart release adiode driver modes

.PHONY: $(BENCHES) layout pex model charge-curve test check

# BENCHES
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 $(AT)

# NOT BUILT YET
layout pex model charge-curve:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1

# CHECKS
test:
	python3 -m pytest -q tests

# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status
