* analog top with its controls from sources, for the path benches
* range 0 fine, 1 coarse; START at tstart, STOP at tstart + tin
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_stages.sp
.include $ROOT/cells/tdc_analog.sp

* supply and controls through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
VARM ARMS 0 PWL(0 0 5n 0 5.1n {vdd})
VRNG RNGS 0 {range*vdd}
VSTA STAS 0 PWL(0 0 {tstart} 0 {tstart+0.1n} {vdd})
VSTO STOS 0 PWL(0 0 {tstart+tin} 0 {tstart+tin+0.1n} {vdd})
RRST RSTS RST 500
RARM ARMS ARM 500
RRNG RNGS RANGE 500
RSTA STAS START 500
RSTO STOS STOP 500

XDUT VDD 0 START STOP RANGE ARM RST G13 G12 G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 tdc_analog

* the logic's capture inputs on the grant copies
XQ13 G13 0 0 VDD VDD Q13 sky130_fd_sc_hd__inv_1
XQ12 G12 0 0 VDD VDD Q12 sky130_fd_sc_hd__inv_1
XQ11 G11 0 0 VDD VDD Q11 sky130_fd_sc_hd__inv_1
XQ10 G10 0 0 VDD VDD Q10 sky130_fd_sc_hd__inv_1
XQ9 G9 0 0 VDD VDD Q9 sky130_fd_sc_hd__inv_1
XQ8 G8 0 0 VDD VDD Q8 sky130_fd_sc_hd__inv_1
XQ7 G7 0 0 VDD VDD Q7 sky130_fd_sc_hd__inv_1
XQ6 G6 0 0 VDD VDD Q6 sky130_fd_sc_hd__inv_1
XQ5 G5 0 0 VDD VDD Q5 sky130_fd_sc_hd__inv_1
XQ4 G4 0 0 VDD VDD Q4 sky130_fd_sc_hd__inv_1
XQ3 G3 0 0 VDD VDD Q3 sky130_fd_sc_hd__inv_1
XQ2 G2 0 0 VDD VDD Q2 sky130_fd_sc_hd__inv_1
XQ1 G1 0 0 VDD VDD Q1 sky130_fd_sc_hd__inv_1
XQ0 G0 0 0 VDD VDD Q0 sky130_fd_sc_hd__inv_1
