* ${cell} node capacitances from the small-signal admittance, one instance a bias point
${models}
.include "${exposed}"
.option seed=1 itl1=200 itl2=100 itl4=50
.temp ${temp}

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* instances with every port forced
${instances}

.control
set num_threads=1
ac lin 1 ${frequency} ${frequency}
write ${raw} ${traces}
.endc
.end
