* ${cell} leakage in one state, from a transient
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 gmin=1e-15
.temp ${temp}

* ground and supply
vvgnd vgnd 0 0
vvpwr vpwr 0 ${vdd}

* one instance with static inputs
${instances}

* stored value
${initial_conditions}

.control
set num_threads=1
tran ${step} ${stop}
write ${raw} ${traces}
.endc
.end
