* vco_core: complementary cross-coupled LC core with a pmos tail
.subckt vco_core vo_p vo_n vtune vtail vdda vss

* Tail
* Two halves of 150/0.5 in 5 um fingers, one either side of the pairs.
* vco_bias copies one finger of it. At 6 uA/um the tail runs in saturation
* at every corner in both modes (0.5 to 0.7 V across it, about 0.3 V of
* overdrive). A triode tail would need some 25 uA/um, so a tail sized for
* high mode leaves low mode, at 40% of the current, in saturation again,
* and the core has no mode pin to switch half of it off.
xtl vt vtail vdda vdda sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=22.475 pd=166.5 ps=172.1
xtr vt vtail vdda vdda sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=22.475 pd=166.5 ps=172.1

* pmos pair
* lvt at l = 0.35, the least the kit allows, in 30 fingers of 4 um. 120 um
* keeps the pair's gate-source drops summed near 1.45 V at 0.9 mA a side at
* ss_cold.
xp1 vo_p vo_n vt vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=30 ad=17.4 as=18.0 pd=133.2 ps=137.8
xp2 vo_n vo_p vt vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=30 ad=17.4 as=18.0 pd=133.2 ps=137.8

* nmos pair
* 60 um in 30 fingers of 2 um, the finger of the common-mode replica in
* vco_bias, since the kit bins by finger width. It sets the tank's common
* mode near 0.6 V and starts low mode at 0.75 mA with margin at ss_hot.
xn1 vo_p vo_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=30 ad=8.7 as=9.0 pd=77.4 ps=80.0
xn2 vo_n vo_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=30 ad=8.7 as=9.0 pd=77.4 ps=80.0

* Varactors
* Gate on vtune, well on the tank, so the C-V step falls near vtune = 0.9 V,
* mid-range. Units of 5/0.25: the gate poly runs along w, so a wider finger
* loses Q fast (about 14 at 5 um, 7 at 10 um, 2.4 at 20 um in accumulation).
* Two devices of vm = 28 on each node, 56 units. At Cmax their Q of 9 to 15
* costs tank swing, so they are no more than the corners need: 2.25 to
* 2.55 GHz at tt in high mode. The kit's model scales its mismatch with vm
* as for separate units.
xvp1 vtune vo_p vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=28
xvp2 vtune vo_p vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=28
xvn1 vtune vo_n vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=28
xvn2 vtune vo_n vss sky130_fd_pr__cap_var_lvt w=5 l=0.25 vm=28

* Fixed tank capacitance
* Two MIMs across the tank with their plates swapped, so each node sees the same
* bottom plate. Their size centres the band between ss_cold and ss_hot.
xcf1 vo_p vo_n sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xcf2 vo_n vo_p sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

* Estimated wire loads
cwp vo_p vss 25f
cwn vo_n vss 25f
cwt vt vss 15f
.ends vco_core
