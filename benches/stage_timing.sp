stage timing: grant path against the wait, and D - P skew in both orders
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_stages.sp
.param lead=0.3n order=0 tstart=8n
.option reltol=1e-4 trtol=1 klu

VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
RRST RSTS RST 500
VRNG RANGE 0 0
XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias

* order 0: A leads by lead; order 1: B leads
VA AS 0 PWL(0 0 {tstart+order*lead} 0 {tstart+order*lead+0.1n} {vdd})
VB BS 0 PWL(0 0 {tstart+(1-order)*lead} 0 {tstart+(1-order)*lead+0.1n} {vdd})
RA AS A 500
RB BS B 500

* stage0 has every stage's waits, MUTEX, steer and output units; the lines come after the steer
XST A B VBN RST D P QA QB VDD 0 tdc_stage0
* next stage's inputs and the logic's capture inputs
XLD D LDW LDM VDD 0 tdc_wait
XLP P LPW LPM VDD 0 tdc_wait
XQA QA 0 0 VDD VDD QAL sky130_fd_sc_hd__inv_1
XQB QB 0 0 VDD VDD QBL sky130_fd_sc_hd__inv_1
CQA QA 0 5f
CQB QB 0 5f

.control
foreach o 0 1
  alterparam order=$o
  reset
  tran 20p 16n
  let half = v(vdd)[0]/2
  let high = v(vdd)[0]*0.9
  let low = v(vdd)[0]*0.1
  if $o = 0
    meas tran e_early WHEN v(a)=$&half RISE=1
    meas tran e_late WHEN v(b)=$&half RISE=1
    meas tran e_mt WHEN v(xst.am)=$&half RISE=1
    meas tran e_out WHEN v(xst.aw)=$&half RISE=1
    meas tran e_gon WHEN v(xst.ga)=$&high RISE=1
    meas tran e_gbon WHEN v(xst.gab)=$&low FALL=1
  else
    meas tran e_early WHEN v(b)=$&half RISE=1
    meas tran e_late WHEN v(a)=$&half RISE=1
    meas tran e_mt WHEN v(xst.bm)=$&half RISE=1
    meas tran e_out WHEN v(xst.bw)=$&half RISE=1
    meas tran e_gon WHEN v(xst.gb)=$&high RISE=1
    meas tran e_gbon WHEN v(xst.gbb)=$&low FALL=1
  end
  meas tran e_d WHEN v(d)=$&half RISE=1
  meas tran e_p WHEN v(p)=$&half RISE=1
  let t_mt = (e_mt - e_early)*1e12
  let t_wait = (e_out - e_early)*1e12
  let grant = (max(e_gon, e_gbon) - e_mt)*1e12
  let margin = (t_wait - t_mt)/grant
  let skew = ((e_d - e_early) - (e_p - e_late))*1e12
  echo "order $o: mt_ps $&t_mt wait_ps $&t_wait grant_path_ps $&grant margin $&margin skew_ps $&skew"
  echo "margin_$o = $&margin"
  echo "skew_ps_$o = $&skew"
  destroy all
end
.endc
.end
