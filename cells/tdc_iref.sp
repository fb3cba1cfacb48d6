* constant-gm current reference with a four-to-one range mirror
.subckt tdc_iref RANGE IOUT VDD VSS

* PMOS mirror, two units a branch
XP3A NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit, 2 uA; L=4 for supply rejection
XP3B NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XP4A NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XP4B NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit

* NMOS pair, one unit against four
XN1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit; L=4 for output resistance
XN2A NB NA NR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, K = 4
XN2B NB NA NR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, K = 4
XN2C NB NA NR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, K = 4
XN2D NB NA NR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, K = 4
XR NR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40.75 $ about 20 kohm, 4 uA a branch at tt

* start-up
* XSU holds the dead state off in DC. It conducts only while NB is near VDD and NA low,
* and live it sits several hundred millivolts below threshold at every corner.
* On its own it hands over at a few tens of nanoamperes and the loop then needs
* microseconds to grow, so the supply ramp also kicks NB low through XCK and XMK
* until NA is live and XMD clears KICK. No path carries current once the loop is live.
XSU VDD NB NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak and long, for low leakage when live
XCK KICK VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, KICK follows a 1 us ramp against XMD
XMK NB KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ pulls NB low during the ramp (7.8 uA peak at tt on a 1 us ramp)
XMD KICK NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ outruns XCK's current only once NA is near its live value

* output legs
* Each leg copies one PMOS unit, so it carries half a core branch (2 uA at tt).
* I_fine counts all twelve legs and coarse keeps XO1, XO2 and XO9, so the ratio is four by count.
* To move I_fine in steps of 8 uA, add or remove legs in fours (one fixed, three on RANGE),
* and trim between steps with XR's length (the current goes as 1/R^2).
XO1 IOUT NB S1 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO2 IOUT NB S2 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO3 IOUT NB S3 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO4 IOUT NB S4 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO5 IOUT NB S5 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO6 IOUT NB S6 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO7 IOUT NB S7 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO8 IOUT NB S8 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO9 IOUT NB S9 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO10 IOUT NB S10 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO11 IOUT NB S11 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit
XO12 IOUT NB S12 VDD sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit

* source switches
* XS1, XS2 and XS9 are always on, so every leg sees the same series drop.
XS1 S1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ full VDD on the gate, about 2 mV at 2 uA
XS2 S2 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1
XS3 S3 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS4 S4 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS5 S5 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS6 S6 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS7 S7 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS8 S8 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS9 S9 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, always on
XS10 S10 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS11 S11 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
XS12 S12 RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XS1, off in coarse
.ends tdc_iref
