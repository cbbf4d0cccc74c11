# Ring design and constraints

# Sourced by ring_spef.tcl and ring_sdf.tcl after zarc has set liberty, verilog,
# top, input_port, output_port, input_rise, input_fall, clock_port, clock_level,
# low_phase, load_cell and load_pin.

proc read_ring_design {} {
  global liberty verilog top
  read_liberty $liberty
  set_cmd_units -time ns -capacitance pF
  read_verilog $verilog
  link_design $top
}

# Open the latches one low phase before time zero and hold them open for another
# low phase, launch stage 0's input from the opening edge to arrive at zero, and
# load the output port with stage 0's input pin from the library.
# OpenSTA passes a path through a latch only where D arrives after the latch opens.
# A D that arrives at the opening edge itself borrows no time, and the output is
# launched from the enable with the library's delay instead, so a latch at stage 0
# would drop the SDF's delays.
proc constrain_ring {} {
  global input_port output_port input_rise input_fall clock_port clock_level low_phase load_cell load_pin
  set period [expr {4.0 * $low_phase}]
  if {$clock_level == 0} {
    create_clock -name $clock_port -period $period -waveform [list [expr {-3.0 * $low_phase}] [expr {-$low_phase}]] [get_ports $clock_port]
    set_input_delay $low_phase -clock $clock_port -clock_fall [get_ports $input_port]
  } else {
    create_clock -name $clock_port -period $period -waveform [list [expr {-$low_phase}] $low_phase] [get_ports $clock_port]
    set_input_delay $low_phase -clock $clock_port [get_ports $input_port]
  }
  set_input_transition -rise $input_rise [get_ports $input_port]
  set_input_transition -fall $input_fall [get_ports $input_port]
  set_load [get_property [get_lib_pins */$load_cell/$load_pin] capacitance] [get_ports $output_port]
}

# Print a marker line that opens a section of the log for zarc to parse
proc section {args} {
  puts "zarc section [join $args]"
}
