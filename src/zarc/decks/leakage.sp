* ${cell} leakage in every state
* gmin at its default of 1e-12 S adds more current than the devices leak
.lib "${models}" ${process}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 gmin=1e-15
.temp ${temp}

* ground
vvgnd vgnd 0 0

* one instance for each state, with its own supply
${instances}

* stored values
${nodesets}

.control
set num_threads=1
op
write ${raw} ${traces}
.endc
.end
