reference output settling after power-up and after a range change
.option reltol=1e-4
* Gear, because trapezoidal integration leaves a false current in VIREF after the 100 ps RANGE edge.
.option method=gear
.param tramp=1u vstart=0 rfrom=0 rto=0 tswitch=1

* supply, and RANGE through 500 ohm with a 100 ps edge
VDD VDD 0 DC {vdd} PWL(0 {vstart*vdd} {tramp} {vdd})
VRNG RNGS 0 DC {rto*vdd} PWL(0 {rfrom*vstart*vdd} {tramp} {rfrom*vdd} {tswitch} {rfrom*vdd} {tswitch+100p} {rto*vdd})
RRNG RNGS RANGE 500

* reference into a fixed 1 V, near the bias diode's level
* The settle bench covers the bias behind it. A source here keeps the bias's own
* dynamics out of the reference's figure.
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF 0 1
.nodeset v(xref.na)=0.9 v(xref.nb)={vdd-1.3}
.save i(viref)

.control
let worst_fast = 0
let worst_slow = 0
let worst_range = 0
let failures = 0

foreach r 0 1
  alterparam rto=$r
  reset
  op
  let live = i(viref)
  set live = "$&live"
  destroy all

  * 1 us ramp, 50 us ramp, change into range r at 1 us
  foreach case 0 1 2
    if $case = 0
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=1u
      alterparam tswitch=1
      set tevent = 1u
      set tend = 12u
      set tstop = 12.2u
    end
    if $case = 1
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=50u
      alterparam tswitch=1
      set tevent = 50u
      set tend = 61u
      set tstop = 61.2u
    end
    if $case = 2
      alterparam vstart=1
      alterparam rfrom=1
      if $r = 1
        alterparam rfrom=0
      end
      alterparam tramp=1n
      alterparam tswitch=1u
      set tevent = 1u
      set tend = 12u
      set tstop = 12.2u
    end
    reset
    * Run 200 ns past the end, because linearize can spoil the last point.
    tran 10n $tstop
    linearize i(viref)
    let last = floor($tend/10n + 0.5)
    let error = abs(i(viref)/$live - 1)
    let off = (error gt 0.02) * (time le $tend)
    let settled = vecmax(time*off) - $tevent
    if settled < 1n
      let settled = 0
    end
    let settled_us = settled*1e6
    let end_pct = 100*error[last]
    echo "iref_settle: range $r case $case, within 2 % from $&settled_us us after the event, $&end_pct % off at $tend"
    * A reference that never starts must not pass by also ending at zero.
    if end_pct > 2
      let failures = failures + 1
    end
    if $case = 0
      if settled_us > worst_fast
        let worst_fast = settled_us
      end
    end
    if $case = 1
      if settled_us > worst_slow
        let worst_slow = settled_us
      end
    end
    if $case = 2
      if settled_us > worst_range
        let worst_range = settled_us
      end
    end
    destroy all
  end
end

if failures = 0
  echo "powerup_fast_us = $&worst_fast"
  echo "powerup_slow_us = $&worst_slow"
  echo "range_us = $&worst_range"
else
  echo "iref_settle: $&failures runs end off the live point, so no figures"
end
.endc
.end
