* vco_buffer: LO buffer, ac-coupled nfet followers from the tank into 50 ohm
.subckt vco_buffer vo_p vo_n lo_p lo_n vbb vdda vss

* Input coupling
* One 30 um MIM unit a side, 1.8 pF. Top plates on the tank, so the bottom
* plates' substrate capacitance sits behind the coupling and adds little to the
* tank's load.
xcinp vo_p gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn vo_n gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Gate feeds
* About 20 kohm from vgb to each gate, 37 ns with the coupling capacitor.
xrgp vgb gp vss sky130_fd_pr__res_high_po w=1.41 l=86
xrgn vgb gn vss sky130_fd_pr__res_high_po w=1.41 l=86

* Followers
* lvt at 1.5 mA gives 9 to 11% more gain into 50 ohm than the standard nfet at
* the ss corners. 110 um holds the small-signal tank load to 119 fF a side at
* ss_hot. Each further 10 um adds about 6 fF and only 0.1 dB of output.
xmfp vdda gp sp vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.38 ps=126.96
xmfn vdda gn sn vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.38 ps=126.96

* Current sinks
* 304 fingers of 2 um against the 4 of the vbb diode (w=8 l=0.5 nf=4 at 20 uA).
* The four fingers above 75:1 make up for the sinks' lower drain voltage
* (0.58 V against 0.70 V at tt).
* ngspice picks the model bin from the total width, so a diode under 7 um
* (w=4 nf=2, say) is taken from another bin than the sinks, and a 100:1 copy of
* it gives 1.9 mA. Keep the diode at 7 um or more.
xmsp sp vbs vss vss sky130_fd_pr__nfet_01v8 w=608 l=0.5 nf=304 ad=88.16 as=88.74 pd=696.16 ps=700.74
xmsn sn vbs vss vss sky130_fd_pr__nfet_01v8 w=608 l=0.5 nf=304 ad=88.16 as=88.74 pd=696.16 ps=700.74

* Sink gate filter
* About 2 kohm and 1.8 pF, 3.8 ns. Keeps the sinks' drain swing, coupled back
* through their gate-drain capacitance, off vbb.
xrbs vbb vbs vss sky130_fd_pr__res_high_po w=1.41 l=8
xcbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

* Gate bias
* xmbn copies the vbb diode 1:1 and the pmos mirror halves it, so 10 uA runs
* down a replica of the followers (1 um lvt, near their current density) over
* an lvt diode. vgb sits one follower gate-source drop above the diode, and the
* follower sources settle near the diode's level, 0.56 to 0.64 V over the
* corners. That leaves the sinks well clear of triode and the followers at
* least 1 V of drain-source voltage at ss_cold.
xmbn pb vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmbp1 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmbp2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpm vgb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmrep vgb vgb vsr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbot vsr vsr vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Off-state clamp
* With vbb at vss the bias stack stops in subthreshold, and without a clamp vgb
* and the gates still sat near 0.5 V 20 us later. xmpu (0.5 to 1.1 uA) lifts
* off once xmdet lets go, and xmoff then grounds vgb and, through the gate
* feeds, both follower gates.
xmpu off vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet off vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmoff vgb off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
