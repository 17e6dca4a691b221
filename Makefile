# Segref build, checks and sign-off
SIGNOFF_CONFIG := signoff/segref.toml
GENERATED := cells/rstring.spice cells/tgtree.spice cells/bgr_core.spice benches/include/hv_devices.ctl

.PHONY: all setpoint test unit generated check-generated signoff clean

all: build/segref_ctrl.vvp

build/segref_ctrl.vvp: rtl/segref_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# MAIN JOB
# The setpoint bench at the typical corner prints V_REF and VOUT for each code.
setpoint: all
	signoff sim $(SIGNOFF_CONFIG) setpoint --corner tt

# TESTS
test: unit check-generated signoff

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# GENERATED NETLISTS
generated:
	tclsh gen/netlists.tcl
	tclsh gen/hv_devices.tcl

# The committed netlists must equal what the generators type out now.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/benches
	cp -r gen cells top build/generated/
	cp -r benches/include build/generated/benches/
	cd build/generated && tclsh gen/netlists.tcl && tclsh gen/hv_devices.tcl >/dev/null
	for file in $(GENERATED); do cmp -s $$file build/generated/$$file || { echo "$$file differs from its generator's output"; exit 1; }; done
	@echo "generated netlists match their generators"

clean:
	rm -rf build
