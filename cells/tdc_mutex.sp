* RS-latch MUTEX with metastability filter
.subckt tdc_mutex A B RST GA GAB GB GBB QA QB VDD VSS
* reset inverter
XPR RB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNR RB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* latch, NA = NAND(A, NB, RB)
* wide series NMOS so the three-high stack is no slower than a two-input NAND
XPA1 NA A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA2 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA3 NA RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNA1 NA A SA1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XNA2 SA1 NB SA2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XNA3 SA2 RB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
* NB = NAND(B, NA, RB), mirror of the A side
XPB1 NB B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB2 NB NA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB3 NB RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNB1 NB B SB1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XNB2 SB1 NA SB2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XNB3 SB2 RB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1

* metastability filter
* a grant rises only once NB - NA exceeds a PMOS threshold
XPFA FA NA NB VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNFA FA NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPFB FB NB NA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNFB FB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* gate drivers, GA and GAB from one node
XPGA1 GAB FA VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGA1 GAB FA VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGA2 GA GAB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGA2 GA GAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGB1 GBB FB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGB1 GBB FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPGB2 GB GBB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNGB2 GB GBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* buffered copies for the logic
* minimum input so the logic's wiring never loads the filter (F14)
XPQA1 QAN FA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNQA1 QAN FA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPQA2 QA QAN VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNQA2 QA QAN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPQB1 QBN FB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNQB1 QBN FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPQB2 QB QBN VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNQB2 QB QBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends tdc_mutex
