* receiver pins of stage cases in their side states, charge over swing
${device_lines}
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* one instance for each receiver and side state, with its own ramp
${instances}

* stored values at time zero
${initial_conditions}

.control
set num_threads=1
tran ${max_step} ${stop} 0 ${max_step}
write ${raw} ${traces}
.endc
.end
