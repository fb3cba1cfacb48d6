* body of the iref_sweep decks: live point against supply, temperature and range
.include ../cells/tdc_iref.sp
.include ../cells/tdc_bias.sp
.param vsup=1.8 rng=0
VDD VDD 0 {vsup}
VRNG RANGE 0 {rng*vsup}
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF IIN 0
* the bias on its own supply, so that I(VDD) is the reference alone
VDDB VDDB 0 {vsup}
XBIAS IIN VBN VBP VDDB 0 tdc_bias

.control
echo "table temp vdd range iout_ua core_ua nb_na_v xsu_a xmk_a switch_mv"
foreach t -40 27 85
  foreach v 1.62 1.8 1.98
    foreach r 0 1
      alterparam vsup=$v
      alterparam rng=$r
      reset
      option temp=$t
      op
      let iout = i(viref)*1e6
      let core = -i(vdd)*1e6 - iout
      let gap = v(xref.nb) - v(xref.na)
      let isu = @m.xref.xsu.msky130_fd_pr__nfet_01v8[id]
      let imk = @m.xref.xmk.msky130_fd_pr__nfet_01v8[id]
      let drop = (v(vdd) - v(xref.s1))*1e3
      echo "table $t $v $r $&iout $&core $&gap $&isu $&imk $&drop"
      destroy all
    end
  end
end
.endc
