three levels: 2 x (3 leaves + 1 fet) + 1 leaf + 1 fet at the top = 2 x 7 + 2 + 1 = 17
.include ../leaf.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.subckt middle A B VDD VSS
X1 A B VDD VSS leaf
X2 A B VDD VSS leaf
X3 A B VDD VSS leaf $ a comment naming leaf
XM B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends middle
X1 A B VDD 0 middle
X2 A B VDD 0 middle
X3 A B VDD 0 leaf
XT B A 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* X9 A B VDD 0 middle
.control
* a control block holds no devices
let x1 = 1
.endc
.end
