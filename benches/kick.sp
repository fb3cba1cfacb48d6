bias kick of one full-scale path on VBN, with the first and last unit delays
.include $ROOT/cells/tdc_line.sp
.option reltol=1e-4 trtol=1 klu
.param range=0 tedge=20n

* supply, reset, range and the edge, each through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
RRST RSTS RST 500
VRNG RNGS 0 {range*vdd}
RRNG RNGS RANGE 500
VIN INS 0 PWL(0 0 {tedge} 0 {tedge+0.1n} {vdd})
RIN INS IN 500

* reference and bias, with the wire estimate of the bias line
XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f

* a 64-unit path, as long as the longest conversion's D track
XL32 IN M32 VBN RST VDD 0 tdc_line32
XL16 M32 M16 VBN RST VDD 0 tdc_line16
XL8 M16 M8 VBN RST VDD 0 tdc_line8
XL4 M8 M4 VBN RST VDD 0 tdc_line4
XL2 M4 M2 VBN RST VDD 0 tdc_line2
XU1 M2 M1 VBN RST VDD 0 tdc_unit
XU0 M1 OUT VBN RST VDD 0 tdc_unit
XLD OUT LDW LDM VDD 0 tdc_wait

* the converter's other 13 units, idle on the same lines
XQ1 0 Q1 VBN RST VDD 0 tdc_unit
XQ2 0 Q2 VBN RST VDD 0 tdc_unit
XQ3 0 Q3 VBN RST VDD 0 tdc_unit
XQ4 0 Q4 VBN RST VDD 0 tdc_unit
XQ5 0 Q5 VBN RST VDD 0 tdc_unit
XQ6 0 Q6 VBN RST VDD 0 tdc_unit
XQ7 0 Q7 VBN RST VDD 0 tdc_unit
XQ8 0 Q8 VBN RST VDD 0 tdc_unit
XQ9 0 Q9 VBN RST VDD 0 tdc_unit
XQ10 0 Q10 VBN RST VDD 0 tdc_unit
XQ11 0 Q11 VBN RST VDD 0 tdc_unit
XQ12 0 Q12 VBN RST VDD 0 tdc_unit
XQ13 0 Q13 VBN RST VDD 0 tdc_unit

.save v(vdd) v(vbn) v(in) v(out) v(xl32.x1.x1.x1.x1.m) v(m32) v(xl32.x2.x2.x2.x2.m)

.control
foreach r 0 1
  if $r = 0
    set rname = fine
    alterparam range=0
    set tend = 50n
  else
    set rname = coarse
    alterparam range=1
    set tend = 110n
  end
  reset
  tran 10p $tend
  let half = v(vdd)[0]/2
  meas tran t_in WHEN v(in)=$&half RISE=1
  meas tran t_first WHEN v(xl32.x1.x1.x1.x1.m)=$&half RISE=1
  meas tran t_31 WHEN v(xl32.x2.x2.x2.x2.m)=$&half RISE=1
  meas tran t_32 WHEN v(m32)=$&half RISE=1
    meas tran t_64 WHEN v(out)=$&half RISE=1
  meas tran vbn0 FIND v(vbn) AT=19n
  meas tran vbn_hi MAX v(vbn) FROM=19n TO=$tend
  meas tran vbn_lo MIN v(vbn) FROM=19n TO=$tend
  * the larger of the rise and the fall from the level before the edge
  let up_n = vbn_hi - vbn0
  let down_n = vbn0 - vbn_lo
  let vbn_mv = 500*(up_n + down_n + abs(up_n - down_n))
  let first_ps = 1e12*(t_first - t_in)
  let last32_ps = 1e12*(t_32 - t_31)
  let path_ps = 1e12*(t_64 - t_in)
  echo "kick $rname: vbn_mv $&vbn_mv first_ps $&first_ps last_ps $&last32_ps path_ps $&path_ps"
  if $r = 0
    echo "fine_vbn_mv = $&vbn_mv"
    echo "fine_first_ps = $&first_ps"
    echo "fine_last_ps = $&last32_ps"
  else
    echo "coarse_vbn_mv = $&vbn_mv"
    echo "coarse_first_ps = $&first_ps"
    echo "coarse_last_ps = $&last32_ps"
  end
  destroy all
end
.endc
.end
