# Place and route the Flindra block (docs/block.md) with OpenROAD. flindra/block.py writes
# params.tcl into the run folder (paths and spec.yaml block values) and runs
#   openroad -exit -no_init place_route.tcl   (in the run folder)
# Outputs in the run folder: fl_block.def, fl_block_routed.v, drt.rpt, placement.txt.
source params.tcl

read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs { read_lef $lef }
read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc

# the floorplan in whole sites and rows
set sw $site_w; set sh $site_h
set x0 [expr {$margin_sites * $sw}]; set y0 [expr {$margin_rows * $sh}]
set cw [expr {$core_sites * $sw}];   set ch [expr {$core_rows * $sh}]
initialize_floorplan -site $site \
  -die_area "0 0 [expr {$cw + 2 * $x0}] [expr {$ch + 2 * $y0}]" \
  -core_area "$x0 $y0 [expr {$x0 + $cw}] [expr {$y0 + $ch}]"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $trk_x_offset -x_pitch $trk_x_pitch \
    -y_offset $trk_y_offset -y_pitch $trk_y_pitch
}
place_pins -hor_layers Metal3 -ver_layers Metal2

# the slices of an even number of rows on rows whose bottom rail is VSS (spec.yaml block.fixed)
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach {name site_i row orient} $fixed {
  set inst [$block findInst $name]
  if {$inst == "NULL"} { error "fixed instance $name is not in the netlist" }
  $inst setOrient $orient
  $inst setLocation [expr {[$core xMin] + round($site_i * $sw * $dbu)}] \
                    [expr {[$core yMin] + round($row * $sh * $dbu)}]
  $inst setPlacementStatus FIRM
}
tapcell -distance $tap_distance -tapcell_master fl_tap

# power: Metal1 rails on every row edge, joined to a ring around the core
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_ring -grid grid -layers $ring_layers -widths $ring_width -spacings $ring_spacing \
  -core_offsets $ring_offset
add_pdn_stripe -grid grid -layer Metal1 -width $rail_w -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal2}
add_pdn_connect -grid grid -layers {Metal2 Metal3}
pdngen

global_placement -skip_io -density 0.5
detailed_placement
filler_placement fl_tap
check_placement -verbose

set f [open placement.txt w]
foreach inst [$block getInsts] {
  set loc [$inst getLocation]
  puts $f "[$inst getName] [[$inst getMaster] getName] [$inst getOrient] [lindex $loc 0] [lindex $loc 1]"
}
close $f

set_routing_layers -signal [lindex $signal_layers 0]-[lindex $signal_layers 1]
global_route
detailed_route -output_drc drt.rpt -verbose 1
write_def $top.def
write_verilog ${top}_routed.v
