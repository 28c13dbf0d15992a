* no subcircuit
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.6 ps=5.0 w=5 l=0.15
