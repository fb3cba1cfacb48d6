* bias of the delay units, fed by the reference's mirror (IIN)
.subckt tdc_bias IIN VBN VBP VDD VSS

* VBN diode, a copy of the unit's starving NMOS
XND IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to the unit's XNS
XNM VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to XND, 1:1 copy to VBP

* VBP diode, a copy of the unit's starving PMOS
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ equal to the unit's XPS

* VBN is a filtered copy of the diode node
XRN IIN VBN VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 $ about 1.4 kohm, short against the decoupling

* decoupling
* About 3.6 pF a line, an estimate; the kick of one conversion on VBN and VBP is not simulated yet.
XCN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ kick on VBN
XCN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ kick on VBN
XCP1 VDD VBP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ kick on VBP
XCP2 VDD VBP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ kick on VBP
.ends tdc_bias
