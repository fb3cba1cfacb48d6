* the IP: analog top and its control logic
* tdc_ctrl comes from synthesis (make ctrl), ports clk rst_n range_i g_13..g_0 arm rst range_o code_6..code_0 valid err VDDD VSS
.subckt tdc VDD VDDD VSS CLK RST_N START STOP RANGE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID ERR ARM
XA VDD VSS START STOP RNG ARMI RSTI G13 G12 G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 tdc_analog
XC CLK RST_N RANGE G13 G12 G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 ARMI RSTI RNG
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID ERR VDDD VSS tdc_ctrl

* ARM pin, so the user can place START; buffered to keep the pin load off the receivers
XARM ARMI VSS VSS VDDD VDDD ARM sky130_fd_sc_hd__buf_2
.ends tdc
