* a finger whose width is not a number
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.5 as=2 ps=12 w=ten l=0.15
.ends
