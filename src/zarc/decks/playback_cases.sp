* playback of stage cases ${names}, behavioural subcircuits at a ${max_step} maximum step
${includes}
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* recorded driver wave, upstream wire, subcircuit under test, its wire and the receiver of each case
${circuits}

.control
set num_threads=1
tran ${max_step} ${stop} 0 ${max_step}
write ${raw} ${traces}
.endc
.end
