sign decision of the receivers and the sign stage at one input, fine range
* offset.py fills the braces that hold one word; SPICE expressions keep theirs
.include {header}
.include {netlist}
.include {root}/benches/offset_units.inc
.param tin={t_in} tstart=9n
.option reltol=1e-4 trtol=1 klu

* supply and controls through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
VARM ARMS 0 PWL(0 0 4n 0 4.1n {vdd})
VRNG RNGS 0 0
VSTA STAS 0 PWL(0 0 {tstart} 0 {tstart+0.1n} {vdd})
VSTO STOS 0 PWL(0 0 {tstart+tin} 0 {tstart+tin+0.1n} {vdd})
RRST RSTS RST 500
RARM ARMS ARM 500
RRNG RNGS RANGE 500
RSTA STAS START 500
RSTO STOS STOP 500

* receivers and the sign stage up to the first unit of each track
* ngspice draws mismatch in netlist order, so these come first, in the analog top's order, and
* take the same draw as the converter's own front in the same sample
XRA START ARM RST RA VDD 0 tdc_rx
XRB STOP ARM RST RB VDD 0 tdc_rx
XWA RA AW AM VDD 0 tdc_wait
XWB RB BW BM VDD 0 tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD 0 tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD 0 tdc_steer
XT DS PS DO PO RANGE RST VDD 0 offset_track_units

* the logic's capture inputs on the grant copies
XQA QA 0 0 VDD VDD QAN sky130_fd_sc_hd__inv_1
XQB QB 0 0 VDD VDD QBN sky130_fd_sc_hd__inv_1

.save v(vdd) v(qa) v(qb) v(xt.vbn)

.control
* STOP may lead by 1 ns and still come 3 ns after ARM. The decision takes about 2 ns, but
* the bisection's last runs sit within a picosecond of the threshold, where the MUTEX can
* stay balanced for several ns, so the run lasts 15 ns past START.
let t_in = {t_in}
let t_end = 24e-9
if t_in > 0
  let t_end = t_end + t_in
end
tran 100p $&t_end

let last = length(v(qa)) - 1
let vdd = v(vdd)[0]
let vbn = v(xt.vbn)[0]
let qa6 = v(qa)[last]
let qb6 = v(qb)[last]
echo "rec sign t_in=$&t_in qa6=$&qa6 qb6=$&qb6 vdd=$&vdd vbn=$&vbn"
.endc
.end
