#!/usr/bin/env tclsh
# Writes doc/rect_core_layout.png from build/layout/rect_core.gds with KLayout and the kit's layer colours.

set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file join $root build layout rect_core.gds]
set png [file join $root doc rect_core_layout.png]
if {![file exists $gds]} { error "no $gds: run make layout" }

set program {
import sys
import klayout.lay as lay
gds, png, props = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 420)
}
set props [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
exec $env(PYTHON_EXE) - $gds $png $props << $program
puts "wrote $png ([file size $png] bytes)"
