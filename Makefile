TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/lomtap.toml

.PHONY: all views netlists rtl demo test unit signoff powerstep crossings study clean

all: views demo

views: netlists rtl

netlists:
	$(TCLSH) xschem/netlist.tcl
	$(TCLSH) meas/stress_lines.tcl save benches/field.sp lomtap_analog xdut build/stress/field_save.spice

rtl:
	$(TCLSH) rtl/build.tcl

demo: views
	$(TCLSH) benches/demo.tcl

test: views unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run $(CONFIG)

powerstep: views
	$(TCLSH) benches/powerstep.tcl

crossings: views
	$(TCLSH) benches/crossings.tcl | tee build/crossings.txt

study: views
	$(TCLSH) benches/study.tcl | tee build/study.txt

clean:
	rm -rf build
