starving current after power-up, after a supply outage or dip and after a range change
* KLU: at tt the run costs 19 % less CPU than with the default solver, and both figures read
* the same to five digits (doc/ci_cost.rst)
.option reltol=1e-4 klu
.param tramp=1u vstart=0 rfrom=0 rto=0 tswitch=1
.param tdown=2 tedge=1u tlow=1u vlow=0

* supply, drain bias of the replica, and RANGE through 500 ohm with a 100 ps edge
* The DC values set the live operating point, the PWLs the transients. An outage or a dip
* takes the supply to vlow at tdown and back after tlow, with edges of tedge; RANGE follows
* the supply.
VDD VDD 0 DC {vdd} PWL(0 {vstart*vdd} {tramp} {vdd} {tdown} {vdd} {tdown+tedge} {vlow} {tdown+tedge+tlow} {vlow} {tdown+2*tedge+tlow} {vdd})
VDN DN 0 DC {vdd/2} PWL(0 {vstart*vdd/2} {tramp} {vdd/2} {tdown} {vdd/2} {tdown+tedge} {vlow/2} {tdown+tedge+tlow} {vlow/2} {tdown+2*tedge+tlow} {vdd/2})
VRNG RNGS 0 DC {rto*vdd} PWL(0 {rfrom*vstart*vdd} {tramp} {rfrom*vdd} {tswitch} {rfrom*vdd} {tswitch+100p} {rto*vdd}
+ {tdown} {rto*vdd} {tdown+tedge} {rto*vlow} {tdown+tedge+tlow} {rto*vlow} {tdown+2*tedge+tlow} {rto*vdd})
RRNG RNGS RANGE 500

* reference and bias
XREF RANGE IREF VDD 0 tdc_iref
XBIAS IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f $ wire estimate

* replica of the unit's starving device
* Its geometry is kept here only, and must follow the XNS of tdc_unit. The unit has no
* PMOS starving device, so there is no P replica.
.subckt replica_n D G S
XNS D G S S sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends replica_n
XRN DN VBN 0 replica_n

* the converter's 77 units, idle on VBN
XU1 0 U1 VBN 0 VDD 0 tdc_unit
XU2 0 U2 VBN 0 VDD 0 tdc_unit
XU3 0 U3 VBN 0 VDD 0 tdc_unit
XU4 0 U4 VBN 0 VDD 0 tdc_unit
XU5 0 U5 VBN 0 VDD 0 tdc_unit
XU6 0 U6 VBN 0 VDD 0 tdc_unit
XU7 0 U7 VBN 0 VDD 0 tdc_unit
XU8 0 U8 VBN 0 VDD 0 tdc_unit
XU9 0 U9 VBN 0 VDD 0 tdc_unit
XU10 0 U10 VBN 0 VDD 0 tdc_unit
XU11 0 U11 VBN 0 VDD 0 tdc_unit
XU12 0 U12 VBN 0 VDD 0 tdc_unit
XU13 0 U13 VBN 0 VDD 0 tdc_unit
XU14 0 U14 VBN 0 VDD 0 tdc_unit
XU15 0 U15 VBN 0 VDD 0 tdc_unit
XU16 0 U16 VBN 0 VDD 0 tdc_unit
XU17 0 U17 VBN 0 VDD 0 tdc_unit
XU18 0 U18 VBN 0 VDD 0 tdc_unit
XU19 0 U19 VBN 0 VDD 0 tdc_unit
XU20 0 U20 VBN 0 VDD 0 tdc_unit
XU21 0 U21 VBN 0 VDD 0 tdc_unit
XU22 0 U22 VBN 0 VDD 0 tdc_unit
XU23 0 U23 VBN 0 VDD 0 tdc_unit
XU24 0 U24 VBN 0 VDD 0 tdc_unit
XU25 0 U25 VBN 0 VDD 0 tdc_unit
XU26 0 U26 VBN 0 VDD 0 tdc_unit
XU27 0 U27 VBN 0 VDD 0 tdc_unit
XU28 0 U28 VBN 0 VDD 0 tdc_unit
XU29 0 U29 VBN 0 VDD 0 tdc_unit
XU30 0 U30 VBN 0 VDD 0 tdc_unit
XU31 0 U31 VBN 0 VDD 0 tdc_unit
XU32 0 U32 VBN 0 VDD 0 tdc_unit
XU33 0 U33 VBN 0 VDD 0 tdc_unit
XU34 0 U34 VBN 0 VDD 0 tdc_unit
XU35 0 U35 VBN 0 VDD 0 tdc_unit
XU36 0 U36 VBN 0 VDD 0 tdc_unit
XU37 0 U37 VBN 0 VDD 0 tdc_unit
XU38 0 U38 VBN 0 VDD 0 tdc_unit
XU39 0 U39 VBN 0 VDD 0 tdc_unit
XU40 0 U40 VBN 0 VDD 0 tdc_unit
XU41 0 U41 VBN 0 VDD 0 tdc_unit
XU42 0 U42 VBN 0 VDD 0 tdc_unit
XU43 0 U43 VBN 0 VDD 0 tdc_unit
XU44 0 U44 VBN 0 VDD 0 tdc_unit
XU45 0 U45 VBN 0 VDD 0 tdc_unit
XU46 0 U46 VBN 0 VDD 0 tdc_unit
XU47 0 U47 VBN 0 VDD 0 tdc_unit
XU48 0 U48 VBN 0 VDD 0 tdc_unit
XU49 0 U49 VBN 0 VDD 0 tdc_unit
XU50 0 U50 VBN 0 VDD 0 tdc_unit
XU51 0 U51 VBN 0 VDD 0 tdc_unit
XU52 0 U52 VBN 0 VDD 0 tdc_unit
XU53 0 U53 VBN 0 VDD 0 tdc_unit
XU54 0 U54 VBN 0 VDD 0 tdc_unit
XU55 0 U55 VBN 0 VDD 0 tdc_unit
XU56 0 U56 VBN 0 VDD 0 tdc_unit
XU57 0 U57 VBN 0 VDD 0 tdc_unit
XU58 0 U58 VBN 0 VDD 0 tdc_unit
XU59 0 U59 VBN 0 VDD 0 tdc_unit
XU60 0 U60 VBN 0 VDD 0 tdc_unit
XU61 0 U61 VBN 0 VDD 0 tdc_unit
XU62 0 U62 VBN 0 VDD 0 tdc_unit
XU63 0 U63 VBN 0 VDD 0 tdc_unit
XU64 0 U64 VBN 0 VDD 0 tdc_unit
XU65 0 U65 VBN 0 VDD 0 tdc_unit
XU66 0 U66 VBN 0 VDD 0 tdc_unit
XU67 0 U67 VBN 0 VDD 0 tdc_unit
XU68 0 U68 VBN 0 VDD 0 tdc_unit
XU69 0 U69 VBN 0 VDD 0 tdc_unit
XU70 0 U70 VBN 0 VDD 0 tdc_unit
XU71 0 U71 VBN 0 VDD 0 tdc_unit
XU72 0 U72 VBN 0 VDD 0 tdc_unit
XU73 0 U73 VBN 0 VDD 0 tdc_unit
XU74 0 U74 VBN 0 VDD 0 tdc_unit
XU75 0 U75 VBN 0 VDD 0 tdc_unit
XU76 0 U76 VBN 0 VDD 0 tdc_unit
XU77 0 U77 VBN 0 VDD 0 tdc_unit

