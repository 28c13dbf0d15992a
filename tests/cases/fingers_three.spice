* three fingers of one device, source and drain swapped on the middle one, a dummy and a capacitor
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.6 ps=5.0 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.0 as=0.8 ps=5.2 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.2 as=0.6 ps=5.0 w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.0 as=0.6 ps=5.0 w=5 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=7 l=0.15
Cw0 a g 1.5e-15
.ends pair
