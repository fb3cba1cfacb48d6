63-unit path delay of the fine range
.param range=0 tin=26n tstart=8n
.include $ROOT/benches/analog_top.inc
.option reltol=1e-4 trtol=1 klu
.save v(vdd) v(start) v(stop) v(xdut.d0) v(xdut.p0) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)

* path63 runs at tt only, where 63 units and the stages take about 12 ns, so a 16 ns input
* and a 36 ns transient are enough; the grant check still fails a shorter path
.control
set fine_tin = 16n
set fine_end = 36n
set ranges = ( 0 )
.endc
.include $ROOT/benches/path_run.inc
.end
