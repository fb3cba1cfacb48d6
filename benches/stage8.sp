tdc_stage8: fine LSB of the drawn stage from its two tracks
.param lead=0.3n tstart=8n
.option reltol=1e-4 trtol=1 klu

* the reference and bias are the converter's own schematics, not part of the drawn core
.include $ROOT/cells/tdc_iref.sp
.include $ROOT/cells/tdc_bias.sp

VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
RRST RSTS RST 500
VRNG RANGE 0 0
XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias

* A leads B, so A is granted and takes the eight-unit line
VA AS 0 PWL(0 0 {tstart} 0 {tstart+0.1n} {vdd})
VB BS 0 PWL(0 0 {tstart+lead} 0 {tstart+lead+0.1n} {vdd})
RA AS A 500
RB BS B 500

XDUT A B VBN RST D P QA QB VDD 0 tdc_stage8

* stage4's waits on D and P, the logic's capture inputs on QA and QB
XLD D LDW LDM VDD 0 tdc_wait
XLP P LPW LPM VDD 0 tdc_wait
XQA QA 0 0 VDD VDD QAL sky130_fd_sc_hd__inv_1
XQB QB 0 0 VDD VDD QBL sky130_fd_sc_hd__inv_1
CQA QA 0 5f
CQB QB 0 5f

.control
tran 10p 14n
let half = v(vdd)[0]/2
meas tran t_a WHEN v(a)=$&half RISE=1
meas tran t_b WHEN v(b)=$&half RISE=1
meas tran t_d WHEN v(d)=$&half RISE=1
meas tran t_p WHEN v(p)=$&half RISE=1
meas tran qa_end FIND v(qa) AT=13.9n
meas tran qb_end FIND v(qb) AT=13.9n
let d_ps = (t_d - t_a)*1e12
let p_ps = (t_p - t_b)*1e12
echo "d_path_ps = $&d_ps"
echo "p_path_ps = $&p_ps"
* the figure only when A alone was granted, so a wrong decision prints nothing
if qa_end > half
  if qb_end < half
    let lsb = (d_ps - p_ps)/8
    echo "lsb_fine_ps = $&lsb"
  end
end
.endc
.end
