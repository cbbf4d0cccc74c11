* step through a driver resistance into a ladder with a load at its far end
.option seed=1 itl1=100 itl4=50
vin src 0 pwl($source)
rdrive src near $drive
cout near 0 $output
$elements
cload far 0 $load
.control
set num_threads=1
tran $step $stop 0 $step
write ${raw} v(src) v(near) v(far)
.endc
.end
