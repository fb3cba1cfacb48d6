starving current after power-up and after a range change
.option reltol=1e-4
.param tramp=1u vstart=0 rfrom=0 rto=0 tswitch=1

* supply, drain bias of the replicas, and RANGE through 500 ohm with a 100 ps edge
* The DC values set the live operating point, the PWLs the transients.
VDD VDD 0 DC {vdd} PWL(0 {vstart*vdd} {tramp} {vdd})
VDN DN 0 DC {vdd/2} PWL(0 {vstart*vdd/2} {tramp} {vdd/2})
VDP DP 0 DC {vdd/2} PWL(0 {vstart*vdd/2} {tramp} {vdd/2})
VRNG RNGS 0 DC {rto*vdd} PWL(0 {rfrom*vstart*vdd} {tramp} {rfrom*vdd} {tswitch} {rfrom*vdd} {tswitch+100p} {rto*vdd})
RRNG RNGS RANGE 500

* reference and bias
XREF RANGE IREF VDD 0 tdc_iref
XBIAS IREF VBN VBP VDD 0 tdc_bias
CWN VBN 0 20f $ wire estimate
CWP VBP 0 20f $ wire estimate

* replicas of the unit's starving devices
XRN DN VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as tdc_unit XNS
XRP DP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as tdc_unit XPS

