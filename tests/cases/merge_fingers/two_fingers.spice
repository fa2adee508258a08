* two fingers of one device, the second with drain and source swapped, a third finger of
* another length, and a resistor and a capacitor that stay as they are
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.5 as=2 ps=12 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=14 as=1 ps=9 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X3 a n1 vss sky130_fd_pr__res_high_po_0p35 l=50
C0 a vss 1.5f
.ends
