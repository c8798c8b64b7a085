* two fingers of one device, the second drawn with drain and source the other way round, a
* finger of another width on the same nets, and a wiring capacitance
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
+ 
Cw0 D G 1.5e-16
.ends cell
