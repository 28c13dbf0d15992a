* vco_bias: replica loop that sets the VCO's triode tail from iref, mode legs, buffer bias
.subckt vco_bias iref en_a hi_a fast vtail vbb vdda vss

* Enable inverter
xinvp enb en_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* iref input diode
* Four 2/1 fingers. l = 2 halved the mode legs' mismatch but took the
* mirror's gates some 60 ns to charge from iref after an enable.
xni iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.48

* Mode legs into the replica
* Five fingers always (12.5 uA, 0.75 mA in the core at 1:60), seven more in
* high mode (30 uA, 1.8 mA).
xnl x iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.45 as=2.03 pd=12.9 ps=16.06
xnh xh iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.03 as=2.61 pd=16.9 ps=20.06
xsh x hi_a xh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=8.32

* OTA and buffer bias leg
* Four fingers sink 10 uA from the pmos diode, whose gate biases the OTA
* tail, the common-mode reference and the buffer's reference.
xnb pb iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.48
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.48

* Forced replica of the tail
* One finger of the tail, 1:60 of the core, carries exactly the mode legs'
* current. The OTA holds x at vcm, so the copy's tail sees the gate and
* drain voltages of the core's tail. The pmos copy has three fingers where
* one would match the core's density at DC, because the oscillating core's
* tail node sits 0.13 to 0.27 V below its DC balance, and a DC copy left the
* core 10 to 36% above its programmed current.
xtr vtr vloop vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr x vcm vtr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Common-mode reference
* Three fingers of a core nmos, diode-connected and fed the mode current
* from the pmos mirror, sit near the oscillating tank's common mode. The leg
* is fed apart from the tail so that vcm is there before the loop has found
* its point.
xpcl vcm pb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=2.03 pd=12.9 ps=16.06
xpch vch pb vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.03 as=2.61 pd=16.9 ps=20.06
xpsh vcm hib vch vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=8.32
xncm vcm vcm ncs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=1.16 pd=7.74 ps=10.32
xncs ncs en_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8
xhinvp hib hi_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhinvn hib hi_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Load on x
* 10 kohm to vcm carries no current once the loop has settled. It puts x's
* pole far above the loop's crossover, and keeps x inside the OTA's input
* range while the tail overshoots at start-up.
xrx x vcm vss sky130_fd_pr__res_high_po w=0.35 l=10

* OTA
* lvt pmos input, since x and vcm sit near 0.6 V and the standard pfet
* left the OTA's tail in triode at ss_cold. x drives the diode side, so a
* rise of x raises vloop and weakens the tail.
* The tail's 40 uA slews the tail gate and hold capacitor, about 3 pF,
* from the clamp at vdda in some 60 ns once fast has ended. At 20 uA low
* mode started 50 ns later at ss_cold.
xot ot pb vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=37.16 ps=41.74
xop1 od x ot vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=10.32 ps=16.64
xop2 vloop vcm ot vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=10.32 ps=16.64
xom1 od od vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom2 vloop od vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Compensation
xcc vdda vloop vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8

* Settling window
* hold is pulled up while fast is high and then run down by 2.5 uA from the
* iref mirror, so the window outlasts fast by about 100 ns. The loop needs
* that long at ss_cold, and lna_ctrl's fast lasts two clk periods.
xhp hold fastb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd hold iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhc vss hold vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwinvp wideb hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwinvn wideb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwbufp wide wideb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbufn wide wideb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfinvp fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfinvn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OTA boost
* While fast is high the OTA's tail gets a switched pmos of a few hundred uA,
* which slews vloop and the hold capacitor together. It ends with fast, so the
* loop settles at its own offset for the rest of the window.
xob ot fastb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=20.64 ps=25.8

* vtail sample and hold
* The switch joins vtail to the loop inside the window. Outside it vtail
* holds on its capacitor, since any resistor small enough to track would
* carry the OTA's and its own noise onto the tail, and the core turns tail
* noise into frequency noise through the varactors. Half-size dummies take
* back the switch's channel charge as the window closes. The pmos half is
* needed at the first enable, where vtail starts at vdda from its clamp:
* the nfet alone could not pass it down, and at ss_cold low mode started
* some 150 ns late.
xsw vloop wide vtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp vloop wideb vtail vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum vtail wideb vtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump vtail wide vtail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf vdda vtail vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Buffer bias
* 12.5 uA from the pmos mirror into the diode that vco_buffer copies 2:1
* onto its own rail. The buffer's sinks carry 2.3 mA a side at tt from it.
* The constant-gm iref falls about 30% at ss_cold, and so do they.
xpbb vbb pb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=2.03 pd=12.9 ps=16.06
xnbb vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.48

* Power-down clamps
* x and vcm go to vdda with vloop, and vcm's diode opens at its source, so
* that no path is left through the OTA's pair. With x and vcm at vss the
* pair conducted backwards from the clamped vloop, 170 uA.
* vtail's clamp is off for the whole enable and faces the held node, so its
* length is 0.5: at 0.15 its subthreshold leakage ran the tail off within
* tens of us at 85 C. Narrower than 4 um, it let vtail lag the supplies as
* they rose.
xcpb pb en_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvl vloop en_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvt vtail en_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchd hold enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcni iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx x en_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvcm vcm en_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbb vbb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
cwx x vss 10f
cwl vloop vss 20f
cwt vtail vss 30f
cwb vbb vss 30f
.ends vco_bias
