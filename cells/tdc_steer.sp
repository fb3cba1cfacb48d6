* transmission-gate steer, one decision for both tracks
.subckt tdc_steer A B GA GAB GB GBB RST D P VDD VSS
* GA: D = A, P = B
XNAD D GA A VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPAD D GAB A VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNBP P GA B VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPBP P GAB B VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
* GB: D = B, P = A
XNBD D GB B VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPBD D GBB B VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XNAP P GB A VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPAP P GBB A VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* hold D and P low in reset and until a grant
* series pair on GAB and GBB, so the hold lets go as soon as either grant arrives
XNRD D RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNHD1 D GAB HD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNHD2 HD GBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNRP P RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNHP1 P GAB HP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNHP2 HP GBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends tdc_steer
