TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/lomtap.toml

.PHONY: all views netlists rtl layout demo test unit signoff powerstep crossings study clean

all: views demo

views: netlists rtl

netlists:
	$(TCLSH) xschem/netlist.tcl
	$(TCLSH) meas/stress_lines.tcl save benches/field.sp lomtap_analog xdut build/stress/field_save.spice

rtl:
	$(TCLSH) rtl/build.tcl

layout: netlists
	rm -f build/layout/rect_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rect_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	@test -s build/layout/rect_core.gds || (tail -20 build/layout.log; echo "layout: Magic wrote no GDS"; false)
	$(TCLSH) layout/lvs_schematic.tcl

demo: views
	$(TCLSH) benches/demo.tcl

test: views layout unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff: views layout
	$(SIGNOFF) run signoff/rect_core.toml
	$(SIGNOFF) run $(CONFIG)

powerstep: views
	$(TCLSH) benches/powerstep.tcl

crossings: views
	$(TCLSH) benches/crossings.tcl | tee build/crossings.txt

study: views
	$(TCLSH) benches/study.tcl | tee build/study.txt

clean:
	rm -rf build
