# Ring stage delays with SPEF

# zarc sets the variables of ring_setup.tcl, spef, calculator and stages, a list of
# {instance input_pin output_pin receiver}, then sources this script.

source [file join [file dirname [info script]] ring_setup.tcl]

set_delay_calculator $calculator
read_ring_design
read_spef $spef
constrain_ring
sta::find_delays

# report each cell arc, then the wire to its receiver
foreach stage $stages {
  lassign $stage instance input output receiver
  section dcalc $instance/$input $instance/$output
  report_dcalc -from $instance/$input -to $instance/$output -digits 6
  section edges $instance/$input $instance/$output
  report_edges -from $instance/$input -to $instance/$output -digits 6
  section edges $instance/$output $receiver
  report_edges -from $instance/$output -to $receiver -digits 6
}
section done
