* vco_buffer: LO buffer, ac-coupled nfet followers from the tank into 50 ohm
.subckt vco_buffer vo_p vo_n lo_p lo_n vbb vdda vss

* Input coupling
* One 30 um MIM unit a side, 1.8 pF, against about 170 fF at the follower's
* gate: 0.8 dB of loss. Top plates on the tank, so the bottom plates'
* substrate capacitance sits behind the coupling.
xcinp vo_p gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn vo_n gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Gate feeds
* About 20 kohm from vgb to each gate, 37 ns with the coupling capacitor.
* Each loads its tank node with 20 kohm, 2% of the tank's loss.
xrgp vgb gp vss sky130_fd_pr__res_high_po w=1.41 l=86
xrgn vgb gn vss sky130_fd_pr__res_high_po w=1.41 l=86

* Followers
* lvt gives 9 to 11% more gain into 50 ohm than the standard nfet at the ss
* corners. 200 um against 110 um gained about 0.4 dB of LO in low mode at
* ss_cold, for some 50 fF more on each tank node.
xmfp vdda gp sp vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xmfn vdda gn sn vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* Current sinks
* 368 fingers of 2 um, 23:1 of the local diode xmnd (16 fingers at 100 uA),
* 2.3 mA a side at tt and 1.6 mA at ss_cold, where the constant-gm iref is
* about 30% down. Low mode's LO at ss_cold needs about 1.2 mA of peak load
* current, and at 1.3 mA the sinks ran into the class-A limit. l = 0.5 holds the copy within 4% over the corners at the
* sinks' lower drain voltage (0.58 V against 0.70 V); at l = 0.15 it moved
* by 10%.
* ngspice picks the model bin from the total width, so a diode under 7 um
* (w=4 nf=2, say) is taken from another bin than the sinks, and a 100:1 copy of
* it gives 1.9 mA. Keep the diode at 7 um or more.
xmsp sp vbs vss vss sky130_fd_pr__nfet_01v8 w=736 l=0.5 nf=368 ad=106.72 as=107.3 pd=842.72 ps=847.3
xmsn sn vbs vss vss sky130_fd_pr__nfet_01v8 w=736 l=0.5 nf=368 ad=106.72 as=107.3 pd=842.72 ps=847.3

* Sink gate filter
* 2 kohm into the sinks' own 4.4 pF of gate, 9 ns. Keeps the sinks' drain
* swing, coupled back through their gate-drain capacitance, off the diode.
xrbs vbd vbs vss sky130_fd_pr__res_high_po w=1.41 l=8

* Output DC block
* Four 30 um MIM units a side, 7.3 pF, 9 ohm at 2.44 GHz. Bottom plates on the
* 50 ohm side.
xcop1 sp lo_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcop2 sp lo_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcop3 sp lo_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcop4 sp lo_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon1 sn lo_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon2 sn lo_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon3 sn lo_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon4 sn lo_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias on the buffer's own rail
* vbb carries only the 12.5 uA reference of vco_bias and drives three small
* gates, so it is there within a few ns of iref. xmbn copies it 2:1 into the
* pmos diode, whose copies feed the sinks' diode 4:1 (100 uA) and the gate
* reference 3:1 (75 uA). With the sinks' 3.6 pF of gate on vbb itself and
* 10 uA into the gate reference, the LO took some 500 ns to come up after an
* enable and 150 ns after a mode change, which moves the tank's common mode.
xmbn pb vbb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=17.16 ps=22.32
xmbp1 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmbp2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmps vbd pb vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=37.16 ps=41.74
xmnd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=37.16 ps=41.74

* Gate reference
* 75 uA down a replica of the followers (8 fingers of 1 um lvt, near their
* current density) over an lvt diode. vgb sits one follower gate-source drop
* above the diode, and the follower sources settle near the diode's level,
* 0.55 to 0.72 V over the corners. That leaves the sinks clear of triode and
* the followers at least 1 V of drain-source voltage. 75 uA recharges the two
* coupling capacitors through the feeds within about 40 ns of a step of the
* tank's common mode.
xmpm vgb pb vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=28.16 ps=32.74
xmrep vgb vgb vsr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xmbot vsr vsr vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.5 nf=15 ad=10.875 as=11.6 pd=84.0 ps=89.6
xcgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Off-state clamp
* With vbb at vss the bias stops in subthreshold, and without a clamp vgb
* and the gates still sat near 0.5 V 20 us later. xmpu (0.5 to 1.1 uA) lifts
* off once xmdet lets go, and xmoff then grounds vgb and, through the gate
* feeds, both follower gates, and xmoffs the sinks' diode.
xmpu off vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet off vbb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmoff vgb off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffs vbd off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
* gp and gn include the coupling capacitors' bottom plates, lo_p and lo_n
* those of the output blocks.
cwgp gp vss 30f
cwgn gn vss 30f
cwsp sp vss 30f
cwsn sn vss 30f
cwop lo_p vss 60f
cwon lo_n vss 60f
.ends vco_buffer
