* body of the iref_startup decks: time until the output stays within 2 % of its live value
* case 0 starts at full supply from the zero-current state (KICK low), so XSU alone restarts it;
* cases 1 and 2 ramp VDD from 0 in 1 us and 50 us, where the kick acts as well
.include ../cells/tdc_iref.sp
.include ../cells/tdc_bias.sp
.param vsup=1.8 vstart=1 tramp=1n
VDD VDD 0 DC {vsup} PWL(0 {vstart*vsup} {tramp} {vsup})
VRNG RANGE 0 0
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF IIN 0
XBIAS IIN VBN VBP VDD 0 tdc_bias
.ic v(xref.na)=0 v(xref.nb)={vstart*vsup} v(xref.kick)=0 v(vbp)={vstart*vsup}

.control
echo "table temp vdd case live_ua settled_us"
foreach t -40 27 85
  foreach v 1.62 1.98
    alterparam vsup=$v
    reset
    option temp=$t
    op
    set live = "$&i(viref)"
    destroy all
    foreach case 0 1 2
      if $case = 0
        alterparam vstart=1
        alterparam tramp=1n
        set tstop = 200u
      end
      if $case = 1
        alterparam vstart=0
        alterparam tramp=1u
        set tstop = 20u
      end
      if $case = 2
        alterparam vstart=0
        alterparam tramp=50u
        set tstop = 80u
      end
      reset
      option temp=$t
      tran 10n $tstop uic
      let off = abs(i(viref)/$live - 1) gt 0.02
      let settled = vecmax(time*off)*1e6
      let live_ua = $live*1e6
      echo "table $t $v $case $&live_ua $&settled"
      destroy all
    end
  end
end
.endc
