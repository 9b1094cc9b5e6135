# The routed controller's timing at each corner, read by openroad after the flow.
# The final SDC that ORFS writes drops the derates, so the project's SDC is read again here,
# with the built tree's propagated clock, over the extracted parasitics of the final layout.
# Each figure is printed as 'name = value' for camshare/flow.py.

set results $::env(CAMSHARE_RESULTS)
set platform_lib $::env(CAMSHARE_PLATFORM_LIB)

define_corners slow fast
read_liberty -corner slow $platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(CAMSHARE_SDC)
read_spef $results/6_final.spef

foreach corner {slow fast} {
  puts "setup_slack_ns_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_ns_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# Latest and earliest arrival at each schedule output, after the edge that launches it
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 200 -endpoint_path_count 1 \
    -to [get_ports {in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb en_a[*] en_b[*] a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d}] \
    -format end > $::env(CAMSHARE_REPORTS)/outputs_$corner.rpt
}

# Arrival of the converter outputs after the falling edge that launches them
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -group_path_count 20 -endpoint_path_count 1 \
    -to [get_ports {dout[*] dvalid dbank}] -format end > $::env(CAMSHARE_REPORTS)/converter_$corner.rpt
}

# The cell behind each signal pin, for the datasheet's pin table
set block [ord::get_db_block]
set pins [open $::env(CAMSHARE_REPORTS)/pins.rpt w]
foreach bterm [$block getBTerms] {
  if {[$bterm getSigType] ne "SIGNAL"} {
    continue
  }
  set cells {}
  foreach iterm [[$bterm getNet] getITerms] {
    lappend cells "[[$iterm getInst] getName]/[[$iterm getMTerm] getName] ([[[$iterm getInst] getMaster] getName])"
  }
  puts $pins "[$bterm getName] [string tolower [$bterm getIoType]] [join $cells {, }]"
}
close $pins

# Cells that hold logic, apart from the fill and tap cells that only complete the rows
set logic_cells 0
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match "CORE_SPACER" [$master getType]] || [string match "*WELLTAP*" [$master getType]]} {
    continue
  }
  incr logic_cells
  set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "cell_count = $logic_cells"
puts "cell_area_um2 = [format %.1f $logic_area]"
puts "die_width_um = [format %.2f [ord::dbu_to_microns [$die dx]]]"
puts "die_height_um = [format %.2f [ord::dbu_to_microns [$die dy]]]"

# Power with OpenSTA's default activity: 0.1 toggles a cycle on the data inputs, propagated
# through the logic, and the clock at 80 MHz; most of it is the flops' clock pins and the tree.
foreach corner {slow fast} {
  with_output_to_variable power_text "report_power -corner $corner"
  if {![regexp -line {^Total +[^ ]+ +[^ ]+ +[^ ]+ +([^ ]+)} $power_text -> total]} {
    error "report_power at $corner printed no total"
  }
  puts "power_uw_$corner = [format %.1f [expr {$total * 1e6}]]"
}

# electrical rules of the kit's Liberty, at every corner
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
# (sta::max_fanout_violation_count stops openroad with a segmentation fault here, so the fanout
# rule is printed as its worst slack, in sinks, as the flow's own final report gives it)
puts "max_fanout_slack = [format %.0f [sta::max_fanout_check_slack]]"
