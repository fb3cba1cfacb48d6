restart by XSU alone from a near-dead state, ff, -40 C, 1.62 V
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.include ../cells/tdc_iref.sp
.include ../cells/tdc_bias.sp
VDD VDD 0 DC 1.62 PWL(0 0 1u 1.62)
VRNG RANGE 0 0
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF IIN 0
XBIAS IIN VBN VBP VDD 0 tdc_bias

* NB and VBP start charged while VDD starts at 0, which no real ramp gives. KICK then
* never rises far, and the loop is left to XSU in weak inversion.
.ic v(xref.na)=0 v(xref.nb)=1.62 v(xref.kick)=0 v(vbp)=1.62

.control
option temp=-40
tran 0.1u 300u uic
let iref = i(viref)
meas tran i_20us find iref at=20u
meas tran na_20us find v(xref.na) at=20u
meas tran nb_20us find v(xref.nb) at=20u
meas tran t_half when iref=6.4u rise=1
meas tran i_end find iref at=300u
.endc
.end
