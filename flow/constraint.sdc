current_design rx_logic

# CLOCKS
# One divider makes both clocks with their rising edges aligned, so the
# gearbox's crossing from clk_demux to clk_word is timed as a synchronous path.
# The periods are written as numbers and clk_word comes first, because
# synthesis takes the first clock period in this file as its delay target and
# the logic runs on clk_word.
create_clock -name clk_word -period 2000 -waveform {0 1000} [get_ports clk_word_i]
create_clock -name clk_demux -period 1000 -waveform {0 500} [get_ports clk_demux_i]
set io_share 0.2

# The flow reads this file again once the tree is built, and create_clock
# would leave the clocks ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
# The slice's demux bits arrive on clk_demux. Every other port, the reset
# included, is on clk_word.
set demux_inputs [get_ports {data_i[*]}]
set word_inputs [list]
foreach port [all_inputs -no_clocks] {
  if {![string match {data_i\[*} [get_full_name $port]]} {
    lappend word_inputs $port
  }
}

set_input_delay [expr {[get_property [get_clocks clk_demux] period] * $io_share}] -clock clk_demux $demux_inputs
set_input_delay [expr {[get_property [get_clocks clk_word] period] * $io_share}] -clock clk_word $word_inputs
set_output_delay [expr {[get_property [get_clocks clk_word] period] * $io_share}] -clock clk_word [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
