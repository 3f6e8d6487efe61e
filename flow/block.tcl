# cinder-carry block flow in plain OpenROAD: floorplan on cc_site, taps, power grid, place, route,
# fill, write. Called by flow/block.py (which pre-checks the inputs and runs everything after);
# run alone:
#   FLOW_OUT=build/flow/out FLOW_NETLIST=flow/block/cc_mult4s.v FLOW_TOP=cc_mult4s \
#   FLOW_LIBS="views/cc_cells_typ_1p20V_25C.lib" FLOW_LEF=build/cells/cc_cells.lef openroad -exit flow/block.tcl
# Every input comes from the environment; every output goes to $FLOW_OUT.

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
proc step {name} {
  # one line the Python driver reads for the wall time of each step
  puts "FLOW-STEP $name [clock milliseconds]"
}

set out      $::env(FLOW_OUT)
set top      $::env(FLOW_TOP)
set netlist  $::env(FLOW_NETLIST)
set our_lef  $::env(FLOW_LEF)
set libs     $::env(FLOW_LIBS)
set tech_lef [env_or FLOW_TECH_LEF $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
# core: rows given; its width follows from the tap columns below
set core_rows  [env_or FLOW_CORE_ROWS 9]
# die margin around the core: x a whole number of sites, y a whole row (initialize_floorplan snaps the
# core's y to the row height), so that the routing tracks of every layer start at the die origin and
# still fall on the cells' pin landings (site lines, Metal1 tracks).
set margin_x   [env_or FLOW_MARGIN_X 4.8]
set margin_y   7.56
# tap columns: $tap_spans spans of $tap_pitch sites; the core is exactly that wide plus one tap, so the
# last column ends the rows (template: largest tap-to-tap distance in a row 36 um, from LU.a/LU.b 20 um)
set tap_pitch  [env_or FLOW_TAP_PITCH_SITES 72]
set tap_spans  [env_or FLOW_TAP_SPANS 2]
set threads    [env_or FLOW_THREADS 2]
set_thread_count $threads
file mkdir $out

step read
read_lef $tech_lef
read_lef $our_lef
foreach lib $libs { read_liberty $lib }
read_verilog $netlist
link_design $top

# Nothing but our cells: no kit LEF or Liberty is read, so no kit cell can be chosen by any step.
# Tap and fill cells are physical only.
set_dont_use [get_lib_cells */cc_tap]
set_dont_use [get_lib_cells */cc_fill_*]

step floorplan
set site_w 0.48
set row_h 7.56
set core_sites [expr {$tap_spans * $tap_pitch + 2}]
set cw [expr {$core_sites * $site_w}]
set ch [expr {$core_rows * $row_h}]
initialize_floorplan -site cc_site \
  -die_area  [list 0 0 [expr {$cw + 2*$margin_x}] [expr {$ch + 2*$margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$cw + $margin_x}] [expr {$ch + $margin_y}]]
# Tracks: every 0.42 in y and 0.48 in x from the die origin on every routing layer, as the template puts
# the cells' pin landings (docs/template.md: Via1 landings on site lines x Metal1 tracks).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

step taps
# Taps in columns: the same x in every row, at both row ends and every $tap_pitch sites between
# (34.56 um centre to centre, under the template's 36 um largest tap-to-tap distance in a row). A
# column of taps is the only place where the power straps' via stacks land on the rails: the taps
# hold no Metal2, while several logic cells have Metal2 within 0.11 um of their rails (the adder)
# which a via stack beside or above them would violate (M2.b). The end taps also give a cell at a row
# end the NWell beyond its edge (NW.c).
set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster cc_tap]
set tap_w [$tap_master getWidth]
set site_dbu [expr {round($site_w * [$block getDefUnits])}]
set core_x0 [[$block getCoreArea] xMin]
set tap_cols {}
for {set k 0} {$k <= $tap_spans} {incr k} { lappend tap_cols [expr {$core_x0 + $k * $tap_pitch * $site_dbu}] }
set r 0
foreach row [$block getRows] {
  set y [lindex [$row getOrigin] 1]
  set k 0
  foreach x $tap_cols {
    set inst [odb::dbInst_create $block $tap_master "TAP_R${r}_C${k}"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr k
  }
  incr r
}
puts "FLOW-INFO taps [expr {$r * [llength $tap_cols]}] in $r rows, columns at [join $tap_cols { }] dbu"

step pdn
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
# Metal1 rails on the cells' own rails (0.48 wide, centred on the row edges); Metal4 straps, one on
# each tap column (VDD, VSS, VDD, ...), $strap_w wide and centred on the tap (-offset is to the strap's
# centre) so that the via stack's Metal2 stays inside the tap (0.96 wide); the block's power pins are
# these straps.
set strap_w 0.6
set col_pitch [expr {$tap_pitch * $site_w}]
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width $strap_w -pitch [expr {2 * $col_pitch}] \
  -spacing [expr {$col_pitch - $strap_w}] -offset [expr {$tap_w / 2.0 / [$block getDefUnits]}] \
  -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

step place
set_routing_layers -signal [env_or FLOW_ROUTE_LAYERS Metal1-Metal5]
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [env_or FLOW_DENSITY 0.75]
detailed_placement
check_placement -verbose
write_def $out/place.def

step groute
global_route -allow_congestion -verbose
step droute
detailed_route -output_drc $out/droute_drc.rpt -droute_end_iter [env_or FLOW_DROUTE_ITERS 64] -verbose 1

step fill
filler_placement {cc_fill_8 cc_fill_4 cc_fill_2 cc_fill_1}
global_connect
check_placement -verbose

step write
write_def $out/$top.def
write_verilog $out/$top.v
# LVS reference: the routed netlist in CDL, every cell as a subcircuit call (fill and taps too, which
# tie the wells), with our cell CDLs (written from the circuit) as the masters; the driver appends them.
if {[info exists ::env(FLOW_CDLS)]} {
  write_cdl -include_fillers -masters $::env(FLOW_CDLS) $out/$top.cdl
}
write_db $out/$top.odb
report_design_area
# what the driver reads back: cells by master and the core area
set block [ord::get_db_block]
set fh [open $out/stats.txt w]
foreach inst [$block getInsts] {
  puts $fh "INST [[$inst getMaster] getName] [[$inst getMaster] getWidth] [[$inst getMaster] getHeight]"
}
set core [$block getCoreArea]
set die [$block getDieArea]
set dbu [$block getDefUnits]
puts $fh "CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax] $dbu"
puts $fh "DIE [$die xMin] [$die yMin] [$die xMax] [$die yMax] $dbu"
foreach row [$block getRows] {
  set o [$row getOrigin]
  puts $fh "ROW [$row getName] [lindex $o 0] [lindex $o 1] [$row getOrient]"
}
close $fh
step done
