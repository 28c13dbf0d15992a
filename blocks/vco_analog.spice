* vco_analog: the VCO's analog blocks and tank coil

* Tank inductance
* The benches that wire the leaf blocks themselves take the coil from here.
.param vco_tank_l=5.5n

.subckt vco_analog vtune en_a hi_a fast lo_p lo_n vdda vddb vss

* Bias
* The reference runs from en_a, so it restarts with every enable.
xref en_a iref vdda vss bias_ref
xbias iref en_a hi_a fast vtail vbb vdda vss vco_bias

* Tank
* 5.5 nH across the tank leaves about 1.55 pF a node at 2.44 GHz, and its
* loss gives about 450 ohm across at Q = 5.4. At 5 nH the LO in low mode fell
* under -15 dBm at the ss corners, and at 6 nH high mode's phase noise missed
* -115 dBc/Hz at ss_hot, since there the supply sets the swing.
xcore vo_p vo_n vtune vtail vdda vss vco_core
xlt vo_p vo_n coil l={vco_tank_l}

* Output
xbuf vo_p vo_n lo_p lo_n vbb vddb vss vco_buffer
.ends vco_analog
