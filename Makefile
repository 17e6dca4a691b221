# Segref build, checks and sign-off
SIGNOFF_CONFIG := signoff/segref.toml
CORE_CONFIG := signoff/segref_core.toml
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GENERATED := cells/rstring.spice cells/tgtree.spice cells/bgr_core.spice benches/include/hv_devices.ctl benches/include/hvrail_devices.ctl benches/include/segref_fixed_logic.spice

.PHONY: all setpoint test unit generated check-generated signoff layout layout-png crossings flow model-records datasheet clean

all: build/segref_ctrl.vvp

build/segref_ctrl.vvp: rtl/segref_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# MAIN JOB
# The 64-code DC sweep at the typical corner, on the drawn core's extraction, then
# V_REF and VOUT for each code. The mismatch samples of the same bench are left out.
SETPOINT_RUN := build/setpoint

setpoint: all layout
	signoff sim $(SIGNOFF_CONFIG) dac --corner tt --samples 0 --out $(SETPOINT_RUN)
	tclsh scripts/setpoint_table.tcl $(SETPOINT_RUN)/spec/dac/tt/dac.dat

# TESTS
test: unit check-generated signoff

unit:
	tclsh tests/all.tcl

signoff: all layout
	signoff run $(SIGNOFF_CONFIG)
	signoff run $(CORE_CONFIG)

# LAYOUT
# Magic draws the core; a KLayout step then adds the EXTBlock layer that Magic does not
# write for rppd.
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bgr_core.tcl < /dev/null > build/layout/magic.log
	klayout -b -r layout/extblock.py -rd input=build/layout/bgr_core_magic.gds -rd output=build/layout/bgr_core.gds

layout-png: layout
	klayout -zz -r layout/png.py -rd input=build/layout/bgr_core.gds -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd output=layout/bgr_core.png -rd width=660 -rd height=1000

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI;
# doc/crossings.rst records the results.
crossings: all layout
	tclsh crossings/run.tcl -jobs $(or $(JOBS),2)

# FLOW
# The stock OpenROAD flow of segref_ctrl, printing its worst slacks and route violations.
flow:
	tclsh flow/run.tcl

# MODEL RECORDS
# The model bench at each corner, then V_REF of the fitted model against the transistor
# core in 1 C steps and over the supply; build/model_records/records holds the results.
MODEL_CORNERS := tt ss_cold ff_hot

model-records: layout
	rm -rf build/model_records && mkdir -p build/model_records
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --out build/model_records/$$corner > build/model_records/$$corner.log 2>&1 || true; \
	done
	tclsh model/records.tcl build/model_records $(MODEL_CORNERS)

# DATASHEET
# Tables and plots from a kept signoff run: RUN is the folder that holds signoff/segref
# and signoff/segref_core of that run, and LABEL names the run.
RUN ?= build
datasheet:
	tclsh gen/datasheet.tcl -run $(RUN)/signoff/segref -core $(RUN)/signoff/segref_core -label "$(LABEL)"

# GENERATED NETLISTS
generated:
	tclsh gen/netlists.tcl
	tclsh gen/hv_devices.tcl
	tclsh gen/fixed_logic.tcl

# The committed netlists must equal what the generators type out now.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/benches
	cp -r gen cells top build/generated/
	cp -r benches/include build/generated/benches/
	cd build/generated && tclsh gen/netlists.tcl && tclsh gen/hv_devices.tcl >/dev/null && tclsh gen/fixed_logic.tcl
	for file in $(GENERATED); do cmp -s $$file build/generated/$$file || { echo "$$file differs from its generator's output"; exit 1; }; done
	@echo "generated netlists match their generators"

clean:
	rm -rf build
