* units on the reference and bias for the offset decks, which name the bias lines nowhere else

* first unit of each track after the sign stage's steer
.subckt offset_track_units D P DO PO RANGE RST VDD VSS
XI RANGE IREF VDD VSS tdc_iref
XB IREF VBN VDD VSS tdc_bias
CWN VBN VSS 20f
XUD D DO VBN RST VDD VSS tdc_unit
XUP P PO VBN RST VDD VSS tdc_unit
.ends offset_track_units

* line8 between a driving unit and a loading unit
.subckt offset_line8 IN LIN LOUT RANGE RST VDD VSS
XI RANGE IREF VDD VSS tdc_iref
XB IREF VBN VDD VSS tdc_bias
CWN VBN VSS 20f
XUI IN LIN VBN RST VDD VSS tdc_unit
XL LIN LOUT VBN RST VDD VSS tdc_line8
XUO LOUT OUT VBN RST VDD VSS tdc_unit
.ends offset_line8
