* constant-gm current reference with a four-to-one range mirror
.subckt tdc_iref RANGE IOUT VDD VSS

* PMOS mirror, 16 units a branch at 2.5 uA each
* The NB diode bank (XPB) gives the largest share of the output spread, because its
* threshold reaches the output through the core and the legs alike, so it has the most area.
* All three banks have W/L = 0.75, so the mirror ratios hold by count to about 1 %.
XPA1 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit; W/L 0.75 keeps NB 0.25 V up at ss_cold, L=18 for matching
XPA2 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA3 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA4 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA5 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA6 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA7 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA8 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA9 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA10 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA11 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA12 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA13 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA14 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA15 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPA16 NA NB VDD VDD sky130_fd_pr__pfet_01v8 W=13.5 L=18 as=3.915 ad=3.915 ps=27.58 pd=27.58 $ unit
XPB1 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit; W/L as XPA, the longest L in the bin for the largest share
XPB2 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB3 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB4 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB5 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB6 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB7 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB8 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB9 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB10 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB11 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB12 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB13 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB14 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB15 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit
XPB16 NB NB VDD VDD sky130_fd_pr__pfet_01v8 W=15 L=20 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ unit

* NMOS pair, K = 16 by W/L at equal area
* XNA1 to XNA4 are two in series and two in parallel, because the model bins end at L = 20.
XNA1 NA NA NM VSS sky130_fd_pr__nfet_01v8 W=26 L=13 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ W/L 1 each, 2 as a whole, sets 0.36 V of overdrive for I*R near 0.26 V at tt
XNA2 NM NA VSS VSS sky130_fd_pr__nfet_01v8 W=26 L=13 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNA1
XNA3 NA NA NM VSS sky130_fd_pr__nfet_01v8 W=26 L=13 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNA1
XNA4 NM NA VSS VSS sky130_fd_pr__nfet_01v8 W=26 L=13 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNA1
XNB1 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ W/L 32 as a whole, K = 16, same area as XN1
XNB2 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB3 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB4 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB5 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB6 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB7 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1
XNB8 NB NA NR VSS sky130_fd_pr__nfet_01v8 W=26 L=6.5 as=7.54 ad=7.54 ps=52.58 pd=52.58 $ as XNB1

* resistor, about 6.5 kohm
* w = 14 for matching, and the length trims I_fine as 1/R^2.
XR1 NR NR1 VSS sky130_fd_pr__res_high_po w=14 l=45
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=14 l=45
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=14 l=45
XR4 NR3 NR4 VSS sky130_fd_pr__res_high_po w=14 l=45
XR5 NR4 NR5 VSS sky130_fd_pr__res_high_po w=14 l=45
XR6 NR5 VSS VSS sky130_fd_pr__res_high_po w=14 l=45

* start-up
* XSU holds the dead state off in DC and sits well below threshold once live. XKP lifts
* KICK whenever the loop is not live, and XMK then pulls NB down, because NB carries tens of
* pF of mirror gate that follows VDD up. XCK lifts KICK within a fast supply edge. KICK is
* cleared only through XMD and XML in series, once NA is near its live value and the mirror
* conducts. NA alone is not enough, since its charge outlasts a supply outage of microseconds
* while NB follows VDD back up with the mirror off.
XSU VDD NB NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak and long, for low leakage when live
XCK KICK VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, several times the gate of XMK
XKP KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ lifts KICK within 0.2 us once the mirror falls behind after a dip; 2.3 uA at tt into XMD and XML when live
XMK NB KICK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 100 uA late in a 1 us ramp, so NB moves a volt within the ramp
XMD KICK NA KD VSS sky130_fd_pr__nfet_01v8 W=3 L=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ outruns XCK and XKP as NA nears its live value, early enough to keep the overshoot after a 1 us ramp small
XML KD LIVE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ twice XMD, so XMD sets the stack

* mirror sense
* LIVE is high while a mirror unit outruns a copy of the NA side at about half its current,
* so it stays low while NB is up with the mirror off.
XLP LIVE NB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ W/L 0.75 as a mirror unit; live, it holds LIVE within 0.1 V of VDD at tt, ss_cold and ff_hot
XLN LIVE NA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ W/L a 32nd of the pair's, 1.1 uA at tt, so XLP wins only while the mirror conducts

* output legs
* Each leg copies one unit, 2.5 uA at tt, so I_fine is 50 uA by 20 legs and coarse keeps XO1 to XO5.
* Twenty legs set the fine LSB near 100 ps at tt once the core's wiring is extracted.
* To move I_fine in 10 uA steps, add or remove legs in fours (one on FX, three on SW).
XO1 FX NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit; W/L as XPB, L=16 for matching
XO2 FX NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO3 FX NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO4 FX NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO5 FX NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO6 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO7 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO8 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO9 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO10 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO11 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO12 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO13 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO14 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO15 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO16 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO17 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO18 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO19 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit
XO20 SW NB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ unit

* range steering
* RANGE moves only the drains of XO6 to XO20, from IOUT to VSS, so NB and the legs'
* sources see no step. FX passes an always-on copy of the switches to keep the drops equal.
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ inverter
XFN FX VDD IOUT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ always on, carries a quarter
XFP FX VSS IOUT VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ always on; IOUT sits near 1 V, so both halves are needed
XSN1 SW RANGEB IOUT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XFN, on in fine
XSP1 SW RANGE IOUT VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as XFP, on in fine
XSN2 SW RANGEB IOUT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XSN1
XSP2 SW RANGE IOUT VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as XSP1
XSN3 SW RANGEB IOUT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XSN1
XSP3 SW RANGE IOUT VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ as XSP1
XSD SW RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ dump, on in coarse
.ends tdc_iref
