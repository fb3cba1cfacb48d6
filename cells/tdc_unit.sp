* current-starved inverter pair, rising output edge starved
.subckt tdc_unit IN OUT VBN VBP RST VDD VSS
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset edge only; minimum, to keep the input load small
XN1 N1 IN S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch; wider switches raise the coarse/fine ratio but slow the fine unit (sizing/unit_ratio.txt, s rows)
XNS S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ starving, copy of the bias diode; L=1 for matching, W=2 keeps S1's charge sharing small
XPS S2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ starving, copy of the VBP diode, twice the NMOS width for the mobility
XP2 OUT N1 S2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ switch, twice XN1 for the mobility
XN2 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset edge; its contention with XPS sets the slope of T_u against current
CW OUT VSS 1f $ wire estimate to the next unit
.ends tdc_unit
