* precharged, current-starved delay unit with a CMOS sense inverter
.subckt tdc_unit IN OUT VBN RST VDD VSS

* local active-low reset
XRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* timed node X
XPC X RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge, off for the whole window
XEN X RSTB M VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cuts the starving path in reset, when IN can still be high and would fight the precharge
XSW M IN S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switch; narrower ones hold S low while IN rises and slow the start

* M is precharged with X, or it would take its charge from X when RST falls
* The IN-gated device waits until IN is low, so the precharge never meets the starving current.
XPM1 K IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ off while IN is high
XPM2 M RSTB K VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ off for the whole window
XNS S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ starving, source on the rail; 3 um2 for 0.95 % at gm/ID about 5, equal to every segment of the VBN diode

* sense inverter
XIP OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switching point 0.87 V at tt, 0.74 V at ss_cold, 0.98 V at ff_hot
XIN OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends tdc_unit
