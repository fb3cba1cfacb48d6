unit delay against the frame before and the time since RST fell
.include $ROOT/cells/tdc_line.sp
.option reltol=1e-4 trtol=1 klu
.param range=0

VDD VDD 0 {vdd}
VRNG RNGS 0 {range*vdd}
RRNG RNGS RANGE 500

* five windows after RST falls at 3, 50, 100, 150 and 200 ns
* edges 3 ns into windows 1, 2 and 4, none in window 3, and 30 ns into window 5
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0
+ 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0)
RRST RSTS RST 500
VIN INS 0 PWL(0 0 6n 0 6.1n {vdd} 40n {vdd} 40.1n 0 53n 0 53.1n {vdd} 90n {vdd} 90.1n 0
+ 153n 0 153.1n {vdd} 190n {vdd} 190.1n 0 230n 0 230.1n {vdd})
RIN INS IN 500

XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f

* the timed units sit between a unit and a unit, as in a line
XUI IN LIN VBN RST VDD 0 tdc_unit
XL LIN LOUT VBN RST VDD 0 tdc_line8
XUO LOUT OUT VBN RST VDD 0 tdc_unit
.save v(vdd) v(lin) v(lout)

.control
foreach r 0 1
  alterparam range=$r
  reset
  tran 20p 280n
  let half = 0.5*v(vdd)[0]
  meas tran a1 WHEN v(lin)=$&half RISE=1
  meas tran b1 WHEN v(lout)=$&half RISE=1
  meas tran a2 WHEN v(lin)=$&half RISE=2
  meas tran b2 WHEN v(lout)=$&half RISE=2
  meas tran a3 WHEN v(lin)=$&half RISE=3
  meas tran b3 WHEN v(lout)=$&half RISE=3
  meas tran a4 WHEN v(lin)=$&half RISE=4
  meas tran b4 WHEN v(lout)=$&half RISE=4
  let first = (b1 - a1)/8*1e12
  let fired = (b2 - a2)/8*1e12
  let idle = (b3 - a3)/8*1e12
  let late = (b4 - a4)/8*1e12
  * the largest departure from the unit after a firing frame, in percent
  let d1 = abs(first/fired - 1)
  let d2 = abs(idle/fired - 1)
  let d3 = abs(late/fired - 1)
  let spread = 100*(d1 + d2 + abs(d1 - d2) + 2*d3 + abs(d1 + d2 + abs(d1 - d2) - 2*d3))/4
  echo "history range $r: first_ps $&first after_fired_ps $&fired after_idle_ps $&idle late_ps $&late spread_pct $&spread"
  if $r = 0
    echo "fine_spread_pct = $&spread"
  else
    echo "coarse_spread_pct = $&spread"
  end
  destroy all
end
.endc
.end
