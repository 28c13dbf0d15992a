.subckt bad a g b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 w=5 l=0.15
.ends bad
