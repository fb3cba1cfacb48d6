starving current after supply outages and dips of several lengths, depths and edges
.option reltol=1e-4 klu
.param tdown=0.2u tedge=1u tlow=1u range=0 vlow=0 follow=0

* supply from the live point down to vlow at tdown and back
* RANGE is held at its level (follow=0), or follows the supply (follow=1), as it does when
* its buffer is supplied from VDD.
.param rlow={range*(follow*vlow + (1-follow)*vdd)}
VDD VDD 0 DC {vdd} PWL(0 {vdd} {tdown} {vdd} {tdown+tedge} {vlow} {tdown+tedge+tlow} {vlow} {tdown+2*tedge+tlow} {vdd})
VDN DN 0 DC {vdd/2} PWL(0 {vdd/2} {tdown} {vdd/2} {tdown+tedge} {vlow/2} {tdown+tedge+tlow} {vlow/2} {tdown+2*tedge+tlow} {vdd/2})
VRNG RNGS 0 DC {range*vdd} PWL(0 {range*vdd} {tdown} {range*vdd} {tdown+tedge} {rlow} {tdown+tedge+tlow} {rlow} {tdown+2*tedge+tlow} {range*vdd})
RRNG RNGS RANGE 500

* reference and bias
XREF RANGE IREF VDD 0 tdc_iref
XBIAS IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f $ wire estimate

* the 77 starving devices of the converter, drains at half supply
* The settle bench loads VBN with whole idle units instead. Its 1 us outages read the same
* here within 0.002 % at tt, ss_cold and ff_hot, at about a fifth of the CPU a run.
.subckt replica_n D G S
XNS D G S S sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends replica_n
XRN1 DN VBN 0 replica_n
XRN2 DN VBN 0 replica_n
XRN3 DN VBN 0 replica_n
XRN4 DN VBN 0 replica_n
XRN5 DN VBN 0 replica_n
XRN6 DN VBN 0 replica_n
XRN7 DN VBN 0 replica_n
XRN8 DN VBN 0 replica_n
XRN9 DN VBN 0 replica_n
XRN10 DN VBN 0 replica_n
XRN11 DN VBN 0 replica_n
XRN12 DN VBN 0 replica_n
XRN13 DN VBN 0 replica_n
XRN14 DN VBN 0 replica_n
XRN15 DN VBN 0 replica_n
XRN16 DN VBN 0 replica_n
XRN17 DN VBN 0 replica_n
XRN18 DN VBN 0 replica_n
XRN19 DN VBN 0 replica_n
XRN20 DN VBN 0 replica_n
XRN21 DN VBN 0 replica_n
XRN22 DN VBN 0 replica_n
XRN23 DN VBN 0 replica_n
XRN24 DN VBN 0 replica_n
XRN25 DN VBN 0 replica_n
XRN26 DN VBN 0 replica_n
XRN27 DN VBN 0 replica_n
XRN28 DN VBN 0 replica_n
XRN29 DN VBN 0 replica_n
XRN30 DN VBN 0 replica_n
XRN31 DN VBN 0 replica_n
XRN32 DN VBN 0 replica_n
XRN33 DN VBN 0 replica_n
XRN34 DN VBN 0 replica_n
XRN35 DN VBN 0 replica_n
XRN36 DN VBN 0 replica_n
XRN37 DN VBN 0 replica_n
XRN38 DN VBN 0 replica_n
XRN39 DN VBN 0 replica_n
XRN40 DN VBN 0 replica_n
XRN41 DN VBN 0 replica_n
XRN42 DN VBN 0 replica_n
XRN43 DN VBN 0 replica_n
XRN44 DN VBN 0 replica_n
XRN45 DN VBN 0 replica_n
XRN46 DN VBN 0 replica_n
XRN47 DN VBN 0 replica_n
XRN48 DN VBN 0 replica_n
XRN49 DN VBN 0 replica_n
XRN50 DN VBN 0 replica_n
XRN51 DN VBN 0 replica_n
XRN52 DN VBN 0 replica_n
XRN53 DN VBN 0 replica_n
XRN54 DN VBN 0 replica_n
XRN55 DN VBN 0 replica_n
XRN56 DN VBN 0 replica_n
XRN57 DN VBN 0 replica_n
XRN58 DN VBN 0 replica_n
XRN59 DN VBN 0 replica_n
XRN60 DN VBN 0 replica_n
XRN61 DN VBN 0 replica_n
XRN62 DN VBN 0 replica_n
XRN63 DN VBN 0 replica_n
XRN64 DN VBN 0 replica_n
XRN65 DN VBN 0 replica_n
XRN66 DN VBN 0 replica_n
XRN67 DN VBN 0 replica_n
XRN68 DN VBN 0 replica_n
XRN69 DN VBN 0 replica_n
XRN70 DN VBN 0 replica_n
XRN71 DN VBN 0 replica_n
XRN72 DN VBN 0 replica_n
XRN73 DN VBN 0 replica_n
XRN74 DN VBN 0 replica_n
XRN75 DN VBN 0 replica_n
XRN76 DN VBN 0 replica_n
XRN77 DN VBN 0 replica_n

