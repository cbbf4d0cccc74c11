# Ring delays from SDF

# zarc sets the variables of ring_setup.tcl, sdf, checks, stages, a list of
# {instance input_pin output_pin receiver}, and pins, then sources this script.

source [file join [file dirname [info script]] ring_setup.tcl]

read_ring_design
read_sdf $sdf
constrain_ring

section annotated
report_annotated_delay -report_annotated -report_unannotated -max_lines 100000

# Arrivals pass through an open latch only once report_checks has searched the
# paths, so the checks go to their own file first
report_checks -path_delay max -unconstrained -digits 6 > $checks
foreach pin $pins {
  section arrival $pin
  report_arrival -digits 6 $pin
}

# report each cell arc and the wire to its receiver
foreach stage $stages {
  lassign $stage instance input output receiver
  section edges $instance/$input $instance/$output
  report_edges -from $instance/$input -to $instance/$output -digits 6
  section edges $instance/$output $receiver
  report_edges -from $instance/$output -to $receiver -digits 6
}
section done
