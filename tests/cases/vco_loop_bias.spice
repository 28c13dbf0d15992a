* vco_bias cut down to the replica loop, with a cell on each side that uses the same net names
.subckt bias_ref en_a iref vdda vss
xp1 vloop vloop vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1
xn1 iref vloop vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bias_ref

.subckt vco_bias iref en_a hi_a fast vtail vbb vdda vss

* Replica
xtr vtr vloop vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr x vcm vtr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3
xrl x vloop vss sky130_fd_pr__res_high_po w=0.35 l=10

* OTA
xop2 vloop vcm ot vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
xom2 vloop od vss vss sky130_fd_pr__nfet_01v8 w=4 l=1

* Compensation
xcc vdda vloop vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2

* Switch and clamp
xsw vloop wide vtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xcvl vloop en_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
cwl vloop vss 20f
.ends vco_bias

.subckt vco_core vo_p vo_n vtune vloop vdda vss
xtl vt vloop vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=60
.ends vco_core
