* vco_analog: the VCO's analog blocks and tank coil
.subckt vco_analog vtune en_a hi_a fast lo_p lo_n vdda vddb vss

* Bias
* The reference runs from en_a, so it restarts with every enable.
xref en_a iref vdda vss bias_ref
xbias iref en_a hi_a fast vtail vbb vdda vss vco_bias

* Tank
* 5 nH across the tank leaves about 1.7 pF a node at 2.44 GHz, and its
* loss gives about 420 ohm across at Q = 5.4.
xcore vo_p vo_n vtune vtail vdda vss vco_core
xlt vo_p vo_n coil l=5n

* Output
xbuf vo_p vo_n lo_p lo_n vbb vddb vss vco_buffer
.ends vco_analog
