supply current of the whole converter, both ranges
* written by scripts/make_frame_decks.py; edit that script, not this file
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_stages.sp
.include $ROOT/cells/tdc_analog.sp
.include $ROOT/cells/tdc.sp
.include $ROOT/build/ctrl/tdc_ctrl.spice
* KLU and the default reltol halve the run time; trtol=1 keeps the codes of tran 100p
* bypass: convert at tt read the same 16 codes for 24 % less CPU, at ss_cold one coarse code
* of 16 moved by one; supply at tt moved by 0.1 uA (doc/ci_cost.rst)
.option trtol=1 bypass=1 klu

* supplies, clock and reset
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VCLK CLKS 0 PULSE(0 {vddd} 4.95n 100p 100p 4.9n 10n)
VRSTN RSTNS 0 PWL(0 0 2n 0 2.1n {vddd})
RCLK CLKS CLK 500
RRSTN RSTNS RST_N 500
VRNG RNGS 0 {range*vddd}
RRNG RNGS RANGE 500
.param range=0

VSTA_fine STA_fine 0 PWL(
+ 0 0
+ 21.000n 0
+ 21.100n {vddd}
+ 43.000n {vddd}
+ 43.100n 0
+ 71.000n 0
+ 71.100n {vddd}
+ 93.000n {vddd}
+ 93.100n 0
+ 121.000n 0
+ 121.100n {vddd}
+ 143.000n {vddd}
+ 143.100n 0
+ 171.000n 0
+ 171.100n {vddd}
+ 193.000n {vddd}
+ 193.100n 0
+ 221.000n 0
+ 221.100n {vddd}
+ 243.000n {vddd}
+ 243.100n 0
+ )
VSTO_fine STO_fine 0 PWL(
+ 0 0
+ 22.250n 0
+ 22.350n {vddd}
+ 43.000n {vddd}
+ 43.100n 0
+ 72.250n 0
+ 72.350n {vddd}
+ 93.000n {vddd}
+ 93.100n 0
+ 122.250n 0
+ 122.350n {vddd}
+ 143.000n {vddd}
+ 143.100n 0
+ 172.250n 0
+ 172.350n {vddd}
+ 193.000n {vddd}
+ 193.100n 0
+ 222.250n 0
+ 222.350n {vddd}
+ 243.000n {vddd}
+ 243.100n 0
+ )
VSTA_coarse STA_coarse 0 PWL(
+ 0 0
+ 33.500n 0
+ 33.600n {vddd}
+ 93.000n {vddd}
+ 93.100n 0
+ 133.500n 0
+ 133.600n {vddd}
+ 193.000n {vddd}
+ 193.100n 0
+ 233.500n 0
+ 233.600n {vddd}
+ 293.000n {vddd}
+ 293.100n 0
+ )
VSTO_coarse STO_coarse 0 PWL(
+ 0 0
+ 38.500n 0
+ 38.600n {vddd}
+ 93.000n {vddd}
+ 93.100n 0
+ 138.500n 0
+ 138.600n {vddd}
+ 193.000n {vddd}
+ 193.100n 0
+ 238.500n 0
+ 238.600n {vddd}
+ 293.000n {vddd}
+ 293.100n 0
+ )
* the unused range's sources see an open switch of 1 Gohm, so the pins see 500 ohm
RSTAF STA_fine START {500 + range*1e9}
RSTAC STA_coarse START {500 + (1-range)*1e9}
RSTOF STO_fine STOP {500 + range*1e9}
RSTOC STO_coarse STOP {500 + (1-range)*1e9}

XTDC VDD VDDD 0 CLK RST_N START STOP RANGE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID ERR ARM tdc
* pin loads
CLCODE6 CODE6 0 10f
CLCODE5 CODE5 0 10f
CLCODE4 CODE4 0 10f
CLCODE3 CODE3 0 10f
CLCODE2 CODE2 0 10f
CLCODE1 CODE1 0 10f
CLCODE0 CODE0 0 10f
CLVALID VALID 0 10f
CLERR ERR 0 10f
CLARM ARM 0 10f

.save v(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(err) i(vdd) i(vddd)

.control
let logic_supply = @vddd[dc]
* fine range, set by alter, because alterparam needs a reset that parses the netlist again
alter @vrng[dc] = 0
alter rstaf = 500
alter rstac = 1.0000005e9
alter rstof = 500
alter rstoc = 1.0000005e9
* an operating point that fails voids the run here, before tran can fall back to a transient one
op
tran 1n 246.0n
let supply = v(vdd)[0]
wrdata supply_fine.txt i(vdd) i(vddd)
echo "rec supply range=fine t0=45.0e-9 t1=245.0e-9 frames=4"
destroy all
* coarse range, set by alter, because alterparam needs a reset that parses the netlist again
alter @vrng[dc] = $&logic_supply
alter rstaf = 1.0000005e9
alter rstac = 500
alter rstof = 1.0000005e9
alter rstoc = 500
* an operating point that fails voids the run here, before tran can fall back to a transient one
op
tran 1n 296.0n
let supply = v(vdd)[0]
wrdata supply_coarse.txt i(vdd) i(vddd)
echo "rec supply range=coarse t0=95.0e-9 t1=295.0e-9 frames=2"
destroy all
.endc
.end
