* ${cell} middle ${input} to ${output}, ${edge} edge, a transient for each CLK ramp at a ${max_step} maximum step
${device_lines}
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* flip-flop with its CLK source and its Q load
${circuit}

* stored values at time zero
${initial_conditions}

.control
set num_threads=1
set appendwrite
${runs}
.endc
.end
