# synth_ctrl timing constraints (sky130hd, ns and pF)

# clocks
# fbdiv is ref divided by the fractional modulus, so its shortest period in
# lock and in holdover is 7/8.99 of ref's (modulus 7 at 8.99, 2 % drift in
# holdover). It is constrained at 7.5 ns rather than at ref's 10 ns.
# PCLK is a 50 MHz APB bus, half of a 100 MHz SoC fabric.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fbdiv -period 7.5 [get_ports fbdiv]
create_clock -name pclk -period 20.0 [get_ports pclk]

# refdcc holds ref's duty to 50 +- 1 %, so the setup uncertainty also covers
# 0.1 ns off the half-period paths of the falling-edge flops.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB ports, a fifth of PCLK each way
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max 4.0 $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max 4.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Comparators are latched near ref's falling edge and read on the next rise.
set comparators [get_ports {rcslow vchi vclo}]
set_input_delay -clock ref_clk -clock_fall -max 2.0 $comparators
set_input_delay -clock ref_clk -clock_fall -min 0.0 $comparators

# vcocnt's count has stopped a whole ref period before the read, so the
# port is bounded to one period and has no hold check.
set count [get_ports {cnt[*]}]
set_input_delay -clock ref_clk 0.0 $count
set_max_delay -ignore_clock_latency 10.0 -from $count
set_false_path -hold -from $count

# codes and flags out of the ref domain
set ref_outputs [get_ports {trim[*] range[*] cap[*] tapen preset selsyn pd cnten cntclr locked lol calfail}]
set_output_delay -clock ref_clk -max 2.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# mod, unit and half leave on ref's falling edge and must be settled before
# the divider's retiming point near the next rising edge, so the budget
# against the rise leaves them 3 ns.
set divider_outputs [get_ports {mod[*] unit[*] half[*]}]
set_output_delay -clock ref_clk -max 2.0 $divider_outputs
set_output_delay -clock ref_clk -min 0.0 $divider_outputs

# hold and lor leave on fbdiv's falling edge and are read without a clock
set monitor_outputs [get_ports {hold lor}]
set_output_delay -clock fbdiv -clock_fall -max 1.5 $monitor_outputs
set_output_delay -clock fbdiv -clock_fall -min 0.0 $monitor_outputs

# Resets are asserted asynchronously and released through reset_sync in
# each domain, so only the synchronizers' own recovery paths are timed.
set_false_path -from [get_ports {rst_n presetn}]

# crossings
# Every path between two clocks ends on a two-flop synchronizer, a Gray word
# or a word held still by a toggle handshake (cdc_mirror). Each is bounded to
# the shorter period of its two clocks, which keeps the Gray bits to one
# change per sample and the held words settled before they are taken.
set periods [dict create ref_clk 10.0 fbdiv 7.5 pclk 20.0]
foreach from [dict keys $periods] {
  foreach to [dict keys $periods] {
    if {$from eq $to} {
      continue
    }
    set bound [expr {min([dict get $periods $from], [dict get $periods $to])}]
    set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# The holdover timer reads mod and the ratio only while lor is set, when ref
# has stopped for eight fbdiv cycles or the ref domain is frozen, so neither
# moves then and the path is not timed.
set_false_path -from [get_cells {mod[*]* ratio_out[*]*}] -to [get_clocks fbdiv]
