TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/lomtap.toml

.PHONY: all views netlists rtl layout saves demo test unit signoff powerstep crossings study screen clean

all: views demo

views: netlists rtl layout saves

netlists:
	$(TCLSH) xschem/netlist.tcl

rtl:
	$(TCLSH) rtl/build.tcl

layout: netlists
	rm -f build/layout/rect_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rect_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	@test -s build/layout/rect_core.gds || (tail -20 build/layout.log; echo "layout: Magic wrote no GDS"; false)
	$(TCLSH) layout/lvs_schematic.tcl

# the nodes that field's stress script reads, under the schematic's names and the drawn core's
saves: netlists layout
	$(TCLSH) meas/stress_lines.tcl save benches/field.sp lomtap_analog xdut build/stress/field_save.spice build/lvs/rect_core.spice

demo: views
	$(TCLSH) benches/demo.tcl

test: views unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/rect_core.toml
	$(SIGNOFF) run $(CONFIG)

powerstep: views
	$(TCLSH) benches/powerstep.tcl

crossings: views
	$(TCLSH) benches/crossings.tcl | tee build/crossings.txt

study: views
	$(TCLSH) benches/study.tcl | tee build/study.txt

# each forced count alone from 0 V at the three corners, read once settled or at the hold
SCREEN_HOLD ?= 400e-6
screen: views
	$(SIGNOFF) sim $(CONFIG) testmode --corner typical,slow_cold,fast_hot --at count=3,4,5,6,7 --at hold=$(SCREEN_HOLD) --samples 0 --out build/screen | tee build/screen.txt

clean:
	rm -rf build
