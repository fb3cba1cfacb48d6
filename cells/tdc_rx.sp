* edge-armed set-reset receiver
.subckt tdc_rx IN ARM RST OUT VDD VSS
* input and reset inverters
XPI INB IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPR RB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNR RB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* arm latch, set by IN low while ARM is high
XPS1 SA ARM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPS2 SA INB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNS1 SA ARM SS1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNS2 SS1 INB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA1 ARMD SA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA2 ARMD ARMDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNA1 ARMD SA SA1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNA2 SA1 ARMDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB1 ARMDB ARMD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB2 ARMDB RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNB1 ARMDB ARMD SB1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNB2 SB1 RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* edge latch, set by IN high once armed
* the edge path is IN, one NAND, one NAND, two inverters; wide NMOS keep it short
XPE1 SE IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPE2 SE ARMD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNE1 SE IN SE1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XNE2 SE1 ARMD VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPQ1 Q SE VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XPQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNQ1 Q SE SQ1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNQ2 SQ1 QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPQB1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPQB2 QB RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNQB1 QB Q SQ2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNQB2 SQ2 RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* output buffer, drives both waits of the sign stage
XPO1 ON Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNO1 ON Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPO2 OUT ON VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNO2 OUT ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* wire estimate
CWO OUT VSS 1f
.ends tdc_rx
