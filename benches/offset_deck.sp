sign decision of the analog top at one input, fine range
* offset.py fills the braces in single words below; SPICE expressions keep theirs
.include {header}
.include {netlist}
.param range={range} tin={t_in} tstart=13n
.include {root}/benches/analog_top.inc
.option reltol=1e-4 trtol=1 klu
.save v(vdd) v(start) v(stop) v(xdut.d0) v(xdut.p0) v(g13) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)

.control
let t_in = {t_in}
if t_in > 10e-9
  tran 100p 40n
else
  tran 100p 17n
end
let last = length(v(g6)) - 1
let vdd = v(vdd)[0]
let qa6 = v(g6)[last]
let qb6 = v(g13)[last]
echo "rec sign t_in=$&t_in qa6=$&qa6 qb6=$&qb6 vdd=$&vdd"

if t_in > 10e-9
  let half = vdd/2
  meas tran edge_start WHEN v(start)=$&half RISE=1
  meas tran edge_stop WHEN v(stop)=$&half RISE=1
  meas tran edge_d WHEN v(xdut.d0)=$&half RISE=1
  meas tran edge_p WHEN v(xdut.p0)=$&half RISE=1
  let a5 = v(g5)[last]
  let a4 = v(g4)[last]
  let a3 = v(g3)[last]
  let a2 = v(g2)[last]
  let a1 = v(g1)[last]
  let a0 = v(g0)[last]
  echo "rec lsb range=fine t_start=$&edge_start t_stop=$&edge_stop t_d=$&edge_d t_p=$&edge_p vdd=$&vdd qa6=$&qa6 qa5=$&a5 qa4=$&a4 qa3=$&a3 qa2=$&a2 qa1=$&a1 qa0=$&a0"
end
.endc
.end
