reference live point and headroom at one corner
.param range=0

* the bias on its own supply, so that I(VDD) is the reference alone
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VRNG RANGE 0 {range*vdd}
XREF RANGE IREF VDD 0 tdc_iref
VIREF IREF IIN 0
XBIAS IIN VBN VDDB 0 tdc_bias
.nodeset v(xref.na)=0.9 v(xref.nb)={vdd-1.3}

.control
op
let fine_ua = i(viref)*1e6
let supply_ua = -i(vdd)*1e6
let ir_v = v(xref.nr)
let pair_vds_v = v(xref.nb) - v(xref.nr)
let leg_vsd_v = v(vdd) - v(xref.sw)
echo "fine_ua = $&fine_ua"
echo "supply_ua = $&supply_ua"
echo "ir_v = $&ir_v"
echo "pair_vds_v = $&pair_vds_v"
echo "leg_vsd_v = $&leg_vsd_v"
set fine = "$&fine_ua"

alterparam range=1
reset
op
let coarse_ua = i(viref)*1e6
let ratio = $fine/coarse_ua
echo "coarse_ua = $&coarse_ua"
echo "ratio = $&ratio"
.endc
.end
