* the lines of the longest D track on the real reference and bias, for lsb and kick
* range 0 fine, 1 coarse; the edge rises at tedge
.include $ROOT/cells/tdc_line.sp

* supply, reset, range and the edge, each through 500 ohm with 100 ps edges
VDD VDD 0 {vdd}
VRST RSTS 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
VRNG RNGS 0 {range*vdd}
VIN INS 0 PWL(0 0 {tedge} 0 {tedge+0.1n} {vdd})
RRST RSTS RST 500
RRNG RNGS RANGE 500
RIN INS IN 500

* reference and bias, with the wire estimate of the bias line
XI RANGE IREF VDD 0 tdc_iref
XB IREF VBN VDD 0 tdc_bias
CWN VBN 0 20f

* D track: each stage's A wait, line and output unit
* The MUTEXes and steers are left out, so each line is driven straight from its stage's A wait.
XWA32 IN AW32 AM32 VDD 0 tdc_wait
XL32 AW32 DL32 VBN RST VDD 0 tdc_line32
XUD32 DL32 D32 VBN RST VDD 0 tdc_unit
XWA16 D32 AW16 AM16 VDD 0 tdc_wait
XL16 AW16 DL16 VBN RST VDD 0 tdc_line16
XUD16 DL16 D16 VBN RST VDD 0 tdc_unit
XWA8 D16 AW8 AM8 VDD 0 tdc_wait
XL8 AW8 DL8 VBN RST VDD 0 tdc_line8
XUD8 DL8 D8 VBN RST VDD 0 tdc_unit
XWA4 D8 AW4 AM4 VDD 0 tdc_wait
XL4 AW4 DL4 VBN RST VDD 0 tdc_line4
XUD4 DL4 D4 VBN RST VDD 0 tdc_unit
XWA2 D4 AW2 AM2 VDD 0 tdc_wait
XL2 AW2 DL2 VBN RST VDD 0 tdc_line2
XUD2 DL2 D2 VBN RST VDD 0 tdc_unit
XWA1 D2 AW1 AM1 VDD 0 tdc_wait
XL1 AW1 DL1 VBN RST VDD 0 tdc_unit
XUD1 DL1 D1 VBN RST VDD 0 tdc_unit

* stage0's A wait loads the last output unit
XWA0 D1 AW0 AM0 VDD 0 tdc_wait

* the converter's other eight units, idle on the same lines
XUP32 0 P32 VBN RST VDD 0 tdc_unit
XUP16 0 P16 VBN RST VDD 0 tdc_unit
XUP8 0 P8 VBN RST VDD 0 tdc_unit
XUP4 0 P4 VBN RST VDD 0 tdc_unit
XUP2 0 P2 VBN RST VDD 0 tdc_unit
XUP1 0 P1 VBN RST VDD 0 tdc_unit
XUP0 0 P0 VBN RST VDD 0 tdc_unit
XUD0 0 D0 VBN RST VDD 0 tdc_unit
