* unstarved wait buffer with its own MUTEX tap
.subckt tdc_wait IN OUT MT VDD VSS
* delay chain, ten inverters
* long channels set Tm without starving, so it tracks the grant path over corners
* Four times the minimum width keeps the two waits of a stage within about 3 ps (1 sigma)
* of each other, because seven such pairs sit in the 63-unit path.
XP1 W1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN1 W1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP2 W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN2 W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP3 W3 W2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN3 W3 W2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP4 W4 W3 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN4 W4 W3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP5 W5 W4 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN5 W5 W4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP6 W6 W5 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN6 W6 W5 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP7 W7 W6 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN7 W7 W6 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP8 W8 W7 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN8 W8 W7 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XP9 W9 W8 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XN9 W9 W8 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* output driver for the steer's TG pair
XP10 OUT W9 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XN10 OUT W9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* MT side branch
* a buffer of its own keeps the MUTEX's kickback off the track
XPT1 T1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNT1 T1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPT2 MT T1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNT2 MT T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends tdc_wait