* Guide the operating point to the live state, so that it does not rest on the start-up.
.nodeset v(xref.na)=0.9 v(xref.nb)={vdd-1.3}

.save i(vdn) v(xref.na)

.control
let worst_powerup = 0
let worst_range = 0
let failures = 0

foreach r 0 1
  * live point at range r
  alterparam rto=$r
  reset
  op
  let live_n = -i(vdn)
  let live_na = v(xref.na)
  echo "settle: live point at range $r, N replica $&live_n A, NA $&live_na V"
  * A dead reference holds NA near VSS and leaves the replica at leakage.
  if live_na < 0.4 | live_n < 1u
    echo "settle: the reference is not live at range $r"
    let failures = failures + 1
  end
  set live_n = "$&live_n"
  destroy all

  * power-up on a 1 us and a 50 us ramp, a change into range r, a 1 us outage at 0 V with
  * 1 us and with 10 ns edges, and dips to 0.4 V for 0.18 and 0.2 us with 10 ns edges, after
  * which the reference is still partly live
  foreach case 0 1 2 3 4 5 6
    alterparam tdown=2
    alterparam tswitch=1
    alterparam tlow=1u
    alterparam vlow=0
    if $case = 0
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=1u
      set label = "power-up, 1 us ramp"
      set tcheck = 6u
      set tend = 16u
    end
    if $case = 1
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=50u
      set label = "power-up, 50 us ramp"
      set tcheck = 55u
      set tend = 65u
    end
    if $case = 2
      alterparam vstart=1
      alterparam rfrom=1
      if $r = 1
        alterparam rfrom=0
      end
      alterparam tramp=1n
      alterparam tswitch=1u
      set label = "range change"
      set tcheck = 6u
      set tend = 16u
    end
    * the outages and dips start from the live point in range r, the supply falling at 0.2 us
    if $case > 2
      alterparam vstart=1
      alterparam rfrom=$r
      alterparam tramp=1n
      alterparam tswitch=0.1u
      alterparam tdown=0.2u
      alterparam tedge=10n
    end
    if $case = 3
      alterparam tedge=1u
      set label = "outage, 1 us edges"
      set tcheck = 8.2u
      set tend = 18.2u
    end
    if $case = 4
      set label = "outage, 10 ns edges"
      set tcheck = 6.22u
      set tend = 16.22u
    end
    if $case = 5
      alterparam tlow=0.18u
      alterparam vlow=0.4
      set label = "dip to 0.4 V for 0.18 us, 10 ns edges"
      set tcheck = 5.4u
      set tend = 8.4u
    end
    if $case = 6
      alterparam tlow=0.2u
      alterparam vlow=0.4
      set label = "dip to 0.4 V for 0.2 us, 10 ns edges"
      set tcheck = 5.42u
      set tend = 8.42u
    end
    reset
    * No uic here, because ngspice then takes the .nodeset values as initial conditions.
    * The power-up runs start from the operating point at VDD = 0, which is all zero, and
    * the outage runs from the live point.
    tran 20n $tend
    * resample on the 20 ns grid, so that the check time falls on a sample
    linearize i(vdn)
    let check = floor($tcheck/20n + 0.5)
    let last = length(i(vdn)) - 1
    let dev = 100*abs(-i(vdn)[check]/$live_n - 1)
    let end_n = 100*abs(-i(vdn)[last]/$live_n - 1)
    echo "settle: range $r, $label: N $&dev % at $tcheck, N $&end_n % at $tend"
    * A reference that never starts must not pass by also ending at zero.
    if end_n > 2
      echo "settle: range $r, $label: ends off the live point"
      let failures = failures + 1
    end
    if $case = 2
      if dev > worst_range
        let worst_range = dev
      end
    else
      if dev > worst_powerup
        let worst_powerup = dev
      end
    end
    destroy all
  end
end

if failures = 0
  echo "powerup_pct = $&worst_powerup"
  echo "range_pct = $&worst_range"
else
  echo "settle: $&failures checks failed, so no figures"
end
.endc
.end
