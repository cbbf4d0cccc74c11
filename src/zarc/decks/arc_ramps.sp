* ${cell} ${related_pin} to ${pin}, ramps into lumped loads
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* device under test
xdut ${ports} ${cell}
cload ${output_node} 0 ${first_load}

* side pins
${side_sources}

* stimulus
vstim ${input_node} 0 pwl(${first_ramp})

* stored values at time zero
${initial_conditions}

.control
set num_threads=1
set appendwrite
${points}
.endc
.end
