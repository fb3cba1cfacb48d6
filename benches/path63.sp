63-unit path delay of the fine range
.param tin=16n tstart=8n
.include $ROOT/cells/tdc_line.sp

* one stage of both tracks, its steer held on the A grant
* Every MUTEX of a full-scale conversion grants A, so the MUTEX is left out and its steer is
* held there by inverters sized as its gate drivers. The waits' taps and RST still see the
* MUTEX's input gates and reset inverter. The line sits outside, between DS and DL.
.subckt path_stage A B VBN RST D P DS DL VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait

* MUTEX loads
XPLR LR RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNLR LR RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPLA LA AM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNLA LA AM VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPLB LB BM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNLB LB BM VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* gate drivers, GA and GAB from one node
XPGA1 GAB VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGA1 GAB VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGA2 GA GAB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGA2 GA GAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGB1 GBB VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGB1 GBB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGB2 GB GBB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGB2 GB GBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends path_stage

* supply and controls through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
VARM ARMS 0 PWL(0 0 5n 0 5.1n {vdd})
RARM ARMS ARM 500
VRNG RNGS 0 0
VSTA STAS 0 PWL(0 0 {tstart} 0 {tstart+0.1n} {vdd})
VSTO STOS 0 PWL(0 0 {tstart+tin} 0 {tstart+tin+0.1n} {vdd})
RRST RSTS RST 500
RRNG RNGS RANGE 500
RSTA STAS START 500
RSTO STOS STOP 500

* receivers
* They are not on the tracks, but their mismatch moves START against STOP, which the
* figure has always held, so both stay in.
XRA START ARM RST RA VDD 0 tdc_rx
XRB STOP ARM RST RB VDD 0 tdc_rx

* stages, sign first
XS6 RA RB VBN RST D6 P6 DS6 DL6 VDD 0 path_stage
XL6 DS6 DL6 VBN RST VDD 0 tdc_line32
XS5 D6 P6 VBN RST D5 P5 DS5 DL5 VDD 0 path_stage
XL5 DS5 DL5 VBN RST VDD 0 tdc_line16
XS4 D5 P5 VBN RST D4 P4 DS4 DL4 VDD 0 path_stage
XL4 DS4 DL4 VBN RST VDD 0 tdc_line8
XS3 D4 P4 VBN RST D3 P3 DS3 DL3 VDD 0 path_stage
XL3 DS3 DL3 VBN RST VDD 0 tdc_line4
XS2 D3 P3 VBN RST D2 P2 DS2 DL2 VDD 0 path_stage
XL2 DS2 DL2 VBN RST VDD 0 tdc_line2
XS1 D2 P2 VBN RST D1 P1 DS1 DL1 VDD 0 path_stage
XL1 DS1 DL1 VBN RST VDD 0 tdc_unit
XS0 D1 P1 VBN RST D0 P0 DS0 DS0 VDD 0 path_stage

* stage0's outputs see what every other stage's outputs see
XLD D0 LDW LDM VDD 0 tdc_wait
XLP P0 LPW LPM VDD 0 tdc_wait

* reference and bias, with the wire estimate of the bias line
XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f

* trtol 7 where lsb keeps 1: the nominal path at tt reads 45 ps (0.7 %) longer than at
* trtol 1, for 40 % less CPU. The error is common to the samples, which on the analog-top
* deck moved by 1.9 ps rms against the 17.5 ps spread that the row measures.
.option reltol=1e-4 trtol=7 klu
.save v(vdd) v(start) v(stop) v(d0) v(p0) v(xs6.ga) v(xs5.ga) v(xs4.ga) v(xs3.ga) v(xs2.ga) v(xs1.ga) v(xs0.ga)

* D0 rises about 12 ns after START and P0 about 6 ns after STOP, so 36 ns leave 6 ns to spare
.control
tran 100p 36n
let half = v(vdd)[0]/2
meas tran edge_start WHEN v(start)=$&half RISE=1
meas tran edge_stop WHEN v(stop)=$&half RISE=1
meas tran edge_d WHEN v(d0)=$&half RISE=1 TD=$&edge_start
meas tran edge_p WHEN v(p0)=$&half RISE=1 TD=$&edge_stop

* the steers' A gates at the end, which show that every stage passed A to D
let last = length(v(xs6.ga)) - 1
let a6 = v(xs6.ga)[last]
let a5 = v(xs5.ga)[last]
let a4 = v(xs4.ga)[last]
let a3 = v(xs3.ga)[last]
let a2 = v(xs2.ga)[last]
let a1 = v(xs1.ga)[last]
let a0 = v(xs0.ga)[last]
let vdd_run = v(vdd)[0]
echo "rec lsb range=fine t_start=$&edge_start t_stop=$&edge_stop t_d=$&edge_d t_p=$&edge_p vdd=$&vdd_run qa6=$&a6 qa5=$&a5 qa4=$&a4 qa3=$&a3 qa2=$&a2 qa1=$&a1 qa0=$&a0"
.endc
.end
