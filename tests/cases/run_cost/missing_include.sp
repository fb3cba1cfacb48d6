an include that is not there
.include no_such_file.spice
X1 A B VDD 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.end
