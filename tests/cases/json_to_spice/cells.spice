* Test cell library whose pin order differs from the Verilog views

.subckt lib__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt lib__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends

.subckt lib__conb_1 VGND VNB VPB VPWR HI LO
.ends

.subckt lib__fill_1 VGND VNB VPB VPWR
.ends

.subckt lib__lpbuf_1 A KAPWR VGND VNB VPB VPWR X
.ends
