# Wacor: place, route and extract the sign-off path (plain OpenROAD Tcl, no flow Makefile).
#
# The caller (wacor/signoff/pathcheck.py) writes a driver that sets these variables and then
# sources this file:
#   tech_lef cell_lef liberty verilog top sdc rc_rules out_dir
#   die_um core_llx core_lly core_urx core_ury (core area on the site grid, um)
#   density pin_hor_layer pin_ver_layer
#   min_layer max_layer fill_cells
#   fixed_pins   {port layer x_um y_um ...}: ports placed on the die edge first
#   seed_places  {inst x_um y_um ...}: if given, cells start there and are legalised
#                by detailed_placement (spreads the path so its nets carry real wire);
#                if empty, global_placement places them.
# Writes into out_dir: <top>.def, <top>.spef, <top>_routed.v, <top>.odb.
# Any OpenROAD error stops the script with a non-zero exit (-exit in the driver).

foreach v {tech_lef cell_lef liberty verilog top sdc rc_rules out_dir die_um
           core_llx core_lly core_urx core_ury density pin_hor_layer pin_ver_layer min_layer max_layer
           fill_cells fixed_pins seed_places} {
  if { ![info exists $v] } {
    puts "Error: path_pnr.tcl: variable $v is not set"
    exit 2
  }
}

proc wacor_step { name } {
  puts "WACOR_STEP $name [clock milliseconds]"
}

wacor_step read
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $verilog
link_design $top
read_sdc $sdc

wacor_step floorplan
initialize_floorplan -site unithd \
  -die_area [list 0 0 $die_um $die_um] \
  -core_area [list $core_llx $core_lly $core_urx $core_ury]
make_tracks

wacor_step pins
# The path's input and output ports at fixed places on the die edge (so the nets
# that touch them carry real wire); the side-input ports wherever place_pins likes.
foreach {port layer x y} $fixed_pins {
  place_pin -pin_name $port -layer $layer -location [list $x $y] \
    -pin_size {0.3 0.3} -force_to_die_boundary -placed_status
}
place_pins -hor_layers $pin_hor_layer -ver_layers $pin_ver_layer

wacor_step place
if { [llength $seed_places] > 0 } {
  foreach {inst x y} $seed_places {
    place_inst -name $inst -location [list $x $y] -orientation R0 -status PLACED
  }
} else {
  global_placement -density $density
}
detailed_placement
check_placement -verbose
if { [llength $fill_cells] > 0 } {
  filler_placement $fill_cells
}

wacor_step route
set_routing_layers -signal ${min_layer}-${max_layer}
global_route
detailed_route -verbose 0
# a routed design with open or DRC-violating nets is not a sign-off design
set drc_count [detailed_route_num_drvs]
if { $drc_count != 0 } {
  puts "Error: path_pnr.tcl: detailed_route left $drc_count DRC violations"
  exit 3
}

wacor_step extract
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules

wacor_step write
write_spef $out_dir/$top.spef
write_def $out_dir/$top.def
write_verilog $out_dir/${top}_routed.v
write_db $out_dir/$top.odb
wacor_step done
