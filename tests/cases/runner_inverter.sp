* sky130 inverter into ${count} loads, one tran per load
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option seed=1 itl1=200 itl2=100 itl4=50

* supplies
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0

* inverter
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
cload out 0 1f

* stimulus
vin in 0 pwl(0 0 100p 0 150p 1.8)

.control
set num_threads=1
set appendwrite
${points}
.endc
.end
