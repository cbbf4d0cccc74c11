* ${cell} ${stage} DC table, internal nodes brought out as ports
${models}
.include "${exposed}"
.option seed=1 itl1=200 itl2=100 itl4=50
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* device under test
xdut ${ports} ${exposed_cell}

* swept input and output
vvin ${input_node} 0 0
vvout ${output_node} 0 0

* held gates and other inputs
${held_sources}

.control
set num_threads=1
dc vvout ${low} ${high} ${step} vvin ${low} ${high} ${step}
write ${raw} ${traces}
.endc
.end
