* stand-in offset deck: a sign threshold at +0.3 ps and a 100 ps LSB, no converter
.include {header}
.include {netlist}
.param t_in={t_in} range_select={range}
.param t_start=5e-9 t_stop={t_start+t_in}

VDD vdd 0 {vdd}
RL vdd 0 10k
VSEL sel 0 {range_select}
RSEL sel 0 1k

.tran 0.1n 1n
.control
run
let vdd = v(vdd)[0]
let t_in = {t_in}
let threshold = 0.3e-12
let qa6 = 0
let qb6 = vdd
if t_in > threshold
  let qa6 = vdd
  let qb6 = 0
end
echo "rec sign t_in=$&t_in qa6=$&qa6 qb6=$&qb6 vdd=$&vdd root={root}"

* edges of a 63-unit path, meaningful at t_in 12.6 ns only
let t_start = 5e-9
let t_stop = t_start + t_in
let t_d = t_start + 64 * 100e-12
let t_p = t_stop + 100e-12
echo "rec lsb range=fine t_start=$&t_start t_stop=$&t_stop t_d=$&t_d t_p=$&t_p vdd=$&vdd qa6=$&qa6 qa5=$&vdd qa4=$&vdd qa3=$&vdd qa2=$&vdd qa1=$&vdd qa0=$&vdd"
.endc
.end
