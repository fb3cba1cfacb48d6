* two kit MOSFETs and a kit resistor
.subckt leaf A B VDD VSS
XP A B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN A B VSS VSS sky130_fd_pr__nfet_01v8
+ W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XR A VSS VSS sky130_fd_pr__res_high_po_0p69 L=10
.ends leaf
