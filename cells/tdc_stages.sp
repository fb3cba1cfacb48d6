* converter stages: waits, MUTEX, steer, binary line and one output unit per track
.subckt tdc_stage32 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_line32
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage32

.subckt tdc_stage16 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_line16
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage16

.subckt tdc_stage8 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_line8
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage8

.subckt tdc_stage4 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_line4
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage4

.subckt tdc_stage2 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_line2
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage2

.subckt tdc_stage1 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XL DS DL VBN RST VDD VSS tdc_unit
XUD DL D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage1

.subckt tdc_stage0 A B VBN RST D P QA QB VDD VSS
XWA A AW AM VDD VSS tdc_wait
XWB B BW BM VDD VSS tdc_wait
XM AM BM RST GA GAB GB GBB QA QB VDD VSS tdc_mutex
XS AW BW GA GAB GB GBB RST DS PS VDD VSS tdc_steer
XUD DS D VBN RST VDD VSS tdc_unit
XUP PS P VBN RST VDD VSS tdc_unit
.ends tdc_stage0
