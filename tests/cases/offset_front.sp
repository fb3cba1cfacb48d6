* stand-in front deck: a sign threshold at +0.3 ps, no converter
.include {header}
.include {netlist}
.param t_in={t_in}

VDD vdd 0 {vdd}
RL vdd 0 10k

.tran 0.1n 1n
.control
run
let vdd = v(vdd)[0]
let t_in = {t_in}
let threshold = 0.3e-12
let vbn = 0.9
let qa6 = 0
let qb6 = vdd
if t_in > threshold
  let qa6 = vdd
  let qb6 = 0
end
echo "rec sign t_in=$&t_in qa6=$&qa6 qb6=$&qb6 vdd=$&vdd vbn=$&vbn root={root}"
.endc
.end
