* stand-in line8 deck: 8 units of 100 ps, no converter
.include {header}
.include {netlist}

VDD vdd 0 {vdd}
RL vdd 0 10k

.tran 0.1n 1n
.control
run
let vdd = v(vdd)[0]
let unit = 100e-12
let vbn = 0.9
let t_enter = 4e-9
let t_leave = t_enter + 8 * unit
echo "rec line range=fine units=8 t_enter=$&t_enter t_leave=$&t_leave vdd=$&vdd vbn=$&vbn"
.endc
.end
