* ring ${name} of ${stages} stages, ${level} at a ${max_step} maximum step
${device_lines}
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* each stage and its wire to the next stage's input
${circuits}

* stored values and stage 0's input at time zero
${initial_conditions}

.control
set num_threads=1
tran ${max_step} ${stop} 0 ${max_step}
write ${raw} ${traces}
.endc
.end