* 150 idle units on VBN and VBP
XU1 0 U1 VBN VBP 0 VDD 0 tdc_unit
XU2 0 U2 VBN VBP 0 VDD 0 tdc_unit
XU3 0 U3 VBN VBP 0 VDD 0 tdc_unit
XU4 0 U4 VBN VBP 0 VDD 0 tdc_unit
XU5 0 U5 VBN VBP 0 VDD 0 tdc_unit
XU6 0 U6 VBN VBP 0 VDD 0 tdc_unit
XU7 0 U7 VBN VBP 0 VDD 0 tdc_unit
XU8 0 U8 VBN VBP 0 VDD 0 tdc_unit
XU9 0 U9 VBN VBP 0 VDD 0 tdc_unit
XU10 0 U10 VBN VBP 0 VDD 0 tdc_unit
XU11 0 U11 VBN VBP 0 VDD 0 tdc_unit
XU12 0 U12 VBN VBP 0 VDD 0 tdc_unit
XU13 0 U13 VBN VBP 0 VDD 0 tdc_unit
XU14 0 U14 VBN VBP 0 VDD 0 tdc_unit
XU15 0 U15 VBN VBP 0 VDD 0 tdc_unit
XU16 0 U16 VBN VBP 0 VDD 0 tdc_unit
XU17 0 U17 VBN VBP 0 VDD 0 tdc_unit
XU18 0 U18 VBN VBP 0 VDD 0 tdc_unit
XU19 0 U19 VBN VBP 0 VDD 0 tdc_unit
XU20 0 U20 VBN VBP 0 VDD 0 tdc_unit
XU21 0 U21 VBN VBP 0 VDD 0 tdc_unit
XU22 0 U22 VBN VBP 0 VDD 0 tdc_unit
XU23 0 U23 VBN VBP 0 VDD 0 tdc_unit
XU24 0 U24 VBN VBP 0 VDD 0 tdc_unit
XU25 0 U25 VBN VBP 0 VDD 0 tdc_unit
XU26 0 U26 VBN VBP 0 VDD 0 tdc_unit
XU27 0 U27 VBN VBP 0 VDD 0 tdc_unit
XU28 0 U28 VBN VBP 0 VDD 0 tdc_unit
XU29 0 U29 VBN VBP 0 VDD 0 tdc_unit
XU30 0 U30 VBN VBP 0 VDD 0 tdc_unit
XU31 0 U31 VBN VBP 0 VDD 0 tdc_unit
XU32 0 U32 VBN VBP 0 VDD 0 tdc_unit
XU33 0 U33 VBN VBP 0 VDD 0 tdc_unit
XU34 0 U34 VBN VBP 0 VDD 0 tdc_unit
XU35 0 U35 VBN VBP 0 VDD 0 tdc_unit
XU36 0 U36 VBN VBP 0 VDD 0 tdc_unit
XU37 0 U37 VBN VBP 0 VDD 0 tdc_unit
XU38 0 U38 VBN VBP 0 VDD 0 tdc_unit
XU39 0 U39 VBN VBP 0 VDD 0 tdc_unit
XU40 0 U40 VBN VBP 0 VDD 0 tdc_unit
XU41 0 U41 VBN VBP 0 VDD 0 tdc_unit
XU42 0 U42 VBN VBP 0 VDD 0 tdc_unit
XU43 0 U43 VBN VBP 0 VDD 0 tdc_unit
XU44 0 U44 VBN VBP 0 VDD 0 tdc_unit
XU45 0 U45 VBN VBP 0 VDD 0 tdc_unit
XU46 0 U46 VBN VBP 0 VDD 0 tdc_unit
XU47 0 U47 VBN VBP 0 VDD 0 tdc_unit
XU48 0 U48 VBN VBP 0 VDD 0 tdc_unit
XU49 0 U49 VBN VBP 0 VDD 0 tdc_unit
XU50 0 U50 VBN VBP 0 VDD 0 tdc_unit
XU51 0 U51 VBN VBP 0 VDD 0 tdc_unit
XU52 0 U52 VBN VBP 0 VDD 0 tdc_unit
XU53 0 U53 VBN VBP 0 VDD 0 tdc_unit
XU54 0 U54 VBN VBP 0 VDD 0 tdc_unit
XU55 0 U55 VBN VBP 0 VDD 0 tdc_unit
XU56 0 U56 VBN VBP 0 VDD 0 tdc_unit
XU57 0 U57 VBN VBP 0 VDD 0 tdc_unit
XU58 0 U58 VBN VBP 0 VDD 0 tdc_unit
XU59 0 U59 VBN VBP 0 VDD 0 tdc_unit
XU60 0 U60 VBN VBP 0 VDD 0 tdc_unit
XU61 0 U61 VBN VBP 0 VDD 0 tdc_unit
XU62 0 U62 VBN VBP 0 VDD 0 tdc_unit
XU63 0 U63 VBN VBP 0 VDD 0 tdc_unit
XU64 0 U64 VBN VBP 0 VDD 0 tdc_unit
XU65 0 U65 VBN VBP 0 VDD 0 tdc_unit
XU66 0 U66 VBN VBP 0 VDD 0 tdc_unit
XU67 0 U67 VBN VBP 0 VDD 0 tdc_unit
XU68 0 U68 VBN VBP 0 VDD 0 tdc_unit
XU69 0 U69 VBN VBP 0 VDD 0 tdc_unit
XU70 0 U70 VBN VBP 0 VDD 0 tdc_unit
XU71 0 U71 VBN VBP 0 VDD 0 tdc_unit
XU72 0 U72 VBN VBP 0 VDD 0 tdc_unit
XU73 0 U73 VBN VBP 0 VDD 0 tdc_unit
XU74 0 U74 VBN VBP 0 VDD 0 tdc_unit
XU75 0 U75 VBN VBP 0 VDD 0 tdc_unit
XU76 0 U76 VBN VBP 0 VDD 0 tdc_unit
XU77 0 U77 VBN VBP 0 VDD 0 tdc_unit
XU78 0 U78 VBN VBP 0 VDD 0 tdc_unit
XU79 0 U79 VBN VBP 0 VDD 0 tdc_unit
XU80 0 U80 VBN VBP 0 VDD 0 tdc_unit
XU81 0 U81 VBN VBP 0 VDD 0 tdc_unit
XU82 0 U82 VBN VBP 0 VDD 0 tdc_unit
XU83 0 U83 VBN VBP 0 VDD 0 tdc_unit
XU84 0 U84 VBN VBP 0 VDD 0 tdc_unit
XU85 0 U85 VBN VBP 0 VDD 0 tdc_unit
XU86 0 U86 VBN VBP 0 VDD 0 tdc_unit
XU87 0 U87 VBN VBP 0 VDD 0 tdc_unit
XU88 0 U88 VBN VBP 0 VDD 0 tdc_unit
XU89 0 U89 VBN VBP 0 VDD 0 tdc_unit
XU90 0 U90 VBN VBP 0 VDD 0 tdc_unit
XU91 0 U91 VBN VBP 0 VDD 0 tdc_unit
XU92 0 U92 VBN VBP 0 VDD 0 tdc_unit
XU93 0 U93 VBN VBP 0 VDD 0 tdc_unit
XU94 0 U94 VBN VBP 0 VDD 0 tdc_unit
XU95 0 U95 VBN VBP 0 VDD 0 tdc_unit
XU96 0 U96 VBN VBP 0 VDD 0 tdc_unit
XU97 0 U97 VBN VBP 0 VDD 0 tdc_unit
XU98 0 U98 VBN VBP 0 VDD 0 tdc_unit
XU99 0 U99 VBN VBP 0 VDD 0 tdc_unit
XU100 0 U100 VBN VBP 0 VDD 0 tdc_unit
XU101 0 U101 VBN VBP 0 VDD 0 tdc_unit
XU102 0 U102 VBN VBP 0 VDD 0 tdc_unit
XU103 0 U103 VBN VBP 0 VDD 0 tdc_unit
XU104 0 U104 VBN VBP 0 VDD 0 tdc_unit
XU105 0 U105 VBN VBP 0 VDD 0 tdc_unit
XU106 0 U106 VBN VBP 0 VDD 0 tdc_unit
XU107 0 U107 VBN VBP 0 VDD 0 tdc_unit
XU108 0 U108 VBN VBP 0 VDD 0 tdc_unit
XU109 0 U109 VBN VBP 0 VDD 0 tdc_unit
XU110 0 U110 VBN VBP 0 VDD 0 tdc_unit
XU111 0 U111 VBN VBP 0 VDD 0 tdc_unit
XU112 0 U112 VBN VBP 0 VDD 0 tdc_unit
XU113 0 U113 VBN VBP 0 VDD 0 tdc_unit
XU114 0 U114 VBN VBP 0 VDD 0 tdc_unit
XU115 0 U115 VBN VBP 0 VDD 0 tdc_unit
XU116 0 U116 VBN VBP 0 VDD 0 tdc_unit
XU117 0 U117 VBN VBP 0 VDD 0 tdc_unit
XU118 0 U118 VBN VBP 0 VDD 0 tdc_unit
XU119 0 U119 VBN VBP 0 VDD 0 tdc_unit
XU120 0 U120 VBN VBP 0 VDD 0 tdc_unit
XU121 0 U121 VBN VBP 0 VDD 0 tdc_unit
XU122 0 U122 VBN VBP 0 VDD 0 tdc_unit
XU123 0 U123 VBN VBP 0 VDD 0 tdc_unit
XU124 0 U124 VBN VBP 0 VDD 0 tdc_unit
XU125 0 U125 VBN VBP 0 VDD 0 tdc_unit
XU126 0 U126 VBN VBP 0 VDD 0 tdc_unit
XU127 0 U127 VBN VBP 0 VDD 0 tdc_unit
XU128 0 U128 VBN VBP 0 VDD 0 tdc_unit
XU129 0 U129 VBN VBP 0 VDD 0 tdc_unit
XU130 0 U130 VBN VBP 0 VDD 0 tdc_unit
XU131 0 U131 VBN VBP 0 VDD 0 tdc_unit
XU132 0 U132 VBN VBP 0 VDD 0 tdc_unit
XU133 0 U133 VBN VBP 0 VDD 0 tdc_unit
XU134 0 U134 VBN VBP 0 VDD 0 tdc_unit
XU135 0 U135 VBN VBP 0 VDD 0 tdc_unit
XU136 0 U136 VBN VBP 0 VDD 0 tdc_unit
XU137 0 U137 VBN VBP 0 VDD 0 tdc_unit
XU138 0 U138 VBN VBP 0 VDD 0 tdc_unit
XU139 0 U139 VBN VBP 0 VDD 0 tdc_unit
XU140 0 U140 VBN VBP 0 VDD 0 tdc_unit
XU141 0 U141 VBN VBP 0 VDD 0 tdc_unit
XU142 0 U142 VBN VBP 0 VDD 0 tdc_unit
XU143 0 U143 VBN VBP 0 VDD 0 tdc_unit
XU144 0 U144 VBN VBP 0 VDD 0 tdc_unit
XU145 0 U145 VBN VBP 0 VDD 0 tdc_unit
XU146 0 U146 VBN VBP 0 VDD 0 tdc_unit
XU147 0 U147 VBN VBP 0 VDD 0 tdc_unit
XU148 0 U148 VBN VBP 0 VDD 0 tdc_unit
XU149 0 U149 VBN VBP 0 VDD 0 tdc_unit
XU150 0 U150 VBN VBP 0 VDD 0 tdc_unit

