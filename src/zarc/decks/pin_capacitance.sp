* ${cell} input pins, charge over swing
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* one instance for each pin, with its own ramp
${instances}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
write ${raw} ${traces}
.endc
.end
