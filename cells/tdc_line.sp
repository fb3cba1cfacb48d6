* binary delay lines, each two halves of the next shorter one
.subckt tdc_line2 IN OUT VBN RST VDD VSS
X1 IN M VBN RST VDD VSS tdc_unit
X2 M OUT VBN RST VDD VSS tdc_unit
.ends tdc_line2

.subckt tdc_line4 IN OUT VBN RST VDD VSS
X1 IN M VBN RST VDD VSS tdc_line2
X2 M OUT VBN RST VDD VSS tdc_line2
.ends tdc_line4

.subckt tdc_line8 IN OUT VBN RST VDD VSS
X1 IN M VBN RST VDD VSS tdc_line4
X2 M OUT VBN RST VDD VSS tdc_line4
.ends tdc_line8

.subckt tdc_line16 IN OUT VBN RST VDD VSS
X1 IN M VBN RST VDD VSS tdc_line8
X2 M OUT VBN RST VDD VSS tdc_line8
.ends tdc_line16

.subckt tdc_line32 IN OUT VBN RST VDD VSS
X1 IN M VBN RST VDD VSS tdc_line16
X2 M OUT VBN RST VDD VSS tdc_line16
.ends tdc_line32
