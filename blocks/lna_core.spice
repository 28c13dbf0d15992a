* lna_core: switched-stage inductively degenerated cascode input of the 2.4 GHz LNA
.subckt lna_core in s d vg vca vcb fast vss

* Finger geometry: 5 um fingers, 0.29 um contacted diffusion, shared drains.
* Junction areas follow ad = nf/2 * wf * 0.29 and as = (nf/2 + 1) * wf * 0.29.

* DC block and gate bias
* 4 pF keeps the series reactance near 16 ohm at 2.45 GHz, small against Re(Zin).
xcin in g sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
* Rb about 5 kohm: above 4.6 kohm its noise stays near 0.3 dB, below 7 kohm the gate settles.
xrb vg g vss sky130_fd_pr__res_high_po w=1 l=13.3
* Bypass of Rb while fast is high, so Cin charges from vg directly.
* 10 um adds about 10 fF to the gate node when off.
xmbyp vg fast g vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Input stage A, conducts in both modes
* 36% of the input width, 1.26 mA at 3.5 uA/um (fT near 13 GHz).
xm1a xa g s vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=72 ad=52.2 as=53.65 pd=381 ps=391
* Cascode at half width: its drain junction is the larger load on d.
xm2a d vca xa vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=191 ps=201

* Input stage B, high mode only
* Switched off at its cascode gate (vcb to vss), so M1b sits in triode at zero
* current and keeps its gate capacitance, and the input resonance barely moves.
xm1b xb g s vss sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=128 ad=92.8 as=94.25 pd=677 ps=687
xm2b d vcb xb vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=339 ps=349

* Cascode gate bypasses
* 2 pF each: 33 ohm at 2.45 GHz against the cascode's 1/gm of about 25 ohm.
xcca vca vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xccb vcb vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Estimated wire loads
cwg g vss 25f
cws s vss 20f
cwd d vss 30f
cwxa xa vss 10f
cwxb xb vss 15f
.ends lna_core