* Guide the operating point to the live state, so that it does not rest on the start-up.
.nodeset v(xref.na)=0.7 v(xref.nb)={vdd-1.1}

.save i(vdn) i(vdp)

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
  let live_p = i(vdp)
  * the N replica copies the reference's output, 24 uA fine and 6 uA coarse
  let nominal = 24u
  if $r = 1
    let nominal = 6u
  end
  echo "settle: live point at range $r, N replica $&live_n A, P replica $&live_p A"
  if live_n < nominal/2
    echo "settle: the reference is not live at range $r"
    let failures = failures + 1
  end
  set live_n = "$&live_n"
  set live_p = "$&live_p"
  destroy all

  * power-up on a 1 us and a 50 us ramp, then a change into range r
  foreach case 0 1 2
    if $case = 0
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=1u
      alterparam tswitch=1
      set tcheck = 6u
      set tend = 16u
    end
    if $case = 1
      alterparam vstart=0
      alterparam rfrom=$r
      alterparam tramp=50u
      alterparam tswitch=1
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
      set tcheck = 6u
      set tend = 16u
    end
    reset
    * No uic here, because ngspice then takes the .nodeset values as initial conditions.
    * The power-up runs start from the operating point at VDD = 0, which is all zero.
    tran 20n $tend
    * resample on the 20 ns grid, so that the check time falls on a sample
    linearize i(vdn) i(vdp)
    let check = floor($tcheck/20n + 0.5)
    let last = length(i(vdn)) - 1
    let dev_n = 100*abs(-i(vdn)[check]/$live_n - 1)
    let dev_p = 100*abs(i(vdp)[check]/$live_p - 1)
    let end_n = 100*abs(-i(vdn)[last]/$live_n - 1)
    let end_p = 100*abs(i(vdp)[last]/$live_p - 1)
    echo "settle: range $r case $case, N $&dev_n % and P $&dev_p % at $tcheck, N $&end_n % and P $&end_p % at $tend"
    * A reference that never starts must not pass by also ending at zero.
    if end_n > 2 | end_p > 2
      echo "settle: range $r case $case ends off the live point"
      let failures = failures + 1
    end
    let dev = dev_n
    if dev_p > dev_n
      let dev = dev_p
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
