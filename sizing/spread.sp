global current spread of the reference and the bias over mismatch

* replica of the unit's starving device
* Its geometry lives here only, so that it can follow tdc_unit's XNS. The unit has no
* PMOS starving device, so there are no P replicas.
.subckt replica_n D G S
XNS D G S S sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends replica_n

* supply, fine range
VDD VDD 0 {vdd}
VRNG RANGE 0 0

* reference into the bias, through an ammeter
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF IIN 0
XBIAS IIN VBN VDD 0 tdc_bias

* 64 replicas, drains at half supply
VDN DN 0 {vdd/2}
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

.nodeset v(xref.na)=0.9 v(xref.nb)={vdd-1.3}

.control
op
let iref_ua = i(viref)*1e6
let vbn_ua = -i(vdn)*1e6/64
echo "iref_ua = $&iref_ua"
echo "vbn_ua = $&vbn_ua"
.endc
.end
