* amp, extracted by Magic
.subckt amp IN OUT VDD VSS
X0 tail BIAS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
.ends
