# Belcoil benches and checks. Each bench runs through the sign-off
# configuration, so it gets the kit's models for the chosen corner.

CONFIG := signoff/belcoil.toml
CORNER ?= tt
VBAT ?=
TEMP ?=
ICHARGE ?=
JOBS ?= $(shell nproc)

AT := $(if $(VBAT),--at vdd=$(VBAT)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(ICHARGE),--at icharge=$(ICHARGE))
BENCHES := rx tx txrx wake eoc pd bias startup coldstart release adiode driver modes stuck limit

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: $(BENCHES) crossings records curves layout pex picture osdi model charge-curve test check

# BENCHES
# Each runs at the corner's own points, or at the points given by VBAT, TEMP
# and ICHARGE, which signoff then applies to every row of the bench. Every
# bench runs the active diode's extraction, so the extraction is built first.
$(BENCHES): pex
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS) $(AT); \
	status=$$?; echo "make $@: $$(( $$(date +%s) - start )) s"; exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings that the sign-off corners leave
# out, once, outside CI. doc/crossings.rst records the result.
crossings: pex
	mkdir -p build/crossings
	python3 -m belcoil.crossings $(CONFIG) signoff/belcoil.limits.toml build/crossings/crossings.toml
	@signoff run build/crossings/crossings.toml -j $(JOBS) > build/crossings/run.log 2>&1; \
	status=$$?; cat build/crossings/run.log; exit $$status

# RECORDED WHOLE-CIRCUIT RUNS
# A MODE step with the coil driven, and the shorted state under a Belcoil
# transmitting at 4.2 V, parked and tripped, once, outside CI.
records: pex
	mkdir -p build/records
	python3 -m belcoil.crossings --records $(CONFIG) signoff/belcoil.limits.toml build/records/records.toml
	signoff sim build/records/records.toml modestep --corner tt -j 1
	signoff sim build/records/records.toml parked --corner ss_hot --at parked=0,1 -j 2

# LAYOUT
layout: build/layout/active_diode.gds

# Magic keeps going after a script error, so the GDS is removed first and
# its absence is the failure.
build/layout/active_diode.gds: layout/active_diode.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/active_diode.tcl < /dev/null > magic.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/magic.log; echo "make layout: no GDS, see build/layout/magic.log" >&2; exit 1; }

# capacitance only, with the parallel fingers of each transistor merged
pex: build/pex/active_diode.spice

build/pex/active_diode.spice: build/layout/active_diode.gds cells/active_diode.spice cells/adiode_comparator.spice cells/gate_driver.spice cells/power_bridge.spice
	signoff extract signoff/active_diode.toml active_diode
	python3 -m belcoil.merge build/extracted/active_diode.spice $@

# doc/active_diode_layout.png, drawn by KLayout from the built GDS
picture: build/layout/active_diode.gds
	$${PYTHON_EXE:-python3} layout/picture.py $< doc/active_diode_layout.png

# RECEIVER MODEL
OSDI := build/model/belcoil.osdi

osdi: $(OSDI)

$(OSDI): model/belcoil.va
	mkdir -p build/model
	openvaf $< -o $@

# the model and the transistor receiver at one corner, 3.7 V and 50 mA
model: $(OSDI) pex
	@start=$$(date +%s); \
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --at vdd=3.7; \
	status=$$?; echo "make model: $$(( $$(date +%s) - start )) s"; exit $$status

# CHARGE CURVE
# The model receiver charging 0.47 mF from 1.0 V to 4.20 V, once, outside CI,
# on the parameters of the block runs at tt. The record is fitted and compared
# with belcoil/mccm.py, printed, and drawn in doc/charge_curve.png.
CHARGE_RUN := build/charge_curve
MODEL_PARAMETERS := build/signoff/belcoil.sim.model_parameters/spec/model_parameters/tt/model_parameters.spice

charge-curve: $(OSDI) pex
	signoff sim $(CONFIG) model_parameters --corner tt -j 1
	@test -s $(MODEL_PARAMETERS) || { echo "make $@: no $(MODEL_PARAMETERS)" >&2; exit 1; }
	mkdir -p $(CHARGE_RUN)
	rm -f $(CHARGE_RUN)/charge_curve.dat
	sed -e 's|\$$ROOT|$(CURDIR)|g' -e 's|\$$PARAMETERS|$(abspath $(MODEL_PARAMETERS))|g' \
		benches/charge_curve.sp > $(CHARGE_RUN)/charge_curve.sp
	@start=$$(date +%s); \
	(cd $(CHARGE_RUN) && ngspice -b charge_curve.sp > ngspice.log 2>&1); \
	echo "make $@: ngspice $$(( $$(date +%s) - start )) s"; \
	grep '^charge_curve:' $(CHARGE_RUN)/ngspice.log || { grep -i error $(CHARGE_RUN)/ngspice.log | head -5; exit 1; }
	python3 -m belcoil.charge_curve $(CHARGE_RUN)/charge_curve.dat --plot doc/charge_curve.png

# DATASHEET CURVES
# Receive efficiency against charge current and transmit efficiency against
# the termination at tt, and the wake-up waveform, once, outside CI. A point
# whose run fails is printed as failed and left out of the plot, so the
# sweeps' own verdicts do not stop the target.
curves: pex
	-signoff sim $(CONFIG) rx --corner tt --at vdd=3.7 --at icharge=0.005,0.01,0.02,0.035,0.05 -j $(JOBS)
	-signoff sim $(CONFIG) tx --corner tt --at vdd=4.2 --at rterm=10,20,40,80,160 -j $(JOBS)
	-signoff sim $(CONFIG) wake --corner tt --at vdd=3.0 -j 1
	python3 -m belcoil.curves build/signoff doc

# CHECKS
test:
	python3 -m pytest -q tests

# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches of signoff/belcoil.toml run the active diode's extraction
check: test pex osdi
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status
