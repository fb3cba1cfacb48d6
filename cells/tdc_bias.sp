* bias of the delay units from the reference's current (IIN)
.subckt tdc_bias IIN VBN VDD VSS

* VBN diode
* Three strings of fifteen copies of the unit's starving device, 135 um2 in all, so the
* diode's threshold spread moves the unit current by under 0.15 %. Each unit carries
* about 5.5 times IIN (3.7 times at a quarter of IIN, see the unit notes).
XD1_1 IIN IIN D1_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_2 D1_1 IIN D1_2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_3 D1_2 IIN D1_3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_4 D1_3 IIN D1_4 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_5 D1_4 IIN D1_5 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_6 D1_5 IIN D1_6 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_7 D1_6 IIN D1_7 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_8 D1_7 IIN D1_8 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_9 D1_8 IIN D1_9 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_10 D1_9 IIN D1_10 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_11 D1_10 IIN D1_11 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_12 D1_11 IIN D1_12 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_13 D1_12 IIN D1_13 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_14 D1_13 IIN D1_14 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD1_15 D1_14 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_1 IIN IIN D2_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_2 D2_1 IIN D2_2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_3 D2_2 IIN D2_3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_4 D2_3 IIN D2_4 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_5 D2_4 IIN D2_5 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_6 D2_5 IIN D2_6 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_7 D2_6 IIN D2_7 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_8 D2_7 IIN D2_8 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_9 D2_8 IIN D2_9 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_10 D2_9 IIN D2_10 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_11 D2_10 IIN D2_11 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_12 D2_11 IIN D2_12 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_13 D2_12 IIN D2_13 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_14 D2_13 IIN D2_14 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD2_15 D2_14 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_1 IIN IIN D3_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_2 D3_1 IIN D3_2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_3 D3_2 IIN D3_3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_4 D3_3 IIN D3_4 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_5 D3_4 IIN D3_5 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_6 D3_5 IIN D3_6 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_7 D3_6 IIN D3_7 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_8 D3_7 IIN D3_8 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_9 D3_8 IIN D3_9 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_10 D3_9 IIN D3_10 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_11 D3_10 IIN D3_11 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_12 D3_11 IIN D3_12 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_13 D3_12 IIN D3_13 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_14 D3_13 IIN D3_14 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XD3_15 D3_14 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* filter and decoupling
XRF IIN VBN VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 $ about 1.4 kohm
XCN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCN3 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCN4 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

.ends tdc_bias