.nodeset v(xref.na)=0.9 v(xref.nb)={vdd-1.3}
.save i(vdn) v(xref.kick)

.control
let worst_outage = 0
let worst_dip = 0
let failures = 0
foreach r 0 1
  alterparam range=$r
  alterparam tdown=2
  reset
  op
  let live = -i(vdn)
  set live = "$&live"
  destroy all

  * the grid of outages and dips, RANGE held, then narrow dips to 0.4 V, after which the
  * reference is still partly live, with RANGE held and following the supply
  foreach narrow 0 1
    if $narrow = 0
      set depths = ( 0 0.4 0.8 1.0 1.2 )
      set lows = ( 0.2u 1u 10u 100u )
      set edges = ( 1u 100n 10n )
      set follows = ( 0 )
    else
      set depths = ( 0.4 )
      set lows = ( 0.16u 0.18u 0.2u 0.22u 0.24u )
      set edges = ( 10n )
      set follows = ( 0 1 )
      if $r = 0
        set follows = ( 0 )
      end
    end
    foreach depth $depths
      foreach low $lows
        foreach edge $edges
          foreach follow $follows
            alterparam tdown=0.2u
            alterparam tedge=$edge
            alterparam tlow=$low
            alterparam vlow=$depth
            alterparam follow=$follow
            set mode = held
            if $follow = 1
              set mode = following
            end
            reset
            let back = 0.2u + 2*$edge + $low
            let stop = back + 8u
            set stop = "$&stop"
            tran 20n $stop
            linearize i(vdn) v(xref.kick)
            let error = abs(-i(vdn)/$live - 1)
            let check = floor((back + 5u)/20n + 0.5)
            let last = length(error) - 1
            let pct = 100*error[check]
            let end_pct = 100*error[last]
            let off = error gt 0.02
            let settled_us = (vecmax(time*off) - back)*1e6
            if settled_us < 0
              let settled_us = 0
            end
            let kick_v = vecmax(v(xref.kick))
            echo "iref_outage: range $r, to $depth V for $low, edges $edge, RANGE $mode: $&pct % at 5 us, within 2 % from $&settled_us us, KICK up to $&kick_v V"
            if end_pct > 2
              echo "iref_outage: range $r, to $depth V for $low, edges $edge, RANGE $mode: ends off the live point"
              let failures = failures + 1
            end
            if $depth = 0
              if pct > worst_outage
                let worst_outage = pct
              end
            else
              if pct > worst_dip
                let worst_dip = pct
              end
            end
            destroy all
          end
        end
      end
    end
  end
end

if failures = 0
  echo "outage_pct = $&worst_outage"
  echo "dip_pct = $&worst_dip"
else
  echo "iref_outage: $&failures runs end off the live point, so no figures"
end
.endc
.end
