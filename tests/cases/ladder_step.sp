* step into the near end of a bare RC ladder, far end open
.option seed=1 itl1=100 itl4=50
vin near 0 pwl(0 0 1f 1)
$elements
.control
set num_threads=1
tran $step $stop 0 $step
write ${raw} v(near) v(far)
.endc
.end
