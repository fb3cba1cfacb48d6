* precharged, current-starved delay unit with a CMOS sense inverter
.subckt tdc_unit IN OUT VBN RST VDD VSS

* local active-low reset
XRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1197 ad=0.1197 ps=1.41 pd=1.41
XRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1197 ad=0.1197 ps=1.41 pd=1.41

* timed node X
XPC X RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.2394 ad=0.2394 ps=2.25 pd=2.25 $ precharge, off for the whole window
* The M row is drawn 1.04 um tall, far taller than its contact needs, to hold the node's
* capacitance, and with it the unit's delay, where the fingered drawing had them.
XEN X RSTB M VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=1.04 ad=0.57 ps=3.04 pd=4.57 $ cuts the starving path in reset, when IN can still be high and would fight the precharge
XSW M IN S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.825 ad=1.04 ps=6.325 pd=3.04 $ switch; narrower ones hold S low while IN rises and slow the start

* M is precharged with X, or it would take its charge from X when RST falls
* The IN-gated device waits until IN is low, so the precharge never meets the starving current.
XPM1 K IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1197 ad=0.0588 ps=1.41 pd=0.7 $ off while IN is high
XPM2 M RSTB K VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.0588 ad=0.1197 ps=0.7 pd=1.41 $ off for the whole window
XNS S VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.71 ad=0.825 ps=12.57 pd=6.325 $ starving, source on the rail; 3 um2 for 0.95 % at gm/ID about 5, equal to every segment of the VBN diode

* sense inverter
XIP OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.57 ad=0.57 ps=4.57 pd=4.57 $ switching point 0.87 V at tt, 0.74 V at ss_cold, 0.98 V at ff_hot
XIN OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.285 ad=0.285 ps=2.57 pd=2.57
.ends tdc_unit
