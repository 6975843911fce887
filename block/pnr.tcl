# OpenROAD: place and route obranch_block on the obranch site with the project's cells.
# Environment: TECH_LEF, SITE_LEF, CELL_LEFS, LIBS (tt Liberty files), NETLIST, OUT (folder),
# FILL (filler cell), PHYSICAL (cells without logic, left out of the LVS netlist).
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) { read_lef $lef }
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design obranch_block
read_sdc [file join [file dirname [info script]] constraints.sdc]

initialize_floorplan -site obranch -utilization 45 -aspect_ratio 1 -core_space 3.4
make_tracks
place_pins -hor_layers met3 -ver_layers met2

# vdd/vss: the cells' met1 rails become follow-pins, tied together by met4 straps
add_global_connection -net vdd -pin_pattern {^vdd$} -power
add_global_connection -net vss -pin_pattern {^vss$} -ground
global_connect
set_voltage_domain -power vdd -ground vss
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
pdngen

global_placement -density 0.6
detailed_placement
filler_placement $::env(FILL)
check_placement -verbose

set_routing_layers -signal li1-met3
global_route
detailed_route -output_drc $::env(OUT)/route_drc.rpt -verbose 0
set drv [detailed_route_num_drvs]
puts "OBRANCH-DRV $drv"

write_def $::env(OUT)/obranch_block.def
write_verilog -include_pwr_gnd -remove_cells $::env(PHYSICAL) $::env(OUT)/obranch_block_pwr.v
puts "OBRANCH-INSTANCES [llength [get_cells *]] OBRANCH-NETS [llength [get_nets *]]"
