* analog top: receivers, seven stages, reference and bias
.subckt tdc_analog VDD VSS START STOP RANGE ARM RST G13 G12 G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0
* receivers
XRA START ARM RST RA VDD VSS tdc_rx
XRB STOP ARM RST RB VDD VSS tdc_rx

* stages, sign first; G6..G0 are the A grants, G13..G7 the B grants
X6 RA RB VBN RST D6 P6 G6 G13 VDD VSS tdc_stage32
X5 D6 P6 VBN RST D5 P5 G5 G12 VDD VSS tdc_stage16
X4 D5 P5 VBN RST D4 P4 G4 G11 VDD VSS tdc_stage8
X3 D4 P4 VBN RST D3 P3 G3 G10 VDD VSS tdc_stage4
X2 D3 P3 VBN RST D2 P2 G2 G9 VDD VSS tdc_stage2
X1 D2 P2 VBN RST D1 P1 G1 G8 VDD VSS tdc_stage1
X0 D1 P1 VBN RST D0 P0 G0 G7 VDD VSS tdc_stage0

* stage0's outputs see what every other stage's outputs see
XLD D0 LDW LDM VDD VSS tdc_wait
XLP P0 LPW LPM VDD VSS tdc_wait

* reference and bias
XI RANGE IREF VDD VSS tdc_iref
XB IREF VBN VDD VSS tdc_bias

* wire estimate of the bias line, which runs the length of the converter
CWN VBN VSS 20f
.ends tdc_analog
