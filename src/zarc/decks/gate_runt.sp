* ${cell} GATE falling before CLK rises, one offset per point
${models}
.include "${netlist}"
.option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* device under test
xdut ${ports} ${cell}
cload gclk 0 ${load}

* stimulus
vclk clk 0 pwl(${clock_ramp})
vgate gate 0 pwl(${first_gate_ramp})

.control
set num_threads=1
set appendwrite
${points}
.endc
.end
