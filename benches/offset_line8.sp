LSB from line8 on the reference and bias, fine range
* offset.py fills the braces that hold one word; SPICE expressions keep theirs
.include {header}
.include {netlist}
.include {root}/cells/tdc_line.sp
.include {root}/benches/offset_units.inc
.option reltol=1e-4 trtol=1 klu

* supply, reset, range and the edge through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
VRNG RNGS 0 0
VIN INS 0 PWL(0 0 4n 0 4.1n {vdd})
RRST RSTS RST 500
RRNG RNGS RANGE 500
RIN INS IN 500

XL IN LIN LOUT RANGE RST VDD 0 offset_line8

.save v(vdd) v(lin) v(lout) v(xl.vbn)

.control
* ten units at 2.5 times the nominal 100 ps take 2.5 ns
tran 100p 12n

let vdd = v(vdd)[0]
let vbn = v(xl.vbn)[0]
let half = vdd/2
meas tran edge_in WHEN v(lin)=$&half RISE=1 TD=4n
meas tran edge_out WHEN v(lout)=$&half RISE=1 TD=4n
echo "rec line range=fine units=8 t_enter=$&edge_in t_leave=$&edge_out vdd=$&vdd vbn=$&vbn"
.endc
.end
