current_design dzcal

# CLOCK
set clock_period 125.0
create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS
# en is asynchronous and reaches only the synchroniser's resets.
set_input_delay -clock clk 0.0 [get_ports en]
set_false_path -from [get_ports en]

# The comparator resolves within half a clock of the strobe edge and holds its answer until
# the next strobe, two clocks later.
set_input_delay -clock clk -max [expr {0.5 * $clock_period}] [get_ports cmp]
set_input_delay -clock clk -min 5.0 [get_ports cmp]
set_input_transition 1.0 [all_inputs]

# OUTPUTS
# The analog side takes every output, the strobe included, at most 25 ns before the next
# rising edge.
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# CLOCK GATES
# Each latch drives its gate through any buffers that the flow inserted.
proc gate_after_latch {pattern} {
  set latch [get_cells $pattern]
  if {[llength $latch] != 1} {
    error "no single latch matches $pattern"
  }
  set driver [get_pins -of_objects $latch -filter "direction == output"]
  for {set hop 0} {$hop < 8} {incr hop} {
    set loads [get_pins -of_objects [get_nets -of_objects $driver] -filter "direction == input"]
    if {[llength $loads] != 1} {
      error "$pattern drives [llength $loads] loads"
    }
    set cell [get_cells -of_objects $loads]
    if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} {
      return $loads
    }
    set driver [get_pins -of_objects $cell -filter "direction == output"]
  }
  error "no gate found after $pattern"
}

# The stop latch moves only while clk is low, when the stop gate holds gclk low, so nothing
# it launches passes the gate. Its clock-gating check at the gate stays.
set stop_enable [gate_after_latch stop_latch*]
set stop_gate [get_cells -of_objects $stop_enable]
set stop_clock [get_pins -of_objects $stop_gate -filter "direction == output"]
set_false_path -from [get_cells stop_latch*] -through $stop_clock

# OpenSTA infers a clock-gating check only on a gate that clocks registers, so the strobe
# gate, which drives a port, is checked by hand. Its enable must settle before gclk rises
# and may move only after gclk has fallen at the gate. The multicycle pair moves the
# data checks from zero-cycle to those two edges.
set strobe_enable [gate_after_latch strobe_latch*]
set strobe_gate [get_cells -of_objects $strobe_enable]
set strobe_clock [get_pins -of_objects $strobe_gate -filter "direction == input"]
set strobe_clock [lsearch -all -inline -not -exact $strobe_clock $strobe_enable]
set_data_check -rise_from $strobe_clock -to $strobe_enable -setup 0.0
set_data_check -fall_from $strobe_clock -to $strobe_enable -hold 0.0
set_multicycle_path -setup 1 -to $strobe_gate
set_multicycle_path -hold -1 -to $strobe_gate
