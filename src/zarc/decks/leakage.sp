* ${cell} leakage in every state, read at the end of a short transient
* gmin at its default of 1e-12 S adds more current than the devices leak
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 gmin=1e-15
.temp ${temp}

* ground
vvgnd vgnd 0 0

* one instance for each state, with its own supply
${instances}

* stored values, held through the operating point
${initial_conditions}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
write ${raw} ${traces}
.endc
.end
