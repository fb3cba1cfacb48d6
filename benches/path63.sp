63-unit path delay of the fine range
.param range=0 tin=16n tstart=8n
.include $ROOT/benches/analog_top.inc
* trtol 7 where lsb keeps 1: at tt samples 1 to 7 the path reads 52 ps (0.85 %) longer at
* trtol 7, the same in every sample to 1.9 ps rms against the 17.5 ps spread that the row
* measures, and a run costs 40 % less CPU (doc/ci_cost.rst)
.option reltol=1e-4 trtol=7 klu
.save v(vdd) v(start) v(stop) v(xdut.d0) v(xdut.p0) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)

* path63 runs at tt only, where 63 units and the stages take about 12 ns, so a 16 ns input
* and a 36 ns transient are enough; the grant check still fails a shorter path
.control
tran 100p 36n
let half = v(vdd)[0]/2
meas tran edge_start WHEN v(start)=$&half RISE=1
meas tran edge_stop WHEN v(stop)=$&half RISE=1
meas tran edge_d WHEN v(xdut.d0)=$&half RISE=1 TD=$&edge_start
meas tran edge_p WHEN v(xdut.p0)=$&half RISE=1 TD=$&edge_stop

* A grants at the end, which show that START took every D track
let last = length(v(g6)) - 1
let a6 = v(g6)[last]
let a5 = v(g5)[last]
let a4 = v(g4)[last]
let a3 = v(g3)[last]
let a2 = v(g2)[last]
let a1 = v(g1)[last]
let a0 = v(g0)[last]
let vdd_run = v(vdd)[0]
echo "rec lsb range=fine t_start=$&edge_start t_stop=$&edge_stop t_d=$&edge_d t_p=$&edge_p vdd=$&vdd_run qa6=$&a6 qa5=$&a5 qa4=$&a4 qa3=$&a3 qa2=$&a2 qa1=$&a1 qa0=$&a0"
.endc
.end
