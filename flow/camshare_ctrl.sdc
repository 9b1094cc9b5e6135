# camshare controller constraints

# clock
# clk is the buffered CLK from the macro's clock buffer. Its edge is the 92 ps (10 to 90 %)
# that the clock bench measures at the far end of the spine at ss_cold.
set clk_period 12.5
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_input_transition 0.1 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set switch_lines [get_ports {in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb}]
set tap_enables [get_ports {en_a[*] en_b[*]}]
set dac_controls [get_ports {a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d}]
set schedule_outputs [concat $switch_lines $tap_enables $dac_controls]
set converter_outputs [get_ports {dout[*] dvalid dbank}]
set static_inputs [get_ports {force_mode fcode[*]}]

# loads inside the macro
# Input capacitances are the largest of tt, ss_cold and ff_hot from the ctrl_edges bench. The
# 4-, 2- and 1-unit groups take the 8-unit bound, since their drivers are smaller and not
# measured apart. The wire assumes the controller at the middle of the 246.5 x 92.7 um array's
# long side, so the farthest driver is half the length plus the height away, 220 um at
# 0.183 fF/um (Metal3, the largest signal layer figure in the platform's setRC.tcl): 40 fF.
set wire_load 0.040
set_load [expr {0.00470 + $wire_load}] $switch_lines
set_load [expr {0.00123 + $wire_load}] $tap_enables
set_load [expr {0.00709 + $wire_load}] $dac_controls

# Outputs that leave the macro get a few gate inputs of the user's logic and 150 um of wire.
set_load 0.030 $converter_outputs

# input drive
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp rst_n force_mode fcode[*]}]

# schedule outputs
# Every DAC control, tap enable and line switch must change between 0.1 and 1.5 ns after the
# clk edge that launches it, as the co-simulation assumes (benches/fixture.sp). Each edge gets
# its own pair of delays, and the false paths below keep a launch edge checked against the same
# edge only, one period later for setup (required at edge + 1.5) and at the edge itself for
# hold (at + 0.1). The late bound was 0.75 ns: at the slow corner the clock tree alone takes
# 0.5 to 0.6 ns, since the kit's fanout limit of 8 needs three buffer levels for 103 flops,
# and a flop's clock to output another 0.4 ns into its load.
set window_early 0.1
set window_late 1.5
foreach edge {rise fall} {
  set edge_option [expr {$edge eq "fall" ? "-clock_fall" : ""}]
  set_output_delay -clock clk {*}$edge_option -add_delay -max [expr {$clk_period - $window_late}] $schedule_outputs
  set_output_delay -clock clk {*}$edge_option -add_delay -min [expr {-$window_early}] $schedule_outputs
}

# Launch and capture on opposite edges would time a half-period window, which is not the one
# the schedule needs, so those pairs are false for the schedule outputs alone.
set_false_path -rise_from [get_clocks clk] -through $schedule_outputs -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $schedule_outputs -rise_to [get_clocks clk]

# converter outputs
# DOUT, DVALID and DBANK leave on a falling edge and must be valid 2 ns ahead of the next rising
# edge, which leaves room for the user's setup time, the wire out of the macro and the clock
# buffer's delay between CLK and clk. A user that samples them on that rising edge holds them
# trivially, because they next change half a period after it.
set_output_delay -clock clk -max 2.0 $converter_outputs
set_output_delay -clock clk -min 0.0 $converter_outputs

# comparator
# The comparator is strobed on the rising edge and decides 1.25 ns later at ss_cold (t_decide_ns
# of the comparator bench, from its rising CLK through the sg13g2_buf_1 that feeds COMP). Its
# output latch holds through reset, so COMP never moves before the rising edge.
set_input_delay -clock clk -max 1.25 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

# reset
# RST_N is asynchronous and reaches reset pins only, the start-up clear's two flops among them.
# Its paths are bounded to 3 ns, under half a period, so that the reset net cannot spread a
# release over several edges. Hold is not checked because a release has no timing against clk.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 3.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# test inputs
# FORCE_MODE and FCODE are set up ahead of a conversion and held while it runs, since they are
# sampled at F5 only. They are bounded to one period and have no hold check.
set_input_delay -clock clk 0.0 $static_inputs
set_max_delay $clk_period -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs
