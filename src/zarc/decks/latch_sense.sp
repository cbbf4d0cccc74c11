* ${cell} transparent, one instance for each D level
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* one instance for each D level
${instances}

.control
set num_threads=1
op
write ${raw} ${traces}
.endc
.end
