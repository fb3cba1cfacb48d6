LSB of both ranges from the 63-unit path
.param range=0 tin=26n tstart=8n
.include $ROOT/benches/analog_top.inc
.option reltol=1e-4 trtol=1 klu
.save v(vdd) v(start) v(stop) v(xdut.d0) v(xdut.p0) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)

.control
set fine_tin = 26n
set fine_end = 50n
set ranges = ( 0 1 )
.endc
.include $ROOT/benches/path_run.inc
.end
